* ----------------------------------------------------------------------------
* arc_xor2_1.spice   two-input XOR, transmission-gate core
* ----------------------------------------------------------------------------

.subckt arc_xor2_1 A B X VDD VSS
* A inverter
XN1 an A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 an A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* A buffer
XN2 ab an VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 ab an VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* B inverter
XN3 bn B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 bn B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* gate 1, B high
XN4 xn B ab VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP4 xn bn ab VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
* gate 2, B low
XN5 xn bn an VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP5 xn B an VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
* output inverter
XN6 X xn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP6 X xn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends arc_xor2_1
