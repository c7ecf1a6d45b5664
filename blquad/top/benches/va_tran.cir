* Trigger core (qst ports) driven by stimulus.inc (vin) into {cload}, time step at most
* {t_max}: the model's extra conditions beside the qst benches -- the staircase into another
* load (drive strength) and slow triangles resolved finely enough (trip dynamics).  Ideal rails.
.include corner.inc
.include dut.inc
.include stimulus.inc
Vdd3 vdd3 0 {vdd3_rail}
Vdd2 vdd2 0 {vdd2_rail}
Vdd1 vdd1 0 {vdd1_rail}
Vss  vss  0 0
Cload vout 0 {cload}
.options method=gear
.control
tran 20p $&t_stop 0 $&t_max
write tran.raw v(vin) v(vout)
quit
.endc
.end
