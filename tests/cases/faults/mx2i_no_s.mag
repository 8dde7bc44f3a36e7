magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797971400
<< metal1 >>
rect 0 712 960 800
rect 42 120 74 640
rect 110 368 166 416
rect 750 368 850 416
rect 750 266 850 310
rect 0 -44 960 44
<< metal2 >>
rect 157 372 585 412
<< labels >>
rlabel metal1 0 712 960 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 960 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 750 266 850 310 0 A0
port 3 nsew signal input
rlabel metal1 750 368 850 416 0 A1
port 4 nsew signal input
rlabel metal1 42 120 74 640 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 960 756
<< end >>
