* ----------------------------------------------------------------------------
* arc_mx2i_1.spice   two-input mux, transmission gates on inverted inputs
* ----------------------------------------------------------------------------

.subckt arc_mx2i_1 A0 A1 S X VDD VSS
* A0 inverter
XN1 a0n A0 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 a0n A0 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* A1 inverter
XN2 a1n A1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 a1n A1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* S inverter
XN3 sn S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 sn S VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* gate 0, S low
XN4 m sn a0n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP4 m S a0n VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
* gate 1, S high
XN5 m S a1n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP5 m sn a1n VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
* output inverter
XN6 X m VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP6 X m VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends arc_mx2i_1
