* ----------------------------------------------------------------------------
* pin_cap.spice   stand-in for arc_xor2_1 with a 5 fF input
* ----------------------------------------------------------------------------

* Pin A is a plain capacitor. X follows A through ideal switches, which
* draw no current from A, so the charge from the A source is 5 fF VDD.
.subckt arc_xor2_1 A B X VDD VSS
cpin A VSS 5f
sup X VDD A VSS pull_up
sdown X VSS VSS A pull_down
.model pull_up sw vt=0.6 vh=0 ron=2k roff=1e12
.model pull_down sw vt=-0.6 vh=0 ron=2k roff=1e12
.ends arc_xor2_1
