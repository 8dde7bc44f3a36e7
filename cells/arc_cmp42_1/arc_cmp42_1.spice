* ----------------------------------------------------------------------------
* arc_cmp42_1.spice   hybrid 4-2 compressor
* ----------------------------------------------------------------------------

* xa, xan: a = X1^X2 and its complement
* xb, xbn: b = X3^X4 and its complement
* xd, xdn: d = a^b and its complement
* ns, nc, nco: complements of S, C and CO, before the output inverters
.subckt arc_cmp42_1 X1 X2 X3 X4 CI S C CO VDD VSS
* X1 inverter
XN1 x1n X1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP1 x1n X1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* X2 inverter and buffer
XN2 x2n X2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP2 x2n X2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XN3 x2b x2n VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP3 x2b x2n VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* X3 inverter
XN4 x3n X3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP4 x3n X3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* X4 inverter and buffer
XN5 x4n X4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP5 x4n X4 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XN6 x4b x4n VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP6 x4b x4n VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* CI inverter
XN7 cin CI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP7 cin CI VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* module 1, a
XN10 xa X1 x2n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XN11 xa x1n x2b VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XN12 xan X1 x2b VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XN13 xan x1n x2n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP10 xa xan VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP11 xan xa VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* module 1, b
XN14 xb X3 x4n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XN15 xb x3n x4b VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XN16 xbn X3 x4b VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XN17 xbn x3n x4n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP14 xb xbn VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP15 xbn xb VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* module 1, d
XN18 xd xa xbn VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XN19 xd xan xb VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XN20 xdn xa xb VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XN21 xdn xan xbn VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP18 xd xdn VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XP19 xdn xd VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* module 2, S inner node
XN22 ns CI xd VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP22 ns cin xd VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XN23 ns cin xdn VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP23 ns CI xdn VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
* module 3, CO inner node
XN24 nco xa x3n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP24 nco xan x3n VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XN25 nco xan x1n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP25 nco xa x1n VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
* module 3, C inner node
XN26 nc xd cin VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP26 nc xdn cin VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
XN27 nc xdn x4n VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XP27 nc xd x4n VDD sg13_lv_pmos w=0.70u l=0.13u ng=1
* output inverters
XN30 S ns VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP30 S ns VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN31 C nc VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP31 C nc VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN32 CO nco VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP32 CO nco VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends arc_cmp42_1
