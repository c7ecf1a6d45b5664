# blquad LDOs, reference and enable — design notes

The trigger `qst` needs a 2 V and a 1 V rail that both **source and sink** (each comparator
returns current into the rail below it; the output switches charge and discharge 100 fF), made
from 3.3 V (`vdd33`) with no off-chip capacitor.  This folder holds one LDO generator
(`netlist.ldo(name, LdoSizes)`, instanced as `ldo_2v0` and `ldo_1v0`), the reference
(`ldo_ref`) and the enable cell (`ldo_en`); `blquad/top` assembles the block.
Hand analysis: `python -c "from blquad.ldo import sizing; print(sizing.report())"`.

## LDO architecture (what was tried, what was kept)

| choice | why |
|---|---|
| common-source pass pair: PMOS 600/0.4 um from vdd33 (sources), NMOS 160/0.45 um to vss (sinks), 10 um fingers | followers do not fit (an NMOS follower for 2 V needs its gate at ~3.1 V; a PMOS follower sinking on 1 V needs it below 0 V).  600 um (was 400): its row had room after the area rework, and the smaller Vsg swing for +1 mA measured 4 mV off the worst step (ff/125 C, 234 -> 230 mV); the hand model, which weighs the larger gate more, predicts +4 mV instead |
| class-AB drive: floating PMOS/NMOS pair (Monticelli) between the pass gates, biased by replica stacks | quiescent pass current = replica current x 40 (was 25; x ~1.3 from the pass devices' higher Vds), limited gate swing at rest, full drive on demand, both directions.  The quiescent current is very sensitive to the floating pair's current (the branch current): a 1 uA change moved it by ~15 uA, and so did the mirrors' finger widths; the replica ratio recentres it |
| folded-cascode error amplifier, PMOS pair in weak inversion (40/1 um); tail 22/2 um (11 units, was 7), folds 14/4 um (7 units, was 5), branch ~1.5 units | the two folded branches balance through the PMOS mirror, so there is no systematic offset (a simple OTA driving the gate chain measured -6.5 mV); the cascode gate is a replica diode raised by I*R of two rhigh in ratio so the fold nodes sit ~0.25 V above vss at every corner (a plain diode bias left MC2 in triode at ff/125 C) |
| pair bulks on vdd33, not on the tail | the tail swings ~2 V at start-up; through the bulk capacitance it kicked the high-impedance reference by up to 0.3 V |
| Miller caps 2 x 1.54 pF (40 x 25.6 um, out -> each gate, 520 ohm nulling rppd) | the load step is carried first by this coupling: the gate must move dVsg (~0.2 V for +1 mA) and the Miller cap moves it by Cc/(Cc+Cgp) = 0.65 of the rail's drop.  Cc 0.5 -> 1.5 pF took the 1 mA step from ~290 to ~200 mV; a 0.38 pF gate kick cap on gp cost 30 mV and was removed |
| slew boost: NMOS diode at each fold node (off at 0.25 V) and mirrors into gp (MX3, 40x since the post-layout rework below; 20x before), gn (MX1, 12x) and, through the PMOS mirror, gp from the other side (MX2, 6x) | the tail carries more than one fold current, so 25 mV of error starts the excess current; k x excess pulls the gates.  Proportional and self-ending (no comparator, no latch).  Start-up went from ~200-300 ns to 60-110 ns.  Small devices (L = 0.45 um) keep the fold nodes fast: with 1 um devices the boost outlasted the error and the +1 mA step overshot by +0.75 V.  At ss/-40 C the old boost (8 uA excess) came too late to matter: removing it moved the step by 4 mV; the larger tail (17 uA excess) and MX3 on gp are what make it count now.  MX1 costs the step a little (3 -> 6 um: +2..4 mV) but holds gn down at start-up: without it the rising rail kicked gn up through CCN, both pass devices stayed on (~7 mA, block start-up failed) |
| rail decoupling: NMOS gate capacitor 140 x 10 um (~6.1 pF; 9.3 um before the post-layout rework; was 400 x 10 um, ~17 pF) with a 3.6 pF MIM (45 x 53 um) and the Miller caps above it | hv gate oxide is 7.4 nm: 4.1-4.4 fF/um2 at 1-2 V (simulated, flat from 0.8 to 2.4 V, so the 1 V rail's cap is as large), ~3x the MIM density, and the MIM stacks on top.  Droop at a trigger edge is charge over capacitance before the loop acts.  The gate capacitor is what the area target removed (see below); it is as large as the floorplan leaves |
| bias: rppd (0.5 x 390 um, ~200 kOhm) into an NMOS diode of 3 units (~11.7 uA), one per LDO; the mirrors copy one unit (~3.9 uA); MIM "kick" caps from en/enb to the mirror gates | rppd, not rhigh: rhigh's -2300 ppm/K made every current of the LDO move ~60 % from -40 to 125 C (sizing.bias_spread), so the cold corner was starved (the worst step, ss/-40 C) while the hot one set the quiescent row (ff/125 C).  With rppd (+170 ppm/K) the spread is ~7 %: measured on the old sizes (gate capacitor 200 x 10 um), the ss/-40 C step went 270 -> 244 mV, the ff/125 C one 239 -> 259 mV (less current there now) and the ff/125 C quiescent 200 -> 161 uA per LDO: the corners now bind together, and the freed quiescent budget went into the tail and the replica ratio.  rppd needs 5x the length for the same resistance, so the diode carries 3 units and the resistor is 3x shorter (+8 uA).  The cascode-bias resistor RCB is rppd too (the fold-node level I*R stays a resistor ratio).  The mirror gates (~0.5-0.8 pF) charged by 4 uA took ~100 ns; the enable edge dumps the charge, the diodes absorb the excess |
| start-up dead time: CKP driven by a local inverter of en (MKP/MKN -> enk), not by enb | measured (tt, vin = 1 V): after en the rails sat at 0 V for ~40 ns (schematic) / ~75 ns (Magic R+C) because the tail (pb) was starved.  The old CKP hung on enb, which falls *before* en_i rises, while SPB (gate en_i) still tied pb to vdd33: the kick drained into vdd33 (pb 3.3 -> 2.90 V extracted, final 2.15 V) and pb then crept down on one unit current (~80 ns extracted).  Driven from enk, which falls only once en_i is high and SPB is off, pb lands at 2.23 V within 4 ns (extracted netlist edited by hand, tt).  Tried and not kept: a larger CKP on enb (9 x 12..20 um: over-kicks at ss/-40 C, pb far below its level, ldo_1v0 rang +-0.1 V for 100 ns); MB1/MBP at 2-3 units (with 2 um fingers: +8 uA per LDO, and start-ups with ngspice stopping on enb at power-good) |
| power-good cap CPG 6 x 6 -> 5 x 6 um | the pgn wire between both LDOs and ldo_en carries ~98 fF in the Magic extraction (the 6 x 6 um gate is ~160 fF), which stretched the power-good wait to ~75 ns after the rails settled; 5 um gives back ~10 ns extracted.  4 um gave ~10 ns more but one ff/125 C start-up stopped in ngspice on enb at the power-good edge (4.2 um did not): not kept |
| header SH (300/0.4 um PMOS since the post-layout rework below; 200 before, 100 at first) above the PMOS pass device; SGP releases gp ~5 ns after en (rppd + MIM on its gate) | disabled, header and pass device share the 3.3 V: GIDL at 27 C (1.25 nA -> 0.2 nA per LDO, ff) and sub-threshold at 125 C (61 -> 17 nA, ff) drop 4-6x.  Its on-resistance (~17 ohm, hand; vp fell 90 mV at +1 mA at ss/-40 C with 100 um) adds I*R to the gate swing a source step needs: 200 um measured 11 mV off the step (block off current now 0.74 nA at 27 C ff, 42 nA at 125 C).  When SH closes, vp jumps and kicks gp above vdd33 through Cgs; SGP holds gp until that has passed |
| post-layout rework: MX3 10 -> 20 um, header SH 200 -> 300 um, gate capacitor L 9.3 -> 10 um | after Magic R+C extraction the +1 mA source step of ldo_1v0 grew from 230 mV (schematic) to 253 mV at ff/125 C (limit 250): ~105 fF of wiring on gp and more on the fold nodes slow the loop (C only: the same with and without the resistor network on out).  Measured on the extracted netlist at ff/125 C, one lever at a time: boost x2 -4 mV, header x2 -2 mV, both -11 mV (+6 uA quiescent per LDO, +3 mV DC offset); pass device 600 -> 800 um with both -18 mV but +22 uA per LDO (the block's quiescent row would sit at ~490 of 500 uA) and +490 um2; +2.6 pF of rail decoupling only -9 mV.  Boost x2 with the header at 400 um measured 241 mV after re-extraction (CI corners) but its GIDL took the block's off current to 1.035 nA at ff 27 C (limit 1 nA); kept at 300 um (boost x2 with header x1.5: -9 mV on the extracted netlist) |

Sink and source are symmetric: the NMOS pass device and the MD2/MX2/MXP boost handle an output
above vref exactly as the PMOS side handles one below.

## Reference (decision and trade-off, for the datasheet)

`ldo_ref` is a divider of **vdd3** in three equal **rppd** segments (66 kOhm each, ~15 uA),
gated by a PMOS on top: vref2 = 2/3 vdd3, vref1 = 1/3 vdd3.

- *Ratiometric by construction*: the rails, and with them the trigger's levels and
  thresholds, follow vdd3.  That is what a level-restoring logic gate wants (its input levels
  come from the same vdd3 domain); an absolute (bandgap) reference would make the levels
  fixed but the thresholds then drift against an input swinging to vdd3, and costs more
  current, area and start-up time.  The datasheet states all levels as fractions of vdd3.
- *rppd, not rhigh*: the kit mismatch models give the ratio of two 0.5 x 50 um resistors a
  sigma of 0.82 % for rhigh and 0.25 % for rppd (30 samples each, measured); with rhigh the
  1 V tap would carry ~8 mV (1 sigma) of error, a third of the 20 mV level budget.  rppd
  needs ~5x the length for the same resistance, so the divider runs at ~15 uA (3 x 128 um x
  0.5 um) instead of ~7 uA.
- *Gated*: 0 A when en is low (PMOS on top; the taps rest at vss through the string).  The
  top switch is 10 um wide so its on-resistance moves the taps by < 0.1 %.
- *Start-up*: Thevenin resistance 44 kOhm at vref2 with ~0.15 pF of pair gate: ~7 ns.  A
  compensated divider (equal MIM across each segment) was tried: the parasitic capacitance
  of the taps unbalanced the capacitive ratio (vref2 jumped to 1.71 V, then recovered with the
  RC time constant), so it was not kept.
- Cost: ~15 uA on, 0 off, ~300 um2.

## Enable (decision) and what the output does when disabled

`en` (3.3 V logic) is buffered on vdd33 into en_i/enb.

**en low**: both LDOs off (bias cut, pass gates at their off rails, pass headers open), both
rails pulled to vss, the reference cut, the trigger unpowered (its vdd3 pin `vdd3q` opened by
the header SQ and held at vss by NQ) and **vout held at 0 V** by an NMOS clamp.  Only leakage
flows: the output is a defined 0 V, not a function of vin.

**en rising**: bias (kicked by the enable edges), reference (~7 ns) and both LDOs start at once;
the trigger stays unpowered until **power-good**, then SQ closes and the output becomes valid.
Power-good is the node `pgn`: each LDO charges it with a bias-derived ~4 uA (so it cannot come
before the bias) and pulls it low with a copy of its slew-boost current, i.e. whenever its rail
is more than ~25 mV from vref in either direction.  After ~30 ns without boost pgn passes the
high threshold of an inverter, SQ closes, and a latch keeps pgn high (later load transients
boost the LDOs without opening SQ) until en falls.

Why the sequencing: with its 2 V and 1 V rails low the trigger's comparators decode
contradictory codes; fed from vdd3 during the rails' ramp it drew ~1 mA, and in some start-ups
latched with two output switches on, shorting vdd2 to vdd1 (both rails stuck near 0.85 V, ~4 mA
from vdd33) — measured in this block at tt and ss.  Powering the trigger only onto regulated
rails removed it at every CI corner.  *Point for the trigger's owner*: a decode that can never
turn on two output switches at once would make the block robust to any supply order.

## Sizing and the measured table

See `sizing.py` (`report()` prints predicted next to simulated).  Measured results: see the
final report in the hand-over and `python -m blquad check`.

## Area rework: 8,140 -> 5,984 um2 per LDO (why the sizes are what they are)

The block must fit 20,000 um2, so each LDO got <= 6,000 um2 of prBoundary.  The gate
capacitor (400 x 10 um, ~4,600 um2 drawn) was the only large lever, and the 1 mA source step
(the binding row: 235 mV of 250 at ss/-40 C, ldo_1v0) grew as it shrank: 262 mV at 240 x 10
um, 270 mV at 200 x 10 um (measured).  What was studied (all measured at the LDO benches,
the step at ss/-40 C on ldo_1v0 unless said):

| lever | measured | kept? |
|---|---|---|
| gate cap 400 -> 200 x 10 um (old circuit) | 235 -> 270 mV | yes: the area needs it |
| shorter gate-cap channel (L 10 -> 2 um, same area) | < 2 mV | no: C(V) is flat, ESR is not the limit |
| larger Miller caps (1.54 -> 3 pF) / smaller (0.7 pF) | -3 mV / +19 mV (PM 51 deg, at 200 x 10 um) | no |
| stronger slew boost (2x, 4x mirrors) | +3, +13 mV (the mirrors' gates slow the fold node) | no; MX3 on gp 2x yes |
| smaller pass PMOS (200 um) / larger (600 um, row room) | +20 mV / -4 mV | 600 um |
| header 100 -> 200 um (and 1000 um, for the bound) | -11 mV (-20 mV) | 200 um |
| replica ratio 25 -> 35 (more pass quiescent) | -19 mV, +22 uA at ss/-40 C (+29 uA at tt) | 40 |
| tail 14 -> 28 um with folds 10 -> 17 um (more slew current) | -30 mV, +28 uA | 22 / 14 um |
| bias resistor rhigh -> rppd (flat bias over temperature) | ss/-40 C: 270 -> 244 mV; ff/125 C quiescent 200 -> 161 uA | yes |
| current-buffered sense caps (common-gate devices fed from out through a MIM, into gp/gn) | -40 to -70 mV | no: see below |

The current-buffer ("conveyor") variants gave the largest single gains, but each had a cost
the others did not: a class-A bias current (1-2 uA) into gp/gn shifted the class-AB bias
(quiescent +25..+90 uA, DC error up to 7 mV at ff/125 C) unless matched by extra sources;
biased from replicas, the decoupled bias nodes settled for hundreds of ns after en and the
decap's charge dumped into gn at start-up (out stuck 30 mV high with both pass devices on);
class-B (tiny bias) they engage only after ~150 mV of rail drop.  The kept design reaches the
target with the plain class-AB loop made faster and better biased.

Chosen (one generator, both rails): gate cap 140 x 9.3 um (what the floorplan holds beside the
resistor column), decap MIM 45 x 53 um and Miller caps 40 x 25.6 um (reshaped to fill the
cell), rppd bias at 3 units, tail 11 units, folds 7 units, replica ratio 40, header 200 um,
pass PMOS 600 um, boost MX3 20x on gp and MX1 12x on gn.  The quiescent current rises at tt
(~180 uA per LDO instead of ~115) but not at ff/125 C, which sets the block row: 446 uA
(was 421 uA), limit 500 uA.  Worst 1 mA step now 229.6 mV (ldo_1v0, ff/125 C; 20 mV margin);
over 30 mismatch samples at tt the source step spreads with sd ~6 mV.

Hand model (`sizing.source_step`): a time-stepped integration of the rail, the PMOS gate
(Miller divider, amplifier tanh current, boost after the fold node charges) and the header's
I*R.  It predicts 224 mV for the old sizes (sim 222 mV at tt) and 234 mV for the new (sim
222 mV); it follows the gate cap, header, replica and tail levers in the right direction, but
not the larger pass PMOS (it weighs the larger gate more than the lower Vsg swing).

## Planted fault

`blquad.top.netlist.undersized_pass()`: both LDOs' pass devices drawn with a tenth of their
width (with today's 10 um fingers: PMOS 6 instead of 60 fingers, NMOS 2 instead of 16 — a
dropped digit in the finger count), replicas unchanged.  `blquad.top.benches.fault()` simulates the block with it and reports
whether a blquad row fails.

## Layout (`layout.py`, `floorplan.yaml`)

`python -m blquad.ldo.layout [out_dir]` draws the four cells from `netlist.cells()` (sizes
are never retyped), runs the kit's DRC (full deck, density off) and LVS on each, writes a PNG
and a report per cell, and exits non-zero unless all four are clean.  `ldo_2v0` and
`ldo_1v0` are one generator with one floorplan entry; with today's sizes they are the same
drawing (a test compares their geometry, so CI runs DRC on `ldo_2v0` only).

- LDO, bottom to top, three bands as wide as the analog rows (~103 um): a column of the
  folded resistors RB, RCB, RDG with the small row SB | RZP | RZN | SNB | SGN under them, and
  beside it the NMOS gate capacitor DCM (4 Activ strips under 7 poly stripes; its gate bus
  doubled on Metal2 and fed to a Metal4 strip), as tall as the column; one NMOS and one PMOS
  row of the amplifier, bias and switches; the power row SH | MPP | SOUT | MNP in 10 um
  fingers (85 um long) with its gates facing down.  Nothing with terminals sits beside the
  power row: its vdd33, out and vss run-outs cross there on Metal3 + Metal4 and leave no room
  for a via stack (tried: the bias resistor there never routed).  The power devices' drains and
  sources each rise to a Metal3 + Metal4 strap over half the finger (2 x 2.35 um of metal),
  joined device to device, and run out to the cell edge: pins vdd33 (left), out and vss
  (right), Metal4.  All other pins: Metal4 trunk ends on the left edge.
- Matching: M1/M2 (separate gates), MF1/MF2 and MP3/MP4 (shared gates) are interdigitated
  ABBA..ABBA with a common source and dummy poly at both ends (`devices.mos_pair`).
- MIM: DC0 (45 x 53 um), then CCP over CCN (40 x 25.6 um each, their column as tall as the
  cell), then the four small caps in one column, all over the devices; the top plates on
  `out` are bridged on TopMetal1, a column beside a stacked column over the column's outline
  (a cap bridged to the first of the stack only left a TM1.b notch at the second); every
  plate reaches a Metal4 pad.  The MIMs (4,740 um2) fill most of the cell: with the CC
  column 2 x 25.6 um tall the cell height is the limit (a 2 x 25.6 + 4.6 um stack needed
  55.8 um when the cell was 55.2 um tall).
- Long resistors are folded into equal series segments (RB 13 x 30 um, RCB 5 x 23 um,
  RDG 3 x 20 um, the reference's three resistors 10 x 12.8 um each).  The kit's LVS merges a
  series chain whose inner nodes carry nothing else into one resistor of the summed length
  (its resistor combiner, on by default), so the netlist keeps one device each and LVS checks
  the sum.  The drawn segments add contact heads; measured with the kit's typical models
  (ngspice, one device against the segments in series): rppd 0.5 x 128 um 65.14 -> 66.40
  kOhm (+1.9 %, the same for all three divider resistors, so the ratio is unchanged); today's
  LDO resistors, all rppd 0.5 um wide: RB 390 um 198.2 -> 199.9 kOhm (+0.8 %), RCB 115 um
  58.54 -> 59.10 kOhm (+1.0 %), RDG 60 um 30.61 -> 30.89 kOhm (+0.9 %): fewer, longer
  segments than before (RDG was 12 x 5 um, +5.0 %).  Not yet in the
  netlist: it would need the segment count, which is a floorplan choice.
- Finger counts: `netlist.fingers` now picks the fewest fingers whose width lies on the
  5 nm grid (MT 14 um: 4 x 3.5 um, was 3 x 4.667 um; MAP 10.4 um: 4 x 2.6 um, was 3), the only
  way to draw them.  Measured at tt/27 C, old -> new, ldo_2v0: quiescent 118.0 -> 119.5 uA,
  phase margin 65.0 -> 65.1 deg, 1 mA source step -212.0 -> -210.5 mV, load regulation
  -0.214 -> -0.207 V/A; ldo_1v0 alike.
- Area (prBoundary, measured): LDO 106.65 x 56.11 = 5,984 um2 each (was 115.37 x 70.56 =
  8,140 um2); ldo_ref 506 um2; ldo_en 462 um2 (its enb inverter is wider, see sizing).  Both
  bounds bind: the MIM plan fills the cell, and the analog rows set its width (the NMOS row
  is ~103 um).  The router needs `route_tries: 30` orders on this denser cell.  With these
  cells the top assembly (blquad/top/layout.py, drawn only) measured 18,208 um2.
