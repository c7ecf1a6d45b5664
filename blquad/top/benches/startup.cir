* blquad start-up: en rises at t_en (1 ns edge) with vin static; after the rails settle the
* supply currents give the quiescent current.  Run for each static input in vin_list.
.include corner.inc
.include dut.inc
Vdd33 vdd33 0 {vdd33_rail}
Vdd3  vdd3  0 {vdd3_rail}
Vss   vss   0 0
Ven   en    0 PWL(0 0 {t_en} 0 {t_en+1n} {vdd33_rail})
Vin   vin   0 {vin_a}
Cload vout  0 100f
* gear integration: the trapezoidal rule rings on the enable and latch nodes (a start-up at fs 27 C
* stopped with "timestep too small" at node enb; gear finished it)
.options method=gear
.control
let tstop = t_en + t_window
tran 50p $&tstop 0 0.5n
* ports only: the same deck runs on extracted netlists, whose inner nodes carry other names
write startup_a.raw v(vin) v(vout) v(vdd2) v(vdd1) v(en) i(Vdd33) i(Vdd3)
alter Vin dc = $&vin_b
tran 50p $&tstop 0 0.5n
write startup_b.raw v(vin) v(vout) v(vdd2) v(vdd1) v(en) i(Vdd33) i(Vdd3)
quit
.endc
.end
