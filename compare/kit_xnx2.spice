* ----------------------------------------------------------------------------
* kit_xnx2.spice   kit equivalent of arc_xnx2_1 from xor2 and xnor2
* ----------------------------------------------------------------------------

.subckt kit_xnx2 A B X XN VDD VSS
x1 X A B VDD VSS sg13g2_xor2_1
x2 XN A B VDD VSS sg13g2_xnor2_1
.ends
