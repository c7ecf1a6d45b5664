* qst driven by the reference's staircase 0,1,2,3,2,1,0 V (0.25 us steps, from the
* reference HSPICE deck's VIN source; stimulus.inc is written from it with 1 ns edges)
.include corner.inc
.include dut.inc
.include stimulus.inc
Vdd3 vdd3 0 {vdd3_rail}
Vdd2 vdd2 0 {vdd2_rail}
Vdd1 vdd1 0 {vdd1_rail}
Vss  vss  0 0
Cload vout 0 100f
.options method=gear
.control
tran 20p $&t_stop 0 1n
write staircase.raw v(vin) v(vout) i(Vdd3) i(Vdd2) i(Vdd1)
quit
.endc
.end
