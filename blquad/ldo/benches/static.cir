* LDO static bench: DC error, load sweep (+-4 mA), quiescent and off current, loop gain
* (voltage injection in series with the sense input fb, which is a gate) at loads from -1 to
* +1 mA, PSRR from vdd33.  Positive iload = current drawn from the rail (the LDO sources).
.include corner.inc
.include dut.inc
Vdd33 vdd33 0 {vdd33_rail} ac 0
Vss   vss   0 0
Vref  vref  0 {vref_dc}
Ven   en    0 {vdd33_rail}
Venb  enb   0 0
Vpg   pgn   0 {vdd33_rail}
Vinj  fb out dc 0 ac 1
Iload out 0 dc 0
.control
* operating point and load sweep
op
write static_op.raw all
dc Iload -4m 4m 0.1m
write static_load.raw v(out) i(Vdd33)
* loop gain T = -v(out)/v(fb) at each load
foreach il -1m -0.5m 0 0.5m 1m
  alter Iload dc = $il
  ac dec 40 1k 10g
  let T = -v(out)/v(fb)
  write loop_{$il}.raw T
end
* PSRR: 1 V ac on vdd33, loop closed (no injection)
alter Iload dc = 0
alter Vinj ac = 0
alter Vdd33 ac = 1
ac dec 20 100 1g
write psrr.raw v(out)
* disabled
alter Vdd33 ac = 0
alter Ven dc = 0
alter Venb dc = $&vdd33_rail
op
write static_off.raw v(out) i(Vdd33) i(Vref) i(Ven) i(Venb)
quit
.endc
.end
