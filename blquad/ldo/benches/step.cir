* LDO load steps with 1 ns edges: +-100 uA then +-1 mA, each level held t_hold.
* Positive = drawn from the rail (the LDO sources), negative = pushed into it (it sinks).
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
Iload out 0 PWL(0 0  {th} 0  {th+te} 100u  {2*th} 100u  {2*th+te} 0  {3*th} 0  {3*th+te} -100u
+ {4*th} -100u  {4*th+te} 0  {5*th} 0  {5*th+te} 1m  {6*th} 1m  {6*th+te} 0  {7*th} 0  {7*th+te} -1m
+ {8*th} -1m  {8*th+te} 0)
* gear integration: the trapezoidal rule rings on the enable and latch nodes (a start-up at fs 27 C
* stopped with "timestep too small" at node enb; gear finished it)
.options method=gear
.control
let tstop = 9 * t_hold
tran 20p $&tstop 0 0.2n
* ports only: the same deck runs on extracted netlists, whose inner nodes carry other names
write step.raw v(out) i(Vdd33)
quit
.endc
.end
