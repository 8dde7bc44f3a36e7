ngspice error: write of a vector that does not exist
* ----------------------------------------------------------------------------
* error_vector.sp   deck that writes an unknown vector
* ----------------------------------------------------------------------------

v1 a 0 1
r1 a 0 1k

.control
tran 1p 10p
wrdata waves v(nosuch)
quit
.endc
.end
