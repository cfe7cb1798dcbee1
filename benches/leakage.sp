* leakage over the static states of TGPL_X1, sg13g2_dlhq_1, sg13g2_dfrbp_1 and CP3L_X1
.include $ROOT/benches/latches.inc

.param ck0=0 d0=0 q0=0
.param cl_tgpl=10f cl_dlhq=10f cl_dfrbp=10f cl_cp3l=10f

* X of TGPL_X1 and QND of CP3L_X1 are the inverse of Q, and the master of
* sg13g2_dfrbp_1 follows D while CLK is low
.ic v(xtgpl.x)={vdd*(1-q0)} v(xdlhq.qint)={vdd*q0} v(xdfrbp.net5)={vdd*q0} v(xdfrbp.net4)={vdd*(ck0*q0+(1-ck0)*d0)}
+ v(xcp3l.qnd)={vdd*(1-q0)}

vck_tgpl cki_tgpl 0 {vdd*(1-ck0)}
vck_dlhq cki_dlhq 0 {vdd*(1-ck0)}
vck_dfrbp cki_dfrbp 0 {vdd*(1-ck0)}
vck_cp3l cki_cp3l 0 {vdd*(1-ck0)}
vd_tgpl di_tgpl 0 {vdd*(1-d0)}
vd_dlhq di_dlhq 0 {vdd*(1-d0)}
vd_dfrbp di_dfrbp 0 {vdd*(1-d0)}
vd_cp3l di_cp3l 0 {vdd*(1-d0)}

.control

.include $ROOT/benches/design_load.inc
.include $ROOT/benches/leakage.ctl
echo DONE leakage
.endc
.end
