* ----------------------------------------------------------------------------
* stuck_buf.spice   buffer whose output is held at VSS
* ----------------------------------------------------------------------------

.subckt stuck_buf A X VDD VSS
rstuck X VSS 1k
cinput A VSS 1f
.ends
