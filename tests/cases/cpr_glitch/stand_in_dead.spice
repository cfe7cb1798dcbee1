* stand-in CP3L_X1 for cpr_glitch whose Q and QD stay at 0: CPR pulses
* after every rising CK and CPFN is quiet, so only the check that Q
* follows D can tell that it captures nothing
.func hi(x,s) {0.5 * (1 + tanh((x - 0.5 * s) / (0.03 * s)))}

.subckt late a y vdd vss tau=0.1n
b0 in vss v = v(a)
r1 in m 1k
c1 m vss {tau / 1k}
b1 y vss v = v(vdd) * hi(v(m), v(vdd))
.ends

.subckt CP3L_X1 D CK Q VDD VSS
bq Q VSS v = 0
bqd qd VSS v = 0
bqnd qnds VSS v = v(VDD)
rqnd qnds qnd 1k
cqnd qnd VSS 1f

xcka1 CK cka1 VDD VSS late tau=0.216n
xcka2 cka1 cka VDD VSS late tau=0.216n
xckb1 cka ckb1 VDD VSS late tau=0.216n
xckb2 ckb1 ckb VDD VSS late tau=0.216n

bcpr cpr VSS v = v(VDD) * hi(v(cka),v(VDD)) * (1 - hi(v(ckb),v(VDD)))
bcpfn cpfn VSS v = v(VDD)
.ends
