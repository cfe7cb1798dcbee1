magic
tech ihp-sg13g2
timestamp 1
<< checkpaint >>
rect -1100 -1100 1292 1604
<< nwell >>
rect 0 252 192 528
<< metal1 >>
rect 0 480 192 528
rect 0 -24 192 24
<< labels >>
rlabel metal1 96 504 96 504 0 VDD
port 1 nsew power bidirectional
rlabel metal1 96 0 96 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 504
string LEFclass CORE SPACER
string LEFsite ir12t
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 192 480
<< end >>
