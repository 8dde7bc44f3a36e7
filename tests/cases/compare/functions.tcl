# ----------------------------------------------------------------------------
# functions.tcl   functions of the compare test netlists
# ----------------------------------------------------------------------------

cell fake_buf {
    about    "ideal switch buffer"
    pins     {A X VDD VSS}
    inputs   {A}
    function {
        X    "A"
    }
}

cell stuck_buf {
    about    "buffer held low"
    pins     {A X VDD VSS}
    inputs   {A}
    function {
        X    "A"
    }
}
