* LDO +-1 mA load steps (1 ns edges) over a fixed-seed mismatch Monte Carlo (full form only)
.include corner.inc
.include dut.inc
Vdd33 vdd33 0 {vdd33_rail}
Vss   vss   0 0
Vref  vref  0 {vref_dc}
Ven   en    0 {vdd33_rail}
Venb  enb   0 0
Vpg   pgn   0 {vdd33_rail}
Vfb   fb    out 0
.param th={t_hold} te=1n
Iload out 0 PWL(0 0  {th} 0  {th+te} 1m  {2*th} 1m  {2*th+te} 0  {3*th} 0  {3*th+te} -1m  {4*th} -1m  {4*th+te} 0)
* gear integration: the trapezoidal rule rings on the enable and latch nodes (a start-up at fs 27 C
* stopped with "timestep too small" at node enb; gear finished it)
.options method=gear
.control
let tstop = 5 * t_hold
let n = 0
while n < mc_samples
  let seed = mc_seed0 + n
  setseed $&seed
  reset
  tran 20p $&tstop 0 0.2n
  write mc_{$&seed}_step.raw v(out)
  let n = n + 1
end
quit
.endc
.end
