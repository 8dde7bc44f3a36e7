* ----------------------------------------------------------------------------
* arc_xnx2_1.spice   XOR and XNOR, pass-gate core with keepers
* ----------------------------------------------------------------------------

* xi, xni: inner x, xn
* (SPICE folds case)
.subckt arc_xnx2_1 A B X XN VDD VSS
* A inverter
XN1 an A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 an A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* B inverter
XN2 bn B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 bn B VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* B buffer
XN3 bb bn VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 bb bn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* pass devices, x
XN4 xi A bn VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XN5 xi an bb VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* pass devices, xn
XN6 xni A bb VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XN7 xni an bn VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* cross-coupled pull-ups
XP4 xi xni VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP5 xni xi VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* output inverters
XN8 X xni VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP8 X xni VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN9 XN xi VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP9 XN xi VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends arc_xnx2_1
