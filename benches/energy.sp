* energy per cycle of TGPL_X1, sg13g2_dlhq_1, sg13g2_dfrbp_1 and CP3L_X1 at five data activities
.include $ROOT/benches/latches.inc

* CK (CLK) and D are square waves at the drivers' inputs, from the levels
* ck0 and d0, with edges centred on ckat and dat, and GATE of sg13g2_dlhq_1
* is high for gate in each period. The edges start beyond the leakage runs.
.param rmp=50p ck0=0 d0=0 q0=0
.param ckat=1u ckhi=1n ckper=2n gate=0.3n dat=1u dhi=32n dper=64n
.param cl_tgpl=10f cl_dlhq=10f cl_dfrbp=10f cl_cp3l=10f

* X of TGPL_X1 and QND of CP3L_X1 are the inverse of Q, and the master of
* sg13g2_dfrbp_1 follows D while CLK is low
.ic v(xtgpl.x)={vdd*(1-q0)} v(xdlhq.qint)={vdd*q0} v(xdfrbp.net5)={vdd*q0} v(xdfrbp.net4)={vdd*(ck0*q0+(1-ck0)*d0)}
+ v(xcp3l.qnd)={vdd*(1-q0)}

vck_tgpl cki_tgpl 0 pulse({vdd*(1-ck0)} {vdd*ck0} {ckat-rmp/2} {rmp} {rmp} {ckhi-rmp} {ckper})
vck_dlhq cki_dlhq 0 pulse({vdd*(1-ck0)} {vdd*ck0} {ckat-rmp/2} {rmp} {rmp} {gate-rmp} {ckper})
vck_dfrbp cki_dfrbp 0 pulse({vdd*(1-ck0)} {vdd*ck0} {ckat-rmp/2} {rmp} {rmp} {ckhi-rmp} {ckper})
vck_cp3l cki_cp3l 0 pulse({vdd*(1-ck0)} {vdd*ck0} {ckat-rmp/2} {rmp} {rmp} {ckhi-rmp} {ckper})
vd_tgpl di_tgpl 0 pulse({vdd*(1-d0)} {vdd*d0} {dat-rmp/2} {rmp} {rmp} {dhi-rmp} {dper})
vd_dlhq di_dlhq 0 pulse({vdd*(1-d0)} {vdd*d0} {dat-rmp/2} {rmp} {rmp} {dhi-rmp} {dper})
vd_dfrbp di_dfrbp 0 pulse({vdd*(1-d0)} {vdd*d0} {dat-rmp/2} {rmp} {rmp} {dhi-rmp} {dper})
vd_cp3l di_cp3l 0 pulse({vdd*(1-d0)} {vdd*d0} {dat-rmp/2} {rmp} {rmp} {dhi-rmp} {dper})

.control

let pulse = 0
let changes = 2
let drawn = 0
let energy = 0
let ci = 0
let cycles = 32
let period = 2e-9

.include $ROOT/benches/design_load.inc
.include $ROOT/benches/leakage.ctl

* internal pulse of TGPL_X1 on a rising D settled 1 ns ahead
alterparam ckat = 1.2n
alterparam ckhi = 100n
alterparam ckper = 200n
alterparam dat = 0.2n
alterparam dhi = 100n
alterparam dper = 200n
reset
tran 2p 3n 0 5p
meas tran m_pmax max v(xtgpl.cp) from=1.1n to=3n
let pulse = 0
if m_pmax > half
meas tran m_pup when v(xtgpl.cp)=$&half rise=1 td=1.1n
meas tran m_pdown when v(xtgpl.cp)=$&half fall=1 td=1.1n
let pulse = m_pdown - m_pup
end
destroy all
if pulse = 0
echo FAULT energy: no pulse on CP of TGPL_X1
quit
end
alterparam gate = $&pulse
let tmp = pulse * 1e12
echo pulse_ps_tgpl = $&tmp

* 32 cycles from D at 0 and Q stored 0, D first changing at 2.5 ns
alterparam ckat = 1n
alterparam ckhi = 1n
alterparam ckper = 2n
alterparam dat = 2.5n
let changes = 2
foreach activity 6p25 12p5 25 50 100
let tmp = cycles * period / changes
alterparam dhi = $&tmp
let tmp = 2 * tmp
alterparam dper = $&tmp
reset
tran 2p 66.25n 0 20p

let ci = 0
foreach c tgpl dlhq dfrbp cp3l
meas tran m_dut_$c integ i(vdd_$c) from=2.25n to=66.25n
meas tran m_drv_$c integ i(vdr_$c) from=2.25n to=66.25n
meas tran m_ref_$c integ i(vrf_$c) from=2.25n to=66.25n
meas tran m_qa_$c find v(q_$c) at=2.25n
meas tran m_qb_$c find v(q_$c) at=66.25n
meas tran m_qmax_$c max v(q_$c) from=2.25n to=66.25n
if abs(m_qa_$c) > 0.1 * vsup | abs(m_qb_$c) > 0.1 * vsup | m_qmax_$c < 0.9 * vsup
echo FAULT energy: Q of $c did not follow D at $activity %
end
let drawn = -vsup * (m_dut_$c + m_drv_$c - m_ref_$c)
let energy = drawn / cycles - leak[ci] * period
set tag = a{$activity}_$c
let tmp = energy * 1e15
echo energy_fj_$tag = $&tmp
let ci = ci + 1
end
destroy all
let changes = 2 * changes
end
echo DONE energy
.endc
.end
