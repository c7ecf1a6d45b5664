* blquad with the reference's 0-3 V triangle (f_tri), 100 fF on vout; enabled at 10 ns (transient from
* the disabled state: the enabled block has no easy DC solution), triangle after t_settle, n_periods
* and a quarter more, so the last half-period's final crossing lands inside the simulation
.include corner.inc
.include dut.inc
Vdd33 vdd33 0 {vdd33_rail}
Vdd3  vdd3  0 {vdd3_rail}
Vss   vss   0 0
Ven   en    0 PWL(0 0 10n 0 11n {vdd33_rail})
* a PULSE with zero pulse width drops the falling ramp in ngspice 45: a repeated PWL, delayed
Vin   vin   0 PWL(0 0 {0.5/f_tri} {vdd3_rail} {1/f_tri} 0) r=0 td={t_settle}
Cload vout  0 100f
* gear integration: the trapezoidal rule rings on the enable and latch nodes (a start-up at fs 27 C
* stopped with "timestep too small" at node enb; gear finished it)
.options method=gear
.control
let tstop = t_settle + (n_periods + 0.25) / f_tri
* step limit 0.2 ns, as in the trigger's own triangle bench (0.75 ns moved its thresholds ~10 mV)
let tmax = 0.2e-9
tran 20p $&tstop 0 $&tmax
write triangle.raw v(vin) v(vout) v(vdd2) v(vdd1) i(Vdd33) i(Vdd3)
quit
.endc
.end
