* qst with the reference's 0-3 V triangle (6.7 MHz in the reference paper); f_tri from corner.inc
.include corner.inc
.include dut.inc
Vdd3 vdd3 0 {vdd3_rail}
Vdd2 vdd2 0 {vdd2_rail}
Vdd1 vdd1 0 {vdd1_rail}
Vss  vss  0 0
Vin  vin  0 PWL(0 0 {0.5/f_tri} {vdd3_rail} {1/f_tri} 0) r=0
Cload vout 0 100f
.options method=gear
.control
let tstop = n_periods / f_tri
let tmax = 0.02 / f_tri
tran 10p $&tstop 0 $&tmax
write triangle.raw all
quit
.endc
.end
