* setup characteristic, least D-Q, both setups and CK-Q of TGPL_X1, sg13g2_dlhq_1, sg13g2_dfrbp_1 and CP3L_X1
.include $ROOT/benches/latches.inc

* Each cell starts from its stored value (X of TGPL_X1 and QND of CP3L_X1
* hold its inverse) and captures at t2. GATE of sg13g2_dlhq_1 is a pulse as
* wide as the internal pulse of TGPL_X1, and CK and CLK stay high.
.param rmp=50p t2=1.2n
.param cl_tgpl=10f cl_dlhq=10f cl_dfrbp=10f cl_cp3l=10f
.param d0_tgpl=0 d0_dlhq=0 d0_dfrbp=0 d0_cp3l=0
.param dat_tgpl=1 dat_dlhq=1 dat_dfrbp=1 dat_cp3l=1
.param w_tgpl=1 w_dlhq=0.3n w_dfrbp=1 w_cp3l=1
.ic v(xtgpl.x)={vdd*(1-d0_tgpl)} v(xdlhq.qint)={vdd*d0_dlhq} v(xdfrbp.net5)={vdd*d0_dfrbp} v(xcp3l.qnd)={vdd*(1-d0_cp3l)}

vck_tgpl cki_tgpl 0 pwl(0 {vdd} {t2-rmp/2} {vdd} {t2+rmp/2} 0 {t2+w_tgpl-rmp/2} 0 {t2+w_tgpl+rmp/2} {vdd})
vck_dlhq cki_dlhq 0 pwl(0 {vdd} {t2-rmp/2} {vdd} {t2+rmp/2} 0 {t2+w_dlhq-rmp/2} 0 {t2+w_dlhq+rmp/2} {vdd})
vck_dfrbp cki_dfrbp 0 pwl(0 {vdd} {t2-rmp/2} {vdd} {t2+rmp/2} 0 {t2+w_dfrbp-rmp/2} 0 {t2+w_dfrbp+rmp/2} {vdd})
vck_cp3l cki_cp3l 0 pwl(0 {vdd} {t2-rmp/2} {vdd} {t2+rmp/2} 0 {t2+w_cp3l-rmp/2} 0 {t2+w_cp3l+rmp/2} {vdd})
vd_tgpl di_tgpl 0 pwl(0 {vdd*(1-d0_tgpl)} {dat_tgpl-rmp/2} {vdd*(1-d0_tgpl)} {dat_tgpl+rmp/2} {vdd*d0_tgpl})
vd_dlhq di_dlhq 0 pwl(0 {vdd*(1-d0_dlhq)} {dat_dlhq-rmp/2} {vdd*(1-d0_dlhq)} {dat_dlhq+rmp/2} {vdd*d0_dlhq})
vd_dfrbp di_dfrbp 0 pwl(0 {vdd*(1-d0_dfrbp)} {dat_dfrbp-rmp/2} {vdd*(1-d0_dfrbp)} {dat_dfrbp+rmp/2} {vdd*d0_dfrbp})
vd_cp3l di_cp3l 0 pwl(0 {vdd*(1-d0_cp3l)} {dat_cp3l-rmp/2} {vdd*(1-d0_cp3l)} {dat_cp3l+rmp/2} {vdd*d0_cp3l})

.control
* search state, one entry per cell (tgpl, dlhq, dfrbp, cp3l), made before
* the first run so that destroy all keeps it
let x = vector(4) * 0
let act = vector(4) * 0
let ok = vector(4) * 0
let tq = vector(4) * 0
let tck = vector(4) * 0
let tdd = vector(4) * 0
let dq = vector(4) * 0
let ckq = vector(4) * 0
let ckd = vector(4) * 0
let refq = vector(4) * 0
let lref = vector(4) * 0
let n = vector(4) * 0
let found = vector(4) * 0
let sdone = vector(4) * 0
let best = vector(4) * 0
let bdq = vector(4) * 0
let bx = vector(4) * 0
let moved = vector(4) * 0
let dqmin = vector(4) * 0
let dqat = vector(4) * 0
let lo = vector(4) * 0
let hi = vector(4) * 0
let setck = vector(4) * 0
let llo = vector(4) * 0
let lhi = vector(4) * 0
let lsetck = vector(4) * 0
let sx = vector(160) * 0
let sdq = vector(160) * 0
let sck = vector(160) * 0
let sok = vector(160) * 0
let cstop = vector(4) * 0
let heavy = 60e-15
let load = 0
let qold = 0
let qnew = 0
let sgn = 0
let ci = 0
let k = 0
let m = 0
let j = 0
let kk = 0
let phase = 0
let side = 0
let stop = 0
let until = 0
let allow = 0
let from = 0
let after = 0
let qback = 0
let crossed = 0
let pass = 0
let value = 0
let fails = 0
let pulse = 0
let window = 0
let t2 = 1.2e-9
let settled = 1e-9
let top = 0.4e-9
let step = 80e-12
let points = 40

.include $ROOT/benches/design_load.inc

* the scan's step grows with the corner's slowness, as the captures' own
* time does, so the slow corner's wider windows take about as many points
* as the typical corner's
let step = step * slowness

* internal pulse of TGPL_X1 on a rising D settled 1 ns ahead
let tmp = t2 - settled
alterparam dat_tgpl = $&tmp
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
echo FAULT setup_sweep: no pulse on CP of TGPL_X1
quit
end
alterparam w_dlhq = $&pulse
let tmp = pulse * 1e12
echo pulse_ps_tgpl = $&tmp

foreach d0 0 1
if $d0 = 0
set dir = rise
set far = max
set back = min
let sgn = 1
let qold = 0
else
set dir = fall
set far = min
set back = max
let sgn = -1
let qold = vsup
end
let qnew = vsup - qold
foreach c tgpl dlhq dfrbp cp3l
alterparam d0_$c = $d0
end
let n = vector(4) * 0
let found = vector(4) * 0
let sdone = vector(4) * 0
let load = cl
let phase = 0
let j = 0

* phases: 0 CK-Q with D settled, 1 coarse scan, 2 refinement about the
* least D-Q, 3 datasheet setup, 4 CK-Q with D settled at max_capacitance,
* 5 Liberty setup
while phase < 6
let ci = 0
let stop = 0

* each capture is judged once Q has had 0.6 ns and 25 ps per fF of load
* after the later of D and CK, scaled by the corner's slowness
let allow = (0.6e-9 + 25e3 * load) * slowness
foreach c tgpl dlhq dfrbp cp3l
let act[ci] = 1
if phase = 0 | phase = 4
let x[ci] = settled
end
if phase = 1
let x[ci] = top - n[ci] * step
if sdone[ci] = 1
let act[ci] = 0
end
end
if phase = 2
let x[ci] = bx[ci] + kk * side
end
if phase = 3
let x[ci] = (lo[ci] + hi[ci]) / 2
end
if phase = 5
let x[ci] = (llo[ci] + lhi[ci]) / 2
if j = 0
let x[ci] = lhi[ci]
end
if j = 1
let x[ci] = llo[ci]
end
end
let tmp = t2 - x[ci]
if act[ci] = 0
let tmp = 1
end
alterparam dat_$c = $&tmp
let cstop[ci] = t2 + allow
if x[ci] < 0
let cstop[ci] = t2 - x[ci] + allow
end
if act[ci] = 1 & cstop[ci] > stop
let stop = cstop[ci]
end
let ci = ci + 1
end
reset
tran 2p $&stop 0 5p

* each cell's capture
let ci = 0
foreach c tgpl dlhq dfrbp cp3l
if act[ci] = 1
let until = cstop[ci]
meas tran m_tck_$c when v(ck_$c)=$&half rise=1
meas tran m_tdd_$c when v(d_$c)=$&half $dir=1
let tck[ci] = m_tck_$c
let tdd[ci] = m_tdd_$c
let from = tck[ci] - 50e-12
if tdd[ci] < tck[ci]
let from = tdd[ci] - 50e-12
end
meas tran m_qfrom_$c find v(q_$c) at=$&from
if abs(m_qfrom_$c - qold) > 0.1 * vsup
echo FAULT setup_sweep: Q of $c left its old value before the edges in phase $&phase
end
meas tran m_qfar_$c $far v(q_$c) from=$&from to=$&until
let qback = m_qfar_$c
let crossed = 0
let tq[ci] = 0
if sgn * (m_qfar_$c - half) > 0
meas tran m_tq_$c when v(q_$c)=$&half $dir=1 td=$&from
let tq[ci] = m_tq_$c
let crossed = 1
let after = tq[ci] + 20e-12
if after < until
meas tran m_qback_$c $back v(q_$c) from=$&after to=$&until
let qback = m_qback_$c
end
end
let after = until - 1e-12
meas tran m_qend_$c find v(q_$c) at=$&after
let ok[ci] = 0
if crossed = 1 & sgn * (qback - half) >= 0 & sgn * (m_qend_$c - qnew) >= -0.1 * vsup
let ok[ci] = 1
end
let dq[ci] = tq[ci] - tdd[ci]
let ckq[ci] = tq[ci] - tck[ci]
let ckd[ci] = tck[ci] - tdd[ci]
if ok[ci] = 1 & phase > 0 & phase < 4
let tmp = ckd[ci] * 1e12
let value = dq[ci] * 1e12
echo CURVE $c $dir $&tmp $&value
end
end
let ci = ci + 1
end

* the conditional pulse of CP3L_X1 that opens for this capture, CPR high
* for a 1 and CPFN low for a 0
if phase = 0
let from = tck[3] - 50e-12
let window = 0
if $d0 = 0
meas tran m_cpr max v(xcp3l.cpr) from=$&from to=$&stop
if m_cpr > half
meas tran m_wup when v(xcp3l.cpr)=$&half rise=1 td=$&from
meas tran m_wdown when v(xcp3l.cpr)=$&half fall=1 td=$&from
let window = m_wdown - m_wup
end
else
meas tran m_cpfn min v(xcp3l.cpfn) from=$&from to=$&stop
if m_cpfn < half
meas tran m_wdown when v(xcp3l.cpfn)=$&half fall=1 td=$&from
meas tran m_wup when v(xcp3l.cpfn)=$&half rise=1 td=$&from
let window = m_wup - m_wdown
end
end
if window = 0
echo FAULT setup_sweep: no $dir capture pulse on CP3L_X1
end
let tmp = window * 1e12
echo pulse_ps_{$dir}_cp3l = $&tmp
end
destroy all

* CK-Q with D settled
if phase = 0
let ci = 0
foreach c tgpl dlhq dfrbp cp3l
if ok[ci] = 0
echo FAULT setup_sweep: $c captured no $dir D settled 1 ns ahead
end
let refq[ci] = ckq[ci]
let ci = ci + 1
end
let phase = 1
else

* coarse scan, each cell up to its first miss after a capture
if phase = 1
let ci = 0
foreach c tgpl dlhq dfrbp cp3l
if act[ci] = 1
let m = ci * points + n[ci]
let sx[m] = x[ci]
let sdq[m] = dq[ci]
let sck[m] = ckd[ci]
let sok[m] = ok[ci]
let n[ci] = n[ci] + 1
if ok[ci] = 1
let found[ci] = 1
end
if ok[ci] = 0 & found[ci] = 1
let sdone[ci] = 1
end
if n[ci] = points & sdone[ci] = 0
echo FAULT setup_sweep: the $dir scan of $c never missed a capture
let sdone[ci] = 1
end
end
let ci = ci + 1
end
if sdone[0] = 1 & sdone[1] = 1 & sdone[2] = 1 & sdone[3] = 1
let ci = 0
foreach c tgpl dlhq dfrbp cp3l
let best[ci] = -1
let k = 0
while k < n[ci]
let m = ci * points + k
if sok[m] = 1
if best[ci] < 0
let best[ci] = k
let bdq[ci] = sdq[m]
end
if sdq[m] < bdq[ci]
let best[ci] = k
let bdq[ci] = sdq[m]
end
end
let k = k + 1
end
if best[ci] < 1
echo FAULT setup_sweep: no defined least D-Q of a $dir D on $c
let best[ci] = 1
end
let bx[ci] = sx[ci * points + best[ci]]
let moved[ci] = bx[ci]
let dqat[ci] = sck[ci * points + best[ci]]
let ci = ci + 1
end
let phase = 2
let j = 0
let kk = -1
let side = step / 2
end
else
if phase = 2
let ci = 0
foreach c tgpl dlhq dfrbp cp3l
if ok[ci] = 1 & dq[ci] < bdq[ci]
let bdq[ci] = dq[ci]
let moved[ci] = x[ci]
let dqat[ci] = ckd[ci]
end
let ci = ci + 1
end
if kk > 0
let bx = moved
let side = side / 2
let j = j + 1
let kk = -1
else
let kk = 1
end

* datasheet setup between the first scan point past the least D-Q that
* misses 10 % and the point before it
if j = 4
let ci = 0
foreach c tgpl dlhq dfrbp cp3l
let dqmin[ci] = bdq[ci]
let fails = -1
let k = best[ci] + 1
while k < n[ci]
let m = ci * points + k
if fails < 0
if sok[m] = 0 | sdq[m] > 1.1 * dqmin[ci]
let fails = k
end
end
let k = k + 1
end
if fails < 0
echo FAULT setup_sweep: no $dir scan point of $c past the 10 %
let fails = n[ci] - 1
end
let m = ci * points + fails
let lo[ci] = sx[m]
let hi[ci] = sx[m - 1]
let setck[ci] = sck[m - 1]
let ci = ci + 1
end
let phase = 3
let j = 0
end
else
if phase = 3
let ci = 0
foreach c tgpl dlhq dfrbp cp3l
if ok[ci] = 1 & dq[ci] <= 1.1 * dqmin[ci]
let hi[ci] = x[ci]
let setck[ci] = ckd[ci]
else
let lo[ci] = x[ci]
end
let ci = ci + 1
end
let j = j + 1
if j = 8
let load = heavy
foreach c tgpl dlhq dfrbp cp3l
alterparam cl_$c = $&heavy
end
let phase = 4
end
else
if phase = 4
let ci = 0
foreach c tgpl dlhq dfrbp cp3l
if ok[ci] = 0
echo FAULT setup_sweep: $c captured no $dir D settled 1 ns ahead at max_capacitance
end
let lref[ci] = ckq[ci]
let lhi[ci] = sx[ci * points]
let llo[ci] = sx[ci * points + n[ci] - 1]
let ci = ci + 1
end
let phase = 5
let j = 0
else

* Liberty setup: CK-Q within 5 % of its settled value, the scan's first
* point passing and its last missing
let ci = 0
foreach c tgpl dlhq dfrbp cp3l
let pass = 0
if ok[ci] = 1 & ckq[ci] <= 1.05 * lref[ci]
let pass = 1
end
if j = 0 & pass = 0
echo FAULT setup_sweep: the Liberty setup of $c misses at the scan's first point
end
if j = 1 & pass = 1
echo FAULT setup_sweep: the Liberty setup of $c passes at the scan's last point
end
if pass = 1
let lhi[ci] = x[ci]
let lsetck[ci] = ckd[ci]
else
let llo[ci] = x[ci]
end
let ci = ci + 1
end
let j = j + 1
if j = 14
let load = cl
foreach c tgpl dlhq dfrbp cp3l
alterparam cl_$c = $&cl
end
let phase = 6
end
end
end
end
end
end
end

* figures of this edge
let ci = 0
foreach c tgpl dlhq dfrbp cp3l
if $d0 = 0
set tag = rise_$c
else
set tag = fall_$c
end
let tmp = dqmin[ci] * 1e12
echo dq_min_ps_$tag = $&tmp
let tmp = dqat[ci] * 1e12
echo ckd_at_min_ps_$tag = $&tmp
let tmp = refq[ci] * 1e12
echo ckq_ps_$tag = $&tmp
let tmp = setck[ci] * 1e12
echo setup_ps_$tag = $&tmp
let tmp = lsetck[ci] * 1e12
echo setup_liberty_ps_$tag = $&tmp
let ci = ci + 1
end
end
echo DONE setup_sweep
.endc
.end
