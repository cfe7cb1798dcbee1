magic
tech ihp-sg13g2
timestamp 1
<< checkpaint >>
rect -1100 -1100 1292 1604
<< nwell >>
rect 0 252 192 528
<< nmos >>
rect 64 55 77 129
rect 115 55 128 129
<< pmos >>
rect 64 337 77 449
rect 115 337 128 449
<< ndiff >>
rect 30 122 64 129
rect 30 62 37 122
rect 53 62 64 122
rect 30 55 64 62
rect 77 122 115 129
rect 77 62 88 122
rect 104 62 115 122
rect 77 55 115 62
rect 128 122 162 129
rect 128 62 139 122
rect 155 62 162 122
rect 128 55 162 62
<< pdiff >>
rect 30 442 64 449
rect 30 344 37 442
rect 53 344 64 442
rect 30 337 64 344
rect 77 442 115 449
rect 77 344 88 442
rect 104 344 115 442
rect 77 337 115 344
rect 128 442 162 449
rect 128 344 139 442
rect 155 344 162 442
rect 128 337 162 344
<< ndiffc >>
rect 37 62 53 122
rect 88 62 104 122
rect 139 62 155 122
<< pdiffc >>
rect 37 344 53 442
rect 88 344 104 442
rect 139 344 155 442
<< poly >>
rect 64 449 77 467
rect 115 449 128 467
rect 64 225 77 337
rect 115 225 128 337
rect 17 218 128 225
rect 17 202 24 218
rect 40 202 128 218
rect 17 195 128 202
rect 64 129 77 195
rect 115 129 128 195
rect 64 37 77 55
rect 115 37 128 55
<< polycont >>
rect 24 202 40 218
<< metal1 >>
rect 0 480 192 528
rect 32 442 58 480
rect 134 442 160 480
rect 32 344 37 442
rect 53 344 58 442
rect 83 344 88 442
rect 104 344 109 442
rect 134 344 139 442
rect 155 344 160 442
rect 83 302 109 344
rect 83 244 130 302
rect 14 202 24 218
rect 40 202 50 218
rect 14 160 50 202
rect 83 122 109 244
rect 32 62 37 122
rect 53 62 58 122
rect 83 62 88 122
rect 104 62 109 122
rect 134 62 139 122
rect 155 62 160 122
rect 32 24 58 62
rect 134 24 160 62
rect 0 -24 192 24
<< labels >>
rlabel metal1 24 210 24 210 0 A
port 1 nsew signal input
rlabel metal1 120 252 120 252 0 Y
port 2 nsew signal output
rlabel metal1 96 504 96 504 0 VDD
port 3 nsew power bidirectional
rlabel metal1 96 0 96 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 504
string LEFclass CORE
string LEFsite ir12t
string LEFsymmetry X Y
string MASKHINTS_PSD 0 252 192 504
<< end >>
