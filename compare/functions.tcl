# ----------------------------------------------------------------------------
# functions.tcl   functions of the kit netlists in compare/
# ----------------------------------------------------------------------------
#
# Entries take the form of cells/cells.tcl and are named as the subcircuit.

cell kit_xnx2 {
    about    "sg13g2_xor2_1 and sg13g2_xnor2_1 on shared inputs"
    pins     {A B X XN VDD VSS}
    inputs   {A B}
    function {
        X    "(A^B)"
        XN   "!(A^B)"
    }
}

cell kit_cmp42 {
    about    "4-2 compressor from four sg13g2_xor2_1 and two sg13g2_mux2_1"
    pins     {X1 X2 X3 X4 CI S C CO VDD VSS}
    inputs   {X1 X2 X3 X4 CI}
    function {
        S    "X1^X2^X3^X4^CI"
        C    "((X1^X2^X3^X4)&CI)|(!(X1^X2^X3^X4)&X4)"
        CO   "((X1^X2)&X3)|(!(X1^X2)&X1)"
    }
}
