* ----------------------------------------------------------------------------
* fake_buf.spice   ideal switch buffer with a 10 fF inner node
* ----------------------------------------------------------------------------

.subckt fake_buf A X VDD VSS
* pull-ups on above 0.7 V at A, pull-downs below 0.5 V, so never both
s1 X VDD A VSS ideal
s2 inner VDD A VSS ideal
s3 X VSS VDD A ideal
s4 inner VSS VDD A ideal
cinner inner VSS 10f
.model ideal sw vt=0.7 vh=0 ron=1k roff=1e12
.ends
