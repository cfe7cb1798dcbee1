magic
tech ihp-sg13g2
timestamp 1
<< checkpaint >>
rect -1100 -1100 1196 1604
<< nwell >>
rect 0 252 96 528
<< metal1 >>
rect 0 480 96 528
rect 0 -24 96 24
<< labels >>
rlabel metal1 48 504 48 504 0 VDD
port 1 nsew power bidirectional
rlabel metal1 48 0 48 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 504
string LEFclass CORE SPACER
string LEFsite ir12t
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 96 480
<< end >>
