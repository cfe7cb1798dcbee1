* a stand-in for TGPL_X1 whose energy and leakage follow from its parts:
* 10 fF on D, 1 Gohm from VDD to VSS, and an ideal pulsed latch built from
* controlled sources that draw nothing from VDD, D or CK. A rising CK opens
* a 100 ps window in which X takes the inverse of D; Q is the inverse of X.
.subckt TGPL_X1 D CK Q VDD VSS
cd D VSS 10f
rleak VDD VSS 1g
eck ckb VSS CK VSS 1
rdelay ckb ckd 10k
cdelay ckd VSS 10f
bpulse p VSS v = 1.2 * u(v(ckb) - 0.6) * u(0.6 - v(ckd))
edn dn VSS VDD D 1
sx x dn p VSS window
cx x VSS 1f
eq Q VSS VDD x 1
.model window sw vt=0.6 ron=1k roff=1e12
.ends
