* stand-in CP3L_X1 for cpr_glitch with known excursions. Q is D about
* 0.8 ns late and QD is Q about 0.5 ns late, so QD before an edge holds
* the value of the edge before. From 0.3 to 0.6 ns after the rising CK,
* CPR rises to the supply after QD at 0 and to 7 % of it after QD at 1,
* and CPFN falls by the supply after QD at 1 and by 11 % after QD at 0.
* From 0.75 to 0.9 ns after the rising CK both nets move 6 %, which counts
* only on the net with no pulse due. From 0.3 to 0.6 ns after the falling
* CK, CPR rises 3 % and CPFN falls 5 %.
.func hi(x,s) {0.5 * (1 + tanh((x - 0.5 * s) / (0.03 * s)))}

* one delay step: a buffer, an RC of TAU and a sharp threshold, 0.69 TAU late
.subckt late a y vdd vss tau=0.1n
b0 in vss v = v(a)
r1 in m 1k
c1 m vss {tau / 1k}
b1 y vss v = v(vdd) * hi(v(m), v(vdd))
.ends

.subckt CP3L_X1 D CK Q VDD VSS
xq1 D q1 VDD VSS late tau=0.29n
xq2 q1 q2 VDD VSS late tau=0.29n
xq3 q2 q3 VDD VSS late tau=0.29n
xq4 q3 Q VDD VSS late tau=0.29n
xqd1 Q qd1 VDD VSS late tau=0.24n
xqd2 qd1 qd2 VDD VSS late tau=0.24n
xqd3 qd2 qd VDD VSS late tau=0.24n
bqnd qnds VSS v = v(VDD) - v(Q)
rqnd qnds qnd 1k
cqnd qnd VSS 1f

* CK 0.3, 0.6, 0.75 and 0.9 ns late
xcka1 CK cka1 VDD VSS late tau=0.216n
xcka2 cka1 cka VDD VSS late tau=0.216n
xckb1 cka ckb1 VDD VSS late tau=0.216n
xckb2 ckb1 ckb VDD VSS late tau=0.216n
xckc ckb ckc VDD VSS late tau=0.216n
xckd ckc ckd VDD VSS late tau=0.216n

bcpr cpr VSS v = v(VDD) * (hi(v(cka),v(VDD)) * (1 - hi(v(ckb),v(VDD))) * (1 - 0.93 * hi(v(qd),v(VDD)))
+ + 0.06 * hi(v(ckc),v(VDD)) * (1 - hi(v(ckd),v(VDD)))
+ + 0.03 * (1 - hi(v(cka),v(VDD))) * hi(v(ckb),v(VDD)))
bcpfn cpfn VSS v = v(VDD) * (1 - hi(v(cka),v(VDD)) * (1 - hi(v(ckb),v(VDD))) * (0.11 + 0.89 * hi(v(qd),v(VDD)))
+ - 0.06 * hi(v(ckc),v(VDD)) * (1 - hi(v(ckd),v(VDD)))
+ - 0.05 * (1 - hi(v(cka),v(VDD))) * hi(v(ckb),v(VDD)))
.ends
