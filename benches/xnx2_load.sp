arc_xnx2_1 XN load bench
* ----------------------------------------------------------------------------
* xnx2_load.sp   X delay of arc_xnx2_1 against XN load
* ----------------------------------------------------------------------------

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* inputs, 0.161 ns full swing (0.0966 ns 20-80 %), one edge every 10 ns
VA A 0 PWL(0 0   1n 0   1.161n {vdd}  21n {vdd}  21.161n 0
+          51n 0  51.161n {vdd}  71n {vdd}  71.161n 0)
VB B 0 PWL(0 0  11n 0  11.161n {vdd}  31n {vdd}  31.161n 0
+          41n 0  41.161n {vdd}  61n {vdd}  61.161n 0)

* light and heavy XN, same inputs
XLIGHT A B XLIGHT_X XLIGHT_XN VDD VSS arc_xnx2_1
XHEAVY A B XHEAVY_X XHEAVY_XN VDD VSS arc_xnx2_1

* loads
CLIGHT_X  XLIGHT_X  0 23.4f
CHEAVY_X  XHEAVY_X  0 23.4f
CLIGHT_XN XLIGHT_XN 0 1f
CHEAVY_XN XHEAVY_XN 0 0.3p

* Breakpoints closer than 10 fs are dropped, because ngspice otherwise
* stops with a time step too small at some input edges.
.option minbreak=10f
.tran 1p 81n 0 2p

* ----------------------------------------------------------------------------
* X delays, 1 fF on XN
* ----------------------------------------------------------------------------

.meas tran light_a_rise_b0 TRIG v(A) VAL='vdd/2' TD=0.9n  RISE=1 TARG v(XLIGHT_X) VAL='vdd/2' TD=0.9n  CROSS=1
.meas tran light_b_rise_a1 TRIG v(B) VAL='vdd/2' TD=10.9n RISE=1 TARG v(XLIGHT_X) VAL='vdd/2' TD=10.9n CROSS=1
.meas tran light_a_fall_b1 TRIG v(A) VAL='vdd/2' TD=20.9n FALL=1 TARG v(XLIGHT_X) VAL='vdd/2' TD=20.9n CROSS=1
.meas tran light_b_fall_a0 TRIG v(B) VAL='vdd/2' TD=30.9n FALL=1 TARG v(XLIGHT_X) VAL='vdd/2' TD=30.9n CROSS=1
.meas tran light_b_rise_a0 TRIG v(B) VAL='vdd/2' TD=40.9n RISE=1 TARG v(XLIGHT_X) VAL='vdd/2' TD=40.9n CROSS=1
.meas tran light_a_rise_b1 TRIG v(A) VAL='vdd/2' TD=50.9n RISE=1 TARG v(XLIGHT_X) VAL='vdd/2' TD=50.9n CROSS=1
.meas tran light_b_fall_a1 TRIG v(B) VAL='vdd/2' TD=60.9n FALL=1 TARG v(XLIGHT_X) VAL='vdd/2' TD=60.9n CROSS=1
.meas tran light_a_fall_b0 TRIG v(A) VAL='vdd/2' TD=70.9n FALL=1 TARG v(XLIGHT_X) VAL='vdd/2' TD=70.9n CROSS=1

* ----------------------------------------------------------------------------
* X delays, 0.3 pF on XN
* ----------------------------------------------------------------------------

.meas tran heavy_a_rise_b0 TRIG v(A) VAL='vdd/2' TD=0.9n  RISE=1 TARG v(XHEAVY_X) VAL='vdd/2' TD=0.9n  CROSS=1
.meas tran heavy_b_rise_a1 TRIG v(B) VAL='vdd/2' TD=10.9n RISE=1 TARG v(XHEAVY_X) VAL='vdd/2' TD=10.9n CROSS=1
.meas tran heavy_a_fall_b1 TRIG v(A) VAL='vdd/2' TD=20.9n FALL=1 TARG v(XHEAVY_X) VAL='vdd/2' TD=20.9n CROSS=1
.meas tran heavy_b_fall_a0 TRIG v(B) VAL='vdd/2' TD=30.9n FALL=1 TARG v(XHEAVY_X) VAL='vdd/2' TD=30.9n CROSS=1
.meas tran heavy_b_rise_a0 TRIG v(B) VAL='vdd/2' TD=40.9n RISE=1 TARG v(XHEAVY_X) VAL='vdd/2' TD=40.9n CROSS=1
.meas tran heavy_a_rise_b1 TRIG v(A) VAL='vdd/2' TD=50.9n RISE=1 TARG v(XHEAVY_X) VAL='vdd/2' TD=50.9n CROSS=1
.meas tran heavy_b_fall_a1 TRIG v(B) VAL='vdd/2' TD=60.9n FALL=1 TARG v(XHEAVY_X) VAL='vdd/2' TD=60.9n CROSS=1
.meas tran heavy_a_fall_b0 TRIG v(A) VAL='vdd/2' TD=70.9n FALL=1 TARG v(XHEAVY_X) VAL='vdd/2' TD=70.9n CROSS=1

* ----------------------------------------------------------------------------
* XN delays and levels, 0.3 pF on XN
* ----------------------------------------------------------------------------

.meas tran xn_a_rise_b0 TRIG v(A) VAL='vdd/2' TD=0.9n  RISE=1 TARG v(XHEAVY_XN) VAL='vdd/2' TD=0.9n  CROSS=1
.meas tran xn_b_rise_a1 TRIG v(B) VAL='vdd/2' TD=10.9n RISE=1 TARG v(XHEAVY_XN) VAL='vdd/2' TD=10.9n CROSS=1
.meas tran xn_a_fall_b1 TRIG v(A) VAL='vdd/2' TD=20.9n FALL=1 TARG v(XHEAVY_XN) VAL='vdd/2' TD=20.9n CROSS=1
.meas tran xn_b_fall_a0 TRIG v(B) VAL='vdd/2' TD=30.9n FALL=1 TARG v(XHEAVY_XN) VAL='vdd/2' TD=30.9n CROSS=1
.meas tran xn_b_rise_a0 TRIG v(B) VAL='vdd/2' TD=40.9n RISE=1 TARG v(XHEAVY_XN) VAL='vdd/2' TD=40.9n CROSS=1
.meas tran xn_a_rise_b1 TRIG v(A) VAL='vdd/2' TD=50.9n RISE=1 TARG v(XHEAVY_XN) VAL='vdd/2' TD=50.9n CROSS=1
.meas tran xn_b_fall_a1 TRIG v(B) VAL='vdd/2' TD=60.9n FALL=1 TARG v(XHEAVY_XN) VAL='vdd/2' TD=60.9n CROSS=1
.meas tran xn_a_fall_b0 TRIG v(A) VAL='vdd/2' TD=70.9n FALL=1 TARG v(XHEAVY_XN) VAL='vdd/2' TD=70.9n CROSS=1

* level just before the next edge
.meas tran xn_end_a_rise_b0 FIND v(XHEAVY_XN) AT=10.9n
.meas tran xn_end_b_rise_a1 FIND v(XHEAVY_XN) AT=20.9n
.meas tran xn_end_a_fall_b1 FIND v(XHEAVY_XN) AT=30.9n
.meas tran xn_end_b_fall_a0 FIND v(XHEAVY_XN) AT=40.9n
.meas tran xn_end_b_rise_a0 FIND v(XHEAVY_XN) AT=50.9n
.meas tran xn_end_a_rise_b1 FIND v(XHEAVY_XN) AT=60.9n
.meas tran xn_end_b_fall_a1 FIND v(XHEAVY_XN) AT=70.9n
.meas tran xn_end_a_fall_b0 FIND v(XHEAVY_XN) AT=80.9n

* ----------------------------------------------------------------------------
* Shift of each arc
* ----------------------------------------------------------------------------

.meas tran shift_a_rise_b0_pct PARAM='100*(heavy_a_rise_b0-light_a_rise_b0)/light_a_rise_b0'
.meas tran shift_b_rise_a1_pct PARAM='100*(heavy_b_rise_a1-light_b_rise_a1)/light_b_rise_a1'
.meas tran shift_a_fall_b1_pct PARAM='100*(heavy_a_fall_b1-light_a_fall_b1)/light_a_fall_b1'
.meas tran shift_b_fall_a0_pct PARAM='100*(heavy_b_fall_a0-light_b_fall_a0)/light_b_fall_a0'
.meas tran shift_b_rise_a0_pct PARAM='100*(heavy_b_rise_a0-light_b_rise_a0)/light_b_rise_a0'
.meas tran shift_a_rise_b1_pct PARAM='100*(heavy_a_rise_b1-light_a_rise_b1)/light_a_rise_b1'
.meas tran shift_b_fall_a1_pct PARAM='100*(heavy_b_fall_a1-light_b_fall_a1)/light_b_fall_a1'
.meas tran shift_a_fall_b0_pct PARAM='100*(heavy_a_fall_b0-light_a_fall_b0)/light_a_fall_b0'

* ----------------------------------------------------------------------------
* Worst figures
* ----------------------------------------------------------------------------

* a shift of either sign counts
.meas tran x_delay_shift_pct PARAM='max(max(max(abs(shift_a_rise_b0_pct), abs(shift_b_rise_a1_pct)), max(abs(shift_a_fall_b1_pct), abs(shift_b_fall_a0_pct))), max(max(abs(shift_b_rise_a0_pct), abs(shift_a_rise_b1_pct)), max(abs(shift_b_fall_a1_pct), abs(shift_a_fall_b0_pct))))'

.meas tran x_delay_light_max_ps  PARAM='1e12*max(max(max(light_a_rise_b0, light_b_rise_a1), max(light_a_fall_b1, light_b_fall_a0)), max(max(light_b_rise_a0, light_a_rise_b1), max(light_b_fall_a1, light_a_fall_b0)))'
.meas tran x_delay_heavy_max_ps  PARAM='1e12*max(max(max(heavy_a_rise_b0, heavy_b_rise_a1), max(heavy_a_fall_b1, heavy_b_fall_a0)), max(max(heavy_b_rise_a0, heavy_a_rise_b1), max(heavy_b_fall_a1, heavy_a_fall_b0)))'
.meas tran xn_delay_heavy_max_ps PARAM='1e12*max(max(max(xn_a_rise_b0, xn_b_rise_a1), max(xn_a_fall_b1, xn_b_fall_a0)), max(max(xn_b_rise_a0, xn_a_rise_b1), max(xn_b_fall_a1, xn_a_fall_b0)))'

* distance from the rail before the next edge, in % of vdd
.meas tran xn_settle_pct PARAM='100/vdd*max(max(max(abs(xn_end_a_rise_b0), abs(vdd-xn_end_b_rise_a1)), max(abs(xn_end_a_fall_b1), abs(vdd-xn_end_b_fall_a0))), max(max(abs(xn_end_b_rise_a0), abs(vdd-xn_end_a_rise_b1)), max(abs(xn_end_b_fall_a1), abs(vdd-xn_end_a_fall_b0))))'

.end
