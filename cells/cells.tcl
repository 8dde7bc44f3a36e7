# ----------------------------------------------------------------------------
# cells.tcl   function table of the arithcells library
# ----------------------------------------------------------------------------
#
# One entry per cell. The function of each output is given once, in
# Liberty syntax. Pins are listed in the order of the schematic subcircuit.

# ----------------------------------------------------------------------------
# Exclusive OR
# ----------------------------------------------------------------------------

cell arc_xor2_1 {
    about    "two-input exclusive OR"
    pins     {A B X VDD VSS}
    inputs   {A B}
    function {
        X    "(A^B)"
    }
}

cell arc_xnx2_1 {
    about    "two-input exclusive OR with complement"
    pins     {A B X XN VDD VSS}
    inputs   {A B}
    function {
        X    "(A^B)"
        XN   "!(A^B)"
    }
}


# ----------------------------------------------------------------------------
# Multiplexer
# ----------------------------------------------------------------------------

cell arc_mx2i_1 {
    about    "two-input multiplexer, transmission gates on inverted inputs"
    pins     {A0 A1 S X VDD VSS}
    inputs   {A0 A1 S}
    function {
        X    "(!S&A0)|(S&A1)"
    }
}

# ----------------------------------------------------------------------------
# Compressor
# ----------------------------------------------------------------------------

cell arc_cmp42_1 {
    about    "hybrid 4-2 compressor"
    pins     {X1 X2 X3 X4 CI S C CO VDD VSS}
    inputs   {X1 X2 X3 X4 CI}
    function {
        S    "(X1^X2^X3^X4^CI)"
        C    "((X1^X2^X3^X4)&CI)|(!(X1^X2^X3^X4)&X4)"
        CO   "((X1^X2)&X3)|(!(X1^X2)&X1)"
    }
}
