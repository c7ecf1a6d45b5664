* LDO static figures over a fixed-seed mismatch Monte Carlo: for each seed, DC output at no
* load and at -4/+4 mA, and the loop gain at -1, 0 and +1 mA (voltage injection at fb).
* mc_seed0 and mc_samples come from corner.inc; the model library must be a *_mismatch one.
.include corner.inc
.include dut.inc
Vdd33 vdd33 0 {vdd33_rail}
Vss   vss   0 0
Vref  vref  0 {vref_dc}
Ven   en    0 {vdd33_rail}
Venb  enb   0 0
Vpg   pgn   0 {vdd33_rail}
Vinj  fb out dc 0 ac 1
Iload out 0 dc 0
.control
let n = 0
while n < mc_samples
  let seed = mc_seed0 + n
  setseed $&seed
  reset
  alter Iload dc = 0
  op
  set v0 = $&v(out)
  alter Iload dc = -4m
  op
  set vsink = $&v(out)
  alter Iload dc = 4m
  op
  set vsrc = $&v(out)
  set fn = "mc_{$&seed}_dc.txt"
  echo $&seed $v0 $vsink $vsrc > $fn
  foreach il -1m 0 1m
    alter Iload dc = $il
    ac dec 40 1k 10g
    let T = -v(out)/v(fb)
    write mc_{$&seed}_loop_{$il}.raw T
  end
  let n = n + 1
end
quit
.endc
.end
