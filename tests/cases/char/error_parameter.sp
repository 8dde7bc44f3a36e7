ngspice error: undefined parameter
* ----------------------------------------------------------------------------
* error_parameter.sp   deck with a resistor of undefined value
* ----------------------------------------------------------------------------

v1 a 0 1
r1 a 0 {rload}

.op
.end
