ngspice error: unknown control command
* ----------------------------------------------------------------------------
* error_command.sp   deck whose control block misspells a command
* ----------------------------------------------------------------------------

v1 a 0 1
r1 a 0 1k

.control
alterparm rload=2k
tran 1p 10p
quit
.endc
.end
