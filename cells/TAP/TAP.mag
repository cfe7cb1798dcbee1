magic
tech ihp-sg13g2
timestamp 1
<< checkpaint >>
rect -1100 -1100 1196 1604
<< nwell >>
rect 0 252 96 528
<< psubdiff >>
rect 31 95 65 102
rect 31 47 38 95
rect 58 47 65 95
rect 31 40 65 47
<< nsubdiff >>
rect 24 457 72 464
rect 24 423 31 457
rect 65 423 72 457
rect 24 416 72 423
<< psubdiffcont >>
rect 38 47 58 95
<< nsubdiffcont >>
rect 31 423 65 457
<< metal1 >>
rect 0 480 96 528
rect 26 457 70 480
rect 26 423 31 457
rect 65 423 70 457
rect 26 418 70 423
rect 33 95 63 100
rect 33 47 38 95
rect 58 47 63 95
rect 33 24 63 47
rect 0 -24 96 24
<< labels >>
rlabel metal1 48 504 48 504 0 VDD
port 1 nsew power bidirectional
rlabel metal1 48 0 48 0 0 VSS
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 96 504
string LEFclass CORE WELLTAP
string LEFsite ir12t
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 96 392
<< end >>
