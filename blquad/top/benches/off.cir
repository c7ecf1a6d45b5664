* blquad disabled: supply currents with en low, vin at 0 and at vdd3, at 27 C and 125 C
.include corner.inc
.include dut.inc
Vdd33 vdd33 0 {vdd33_rail}
Vdd3  vdd3  0 {vdd3_rail}
Vss   vss   0 0
Ven   en    0 0
Vin   vin   0 0
Cload vout  0 100f
* gmin/abstol low, itl1 1000: every node is held by pA leakage here; with the defaults the
* operating point at ss 27 C failed gmin and source stepping and reported 14 uA from vdd33
* and 0.6 uA into en (measure_off refuses such a point by its input currents)
.options gmin=1e-15 abstol=1e-15 itl1=1000
.control
foreach t 27 125
  option temp = $t
  alter Vin dc = 0
  op
  write off_{$t}_vin0.raw v(vout) v(vdd2) v(vdd1) i(Vdd33) i(Vdd3) i(Vin) i(Ven)
  alter Vin dc = $&vdd3_rail
  op
  write off_{$t}_vin3.raw v(vout) v(vdd2) v(vdd1) i(Vdd33) i(Vdd3) i(Vin) i(Ven)
end
quit
.endc
.end
