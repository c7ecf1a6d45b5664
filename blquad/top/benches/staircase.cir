* blquad with the reference's staircase 0,1,2,3,2,1,0 V (t_step per level, 1 ns edges), enabled at 10 ns
* (transient from the disabled state: the enabled block has no easy DC solution), 100 fF on vout; levels scale with vdd3.
.include corner.inc
.include dut.inc
.param s={vdd3_rail/3} ts={t_step} te=1n t0={t_settle}
Vdd33 vdd33 0 {vdd33_rail}
Vdd3  vdd3  0 {vdd3_rail}
Vss   vss   0 0
Ven   en    0 PWL(0 0 10n 0 11n {vdd33_rail})
Vin   vin   0 PWL(0 0 {t0} 0 {t0+te} {s}  {t0+ts} {s} {t0+ts+te} {2*s}  {t0+2*ts} {2*s} {t0+2*ts+te} {3*s}
+ {t0+3*ts} {3*s} {t0+3*ts+te} {2*s}  {t0+4*ts} {2*s} {t0+4*ts+te} {s}  {t0+5*ts} {s} {t0+5*ts+te} 0)
Cload vout  0 100f
* gear integration: the trapezoidal rule rings on the enable and latch nodes (a start-up at fs 27 C
* stopped with "timestep too small" at node enb; gear finished it)
.options method=gear
.control
let tstop = t_settle + 6 * t_step
tran 20p $&tstop 0 0.2n
write staircase.raw v(vin) v(vout) v(vdd2) v(vdd1) i(Vdd33) i(Vdd3)
quit
.endc
.end
