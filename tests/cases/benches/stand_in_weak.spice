* stand-ins for the latch benches whose Q follows the stored node through
* 1 Gohm, so a kick of 30 % of the supply does not come back within a few ns
.subckt TGPL_X1 D CK Q VDD VSS
cx x VSS 1f
bx hold VSS v = v(VDD) * u(v(x) - v(VDD) / 2)
rx hold x 1meg
bq drive VSS v = v(VDD) * u(v(VDD) / 2 - v(x))
rq drive Q 1g
.ends

.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
cx qint VSS 1f
bx hold VSS v = v(VDD) * u(v(qint) - v(VDD) / 2)
rx hold qint 1meg
bq drive VSS v = v(VDD) * u(v(qint) - v(VDD) / 2)
rq drive Q 1g
.ends

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
cx net5 VSS 1f
bx hold VSS v = v(VDD) * u(v(net5) - v(VDD) / 2)
rx hold net5 1meg
bq drive VSS v = v(VDD) * u(v(net5) - v(VDD) / 2)
rq drive Q 1g
.ends

.subckt CP3L_X1 D CK Q VDD VSS
cx qnd VSS 1f
bx hold VSS v = v(VDD) * u(v(qnd) - v(VDD) / 2)
rx hold qnd 1meg
bq drive VSS v = v(VDD) * u(v(VDD) / 2 - v(qnd))
rq drive Q 1g
.ends
