* blquad over a fixed-seed mismatch Monte Carlo (full form): per seed, start-up from en with
* vin at one step (then the quiescent current), and the staircase; mc_seed0/mc_samples from
* corner.inc, the model libraries must be *_mismatch ones.
.include corner.inc
.include dut.inc
.param s={vdd3_rail/3} ts={t_step} te=1n t0={t_settle}
Vdd33 vdd33 0 {vdd33_rail}
Vdd3  vdd3  0 {vdd3_rail}
Vss   vss   0 0
Ven   en    0 PWL(0 0 {t_en} 0 {t_en+1n} {vdd33_rail})
Vin   vin   0 PWL(0 {s} {t0} {s} {t0+te} {2*s}  {t0+ts} {2*s} {t0+ts+te} {3*s}
+ {t0+2*ts} {3*s} {t0+2*ts+te} {2*s}  {t0+3*ts} {2*s} {t0+3*ts+te} {s}  {t0+4*ts} {s} {t0+4*ts+te} 0
+ {t0+5*ts} 0 {t0+5*ts+te} {s})
Cload vout  0 100f
* gear integration: the trapezoidal rule rings on the enable and latch nodes (a start-up at fs 27 C
* stopped with "timestep too small" at node enb; gear finished it)
.options method=gear
.control
let tstop = t_settle + 6 * t_step
let n = 0
while n < mc_samples
  let seed = mc_seed0 + n
  setseed $&seed
  reset
  tran 20p $&tstop 0 0.2n
  write mc_{$&seed}.raw v(vin) v(vout) v(vdd2) v(vdd1) v(en) i(Vdd33) i(Vdd3)
  let n = n + 1
end
quit
.endc
.end
