* blquad (all ports) for its model: the disabled operating point (off currents), then an
* enable pulse: en rises at t_on (1 ns edge); i_load drawn from each LDO rail from t_load to
* t_unload (output resistance); stimulus.inc (vin) runs once the block is up; en falls at
* t_off.  100 fF on vout.
.include corner.inc
.include dut.inc
.include stimulus.inc
Vdd33 vdd33 0 {vdd33_rail}
Vdd3  vdd3  0 {vdd3_rail}
Vss   vss   0 0
Ven   en    0 PWL(0 0 {t_on} 0 {t_on+1n} {vdd33_rail} {t_off} {vdd33_rail} {t_off+1n} 0)
Iload2 vdd2 0 PWL(0 0 {t_load} 0 {t_load+1n} {i_load} {t_unload} {i_load} {t_unload+1n} 0)
Iload1 vdd1 0 PWL(0 0 {t_load} 0 {t_load+1n} {i_load} {t_unload} {i_load} {t_unload+1n} 0)
Cload vout  0 100f
.options method=gear
.control
op
write enable_off.raw v(vout) v(vdd2) v(vdd1) i(Vdd33) i(Vdd3)
tran 20p $&t_stop 0 $&t_max
write enable.raw v(en) v(vin) v(vout) v(vdd2) v(vdd1) i(Vdd33) i(Vdd3)
quit
.endc
.end
