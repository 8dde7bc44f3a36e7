* ----------------------------------------------------------------------------
* kit_cmp42.spice   kit equivalent of the 4-2 compressor arc_cmp42_1
* ----------------------------------------------------------------------------

.subckt kit_cmp42 X1 X2 X3 X4 CI S C CO VDD VSS
* XOR tree
x1 p12 X1 X2 VDD VSS sg13g2_xor2_1
x2 p34 X3 X4 VDD VSS sg13g2_xor2_1
x3 p p12 p34 VDD VSS sg13g2_xor2_1
x4 S p CI VDD VSS sg13g2_xor2_1
* carries
x5 CO X1 X3 p12 VDD VSS sg13g2_mux2_1
x6 C X4 CI p VDD VSS sg13g2_mux2_1
.ends
