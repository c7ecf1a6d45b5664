* An inverter-type cell (ports a y hi lo, and sub! if extracted without its own substrate tie)
* swept 0..3 V at two mismatch seeds: with the kit's *_mismatch library loaded (corner.inc)
* the switching point of the extracted devices must move between seeds; without it, not.
.include corner.inc
.include dut.inc
Vhi hi 0 3
Vlo lo 0 0
Va  a  0 0
.control
setseed 1
reset
dc Va 0 3 10m
write mc_1.raw v(a) v(y)
setseed 2
reset
dc Va 0 3 10m
write mc_2.raw v(a) v(y)
quit
.endc
.end
