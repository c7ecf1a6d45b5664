* LDO start-up: en (and enb) switch at t_en with 1 ns edges; reference ideal (LDO level)
.include corner.inc
.include dut.inc
Vdd33 vdd33 0 {vdd33_rail}
Vss   vss   0 0
Vref  vref  0 {vref_dc}
Ven   en    0 PWL(0 0 {t_en} 0 {t_en+1n} {vdd33_rail})
Venb  enb   0 PWL(0 {vdd33_rail} {t_en} {vdd33_rail} {t_en+1n} 0)
Vpg   pgn   0 {vdd33_rail}
Vfb   fb    out 0
Iload out 0 dc {i_static}
* gear integration: the trapezoidal rule rings on the enable and latch nodes (a start-up at fs 27 C
* stopped with "timestep too small" at node enb; gear finished it)
.options method=gear
.control
let tstop = t_en + t_window
tran 50p $&tstop 0 0.5n
* ports only: the same deck runs on extracted netlists, whose inner nodes carry other names
write startup.raw v(out) v(en) i(Vdd33)
quit
.endc
.end
