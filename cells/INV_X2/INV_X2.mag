magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< checkpaint >>
rect -2200 -2200 2680 3208
<< nwell >>
rect 0 504 480 1056
<< nmos >>
rect 176 110 202 258
rect 278 110 304 258
<< pmos >>
rect 176 674 202 898
rect 278 674 304 898
<< ndiff >>
rect 108 244 176 258
rect 108 124 122 244
rect 154 124 176 244
rect 108 110 176 124
rect 202 244 278 258
rect 202 124 224 244
rect 256 124 278 244
rect 202 110 278 124
rect 304 244 372 258
rect 304 124 326 244
rect 358 124 372 244
rect 304 110 372 124
<< pdiff >>
rect 108 884 176 898
rect 108 688 122 884
rect 154 688 176 884
rect 108 674 176 688
rect 202 884 278 898
rect 202 688 224 884
rect 256 688 278 884
rect 202 674 278 688
rect 304 884 372 898
rect 304 688 326 884
rect 358 688 372 884
rect 304 674 372 688
<< ndiffc >>
rect 122 124 154 244
rect 224 124 256 244
rect 326 124 358 244
<< pdiffc >>
rect 122 688 154 884
rect 224 688 256 884
rect 326 688 358 884
<< poly >>
rect 176 898 202 934
rect 278 898 304 934
rect 176 450 202 674
rect 278 450 304 674
rect 66 436 304 450
rect 66 404 80 436
rect 112 404 304 436
rect 66 390 304 404
rect 176 258 202 390
rect 278 258 304 390
rect 176 74 202 110
rect 278 74 304 110
<< polycont >>
rect 80 404 112 436
<< metal1 >>
rect 0 960 480 1056
rect 112 884 164 960
rect 316 884 368 960
rect 112 688 122 884
rect 154 688 164 884
rect 214 688 224 884
rect 256 688 266 884
rect 316 688 326 884
rect 358 688 368 884
rect 214 609 266 688
rect 214 483 317 609
rect 67 436 125 441
rect 67 404 80 436
rect 112 404 125 436
rect 67 315 125 404
rect 214 244 266 483
rect 112 124 122 244
rect 154 124 164 244
rect 214 124 224 244
rect 256 124 266 244
rect 316 124 326 244
rect 358 124 368 244
rect 112 48 164 124
rect 316 48 368 124
rect 0 -48 480 48
<< labels >>
rlabel polycont 96 420 96 420 0 A
port 1 nsew signal input
rlabel metal1 288 504 288 504 0 Y
port 2 nsew signal output
rlabel metal1 240 1008 240 1008 0 VDD
port 3 nsew power bidirectional
rlabel metal1 240 0 240 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 1008
string LEFclass CORE
string LEFsite ir12t
string LEFsymmetry X Y
string MASKHINTS_PSD 0 504 480 960
<< end >>
