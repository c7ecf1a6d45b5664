* qst DC transfer: vin swept up then down, so both thresholds of each loop show
.include corner.inc
.include dut.inc
Vdd3 vdd3 0 {vdd3_rail}
Vdd2 vdd2 0 {vdd2_rail}
Vdd1 vdd1 0 {vdd1_rail}
Vss  vss  0 0
Vin  vin  0 0
Cload vout 0 100f
.options method=gear gmin=1e-15 abstol=1e-15
.control
let step = 1m
dc Vin 0 $&vdd3_rail $&step
write dc_up.raw all
let mstep = -step
dc Vin $&vdd3_rail 0 $&mstep
write dc_down.raw all
quit
.endc
.end
