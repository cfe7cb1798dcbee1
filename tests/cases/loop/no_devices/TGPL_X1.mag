magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 0 200 200
<< properties >>
string FIXED_BBOX 0 0 200 200
<< end >>
