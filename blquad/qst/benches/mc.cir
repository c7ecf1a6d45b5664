* qst mismatch Monte Carlo: the DC bench repeated for mc_runs samples with fixed seeds
* (mc_seed0, mc_seed0+1, ...); corner.inc loads the kit's *_mismatch library.
.include corner.inc
.include dut.inc
Vdd3 vdd3 0 {vdd3_rail}
Vdd2 vdd2 0 {vdd2_rail}
Vdd1 vdd1 0 {vdd1_rail}
Vss  vss  0 0
Vin  vin  0 0
Cload vout 0 100f
* itl2 500: see dc.cir (a failed Newton point must not fall back to gmin stepping)
.options method=gear gmin=1e-15 abstol=1e-15 itl2=500
.control
let down_step = -dc_step
let run = 0
while run < mc_runs
  let seed = mc_seed0 + run
  setseed $&seed
  reset
  set n = $&seed
  dc Vin 0 $&vdd3_rail $&dc_step
  write mc_up_{$n}.raw v(vin) v(vout)
  dc Vin $&vdd3_rail 0 $&down_step
  write mc_down_{$n}.raw v(vin) v(vout)
  let run = run + 1
end
quit
.endc
.end
