* qst DC transfer: vin swept up then down, so both thresholds of each loop show.
* gmin/abstol low: near a threshold the comparators are held by fA-pA sub-threshold
* currents at -40 C, and the default 1 pS gmin on every node would move the loops.
* itl2 500 (50 by default): with gmin this low, Newton at a point of the sweep may need more
* than 50 iterations; a failed point falls back to gmin stepping, which starts from scratch
* and can land on the other branch of a bistable comparator (measured: ss/-40 C, the top
* loop's rising threshold at 2.34 V instead of 2.65 V, a loop of 2 mV).
.include corner.inc
.include dut.inc
Vdd3 vdd3 0 {vdd3_rail}
Vdd2 vdd2 0 {vdd2_rail}
Vdd1 vdd1 0 {vdd1_rail}
Vss  vss  0 0
Vin  vin  0 0
Cload vout 0 100f
.options method=gear gmin=1e-15 abstol=1e-15 itl2=500
.control
dc Vin 0 $&vdd3_rail $&dc_step
write dc_up.raw v(vin) v(vout) i(Vdd3) i(Vdd2) i(Vdd1)
let down_step = -dc_step
dc Vin $&vdd3_rail 0 $&down_step
write dc_down.raw v(vin) v(vout) i(Vdd3) i(Vdd2) i(Vdd1)
quit
.endc
.end
