magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797971400
<< metal1 >>
rect 0 712 1440 800
rect 534 436 566 555
rect 704 436 736 446
rect 534 404 704 436
rect 534 162 566 404
rect 704 394 736 404
rect 64 120 96 640
rect 268 120 300 640
rect 0 -44 1440 44
<< labels >>
rlabel metal1 0 712 1440 800 0 VDD
port 1 nsew power bidirectional
rlabel metal1 0 -44 1440 44 0 VSS
port 2 nsew ground bidirectional
rlabel metal1 268 120 300 640 0 X
port 5 nsew signal output
rlabel metal1 64 120 96 640 0 XN
port 6 nsew signal output
rlabel metal1 640 412 660 428 0 xi
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1440 756
<< end >>
