* qst driven by the reference paper's 0-3 V triangle (6.7 MHz), n_periods of it and a quarter
* more, so the last half-period's final crossing lands inside the simulation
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
let tstop = (n_periods + 0.25) / f_tri
* step limit 0.2 ns: the dynamic thresholds are within 1 mV of a 0.1 ns run (0.75 ns moved them ~10 mV)
let tmax = 0.2e-9
tran 10p $&tstop 0 $&tmax
write triangle.raw v(vin) v(vout) i(Vdd3) i(Vdd2) i(Vdd1)
quit
.endc
.end
