arc_xnx2_1 XN load isolation bench
* ----------------------------------------------------------------------------
* xnx2_load.cir   arc_xnx2_1 X delay against XN load
* ----------------------------------------------------------------------------

* corner, supply, temperature
.include setup.inc

* cell under test
.include ../../../cells/arc_xnx2_1/arc_xnx2_1.spice

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* unit ramps, 0.161 ns full swing
VA0 a0 0 PWL(0 0 1.000n 0 1.161n 1 5.000n 1 5.161n 0 11.000n 0 11.161n 1 15.000n 1 15.161n 0)
VB0 b0 0 PWL(0 0 3.000n 0 3.161n 1 7.000n 1 7.161n 0 9.000n 0 9.161n 1 13.000n 1 13.161n 0)

* scaled to the supply
EA A 0 a0 0 {vdd}
EB B 0 b0 0 {vdd}

* device under test
XDUT A B X XN VDD VSS arc_xnx2_1

* output loads
CX X 0 23.4f
CXN XN 0 {cxn}

* solver limits
.option itl1=300 itl2=200 itl4=40

* transient
.tran 1p 17.8n 0 5p

* 50% delays
.meas tran d_x0 TRIG v(A) VAL='vdd/2' TD=0.9n RISE=1 TARG v(X) VAL='vdd/2' TD=0.9n CROSS=1
.meas tran d_x1 TRIG v(B) VAL='vdd/2' TD=2.9n RISE=1 TARG v(X) VAL='vdd/2' TD=2.9n CROSS=1
.meas tran d_x2 TRIG v(A) VAL='vdd/2' TD=4.9n FALL=1 TARG v(X) VAL='vdd/2' TD=4.9n CROSS=1
.meas tran d_x3 TRIG v(B) VAL='vdd/2' TD=6.9n FALL=1 TARG v(X) VAL='vdd/2' TD=6.9n CROSS=1
.meas tran d_x4 TRIG v(B) VAL='vdd/2' TD=8.9n RISE=1 TARG v(X) VAL='vdd/2' TD=8.9n CROSS=1
.meas tran d_x5 TRIG v(A) VAL='vdd/2' TD=10.9n RISE=1 TARG v(X) VAL='vdd/2' TD=10.9n CROSS=1
.meas tran d_x6 TRIG v(B) VAL='vdd/2' TD=12.9n FALL=1 TARG v(X) VAL='vdd/2' TD=12.9n CROSS=1
.meas tran d_x7 TRIG v(A) VAL='vdd/2' TD=14.9n FALL=1 TARG v(X) VAL='vdd/2' TD=14.9n CROSS=1

* settled levels
.meas tran s_x0 FIND v(X) AT=2.9n
.meas tran s_x1 FIND v(X) AT=4.9n
.meas tran s_x2 FIND v(X) AT=6.9n
.meas tran s_x3 FIND v(X) AT=8.9n
.meas tran s_x4 FIND v(X) AT=10.9n
.meas tran s_x5 FIND v(X) AT=12.9n
.meas tran s_x6 FIND v(X) AT=14.9n
.meas tran s_x7 FIND v(X) AT=16.9n

.control
set num_threads=1
.endc

.end
