* hold of TGPL_X1, sg13g2_dlhq_1, sg13g2_dfrbp_1 and CP3L_X1 behind their drivers, and the Liberty hold points of TGPL_X1 and CP3L_X1
.include $ROOT/benches/latches.inc

* D holds the value to capture until dat, then changes back. Q starts from
* the other value, then from the captured one (X of TGPL_X1 and QND of
* CP3L_X1 hold its inverse), because a conditional latch whose Q already
* equals D keeps its pulse open until the window ends. CK and CLK stay
* high, and GATE of sg13g2_dlhq_1 is a pulse as wide as the internal pulse
* of TGPL_X1.
.param rmp=50p lrmp=0.2n t2=1.2n
.param cl_tgpl=10f cl_dlhq=10f cl_dfrbp=10f cl_cp3l=10f cl_tgpl_lib=0.5f cl_cp3l_lib=0.5f
.param d0_tgpl=0 d0_dlhq=0 d0_dfrbp=0 d0_cp3l=0 d0_tgpl_lib=0 d0_cp3l_lib=0
.param q0_tgpl=0 q0_dlhq=0 q0_dfrbp=0 q0_cp3l=0 q0_tgpl_lib=0 q0_cp3l_lib=0
.param dat_tgpl=1 dat_dlhq=1 dat_dfrbp=1 dat_cp3l=1 dat_tgpl_lib=1 dat_cp3l_lib=1
.param w_dlhq=0.3n
.ic v(xtgpl.x)={vdd*(1-q0_tgpl)} v(xdlhq.qint)={vdd*q0_dlhq} v(xdfrbp.net5)={vdd*q0_dfrbp} v(xcp3l.qnd)={vdd*(1-q0_cp3l)}
+ v(xtgpl_lib.x)={vdd*(1-q0_tgpl_lib)} v(xcp3l_lib.qnd)={vdd*(1-q0_cp3l_lib)}

vck_tgpl cki_tgpl 0 pwl(0 {vdd} {t2-rmp/2} {vdd} {t2+rmp/2} 0)
vck_dlhq cki_dlhq 0 pwl(0 {vdd} {t2-rmp/2} {vdd} {t2+rmp/2} 0 {t2+w_dlhq-rmp/2} 0 {t2+w_dlhq+rmp/2} {vdd})
vck_dfrbp cki_dfrbp 0 pwl(0 {vdd} {t2-rmp/2} {vdd} {t2+rmp/2} 0)
vck_cp3l cki_cp3l 0 pwl(0 {vdd} {t2-rmp/2} {vdd} {t2+rmp/2} 0)
vd_tgpl di_tgpl 0 pwl(0 {vdd*(1-d0_tgpl)} {dat_tgpl-rmp/2} {vdd*(1-d0_tgpl)} {dat_tgpl+rmp/2} {vdd*d0_tgpl})
vd_dlhq di_dlhq 0 pwl(0 {vdd*(1-d0_dlhq)} {dat_dlhq-rmp/2} {vdd*(1-d0_dlhq)} {dat_dlhq+rmp/2} {vdd*d0_dlhq})
vd_dfrbp di_dfrbp 0 pwl(0 {vdd*(1-d0_dfrbp)} {dat_dfrbp-rmp/2} {vdd*(1-d0_dfrbp)} {dat_dfrbp+rmp/2} {vdd*d0_dfrbp})
vd_cp3l di_cp3l 0 pwl(0 {vdd*(1-d0_cp3l)} {dat_cp3l-rmp/2} {vdd*(1-d0_cp3l)} {dat_cp3l+rmp/2} {vdd*d0_cp3l})

* liberty points, a second TGPL_X1 and a second CP3L_X1 with straight
* ramps on their pins
vdd_tgpl_lib vdd_tgpl_lib 0 {vdd}
vck_tgpl_lib ck_tgpl_lib 0 pwl(0 0 {t2-lrmp/2} 0 {t2+lrmp/2} {vdd})
vd_tgpl_lib d_tgpl_lib 0 pwl(0 {vdd*d0_tgpl_lib} {dat_tgpl_lib-lrmp/2} {vdd*d0_tgpl_lib} {dat_tgpl_lib+lrmp/2} {vdd*(1-d0_tgpl_lib)})
xtgpl_lib d_tgpl_lib ck_tgpl_lib q_tgpl_lib vdd_tgpl_lib vss TGPL_X1
cq_tgpl_lib q_tgpl_lib 0 {cl_tgpl_lib}

vdd_cp3l_lib vdd_cp3l_lib 0 {vdd}
vck_cp3l_lib ck_cp3l_lib 0 pwl(0 0 {t2-lrmp/2} 0 {t2+lrmp/2} {vdd})
vd_cp3l_lib d_cp3l_lib 0 pwl(0 {vdd*d0_cp3l_lib} {dat_cp3l_lib-lrmp/2} {vdd*d0_cp3l_lib} {dat_cp3l_lib+lrmp/2} {vdd*(1-d0_cp3l_lib)})
xcp3l_lib d_cp3l_lib ck_cp3l_lib q_cp3l_lib vdd_cp3l_lib vss CP3L_X1
cq_cp3l_lib q_cp3l_lib 0 {cl_cp3l_lib}

.control
* search state, one entry per cell (tgpl, dlhq, dfrbp, cp3l, tgpl_lib,
* cp3l_lib)
let x = vector(6) * 0
let lo = vector(6) * 0
let hi = vector(6) * 0
let hold = vector(6) * 0
let bad = vector(6) * 0
let tck = vector(6) * 0
let tdd = vector(6) * 0
let cstop = vector(6) * 0
let lead = vector(6) * 0
let tail = vector(6) * 0
let ci = 0
let j = 0
let sgn = 0
let stored = 0
let rail = 0
let level = 0
let from = 0
let until = 0
let after = 0
let crossed = 0
let qback = 0
let pass = 0
let stop = 0
let pulse = 0
let t2 = 1.2e-9
let settled = 1e-9
let light = 0.5e-15
let low = -0.3e-9
let high = 1.2e-9
let steps = 12

* verdict window opens one CK ramp ahead of the edge
let lead[0] = 50e-12
let lead[1] = 50e-12
let lead[2] = 50e-12
let lead[3] = 50e-12
let lead[4] = 100e-12
let lead[5] = 100e-12

.include $ROOT/benches/design_load.inc

* Q gets 0.6 ns and 25 ps per fF of load to settle, and the liberty points
* get the characteriser's 1 ns and 20 ps per fF from the end of their 0.2 ns
* ramps. Both scale with the corner's slowness.
let tmp = (0.6e-9 + 25e3 * light) * slowness
let tail[0] = tmp
let tail[1] = tmp
let tail[2] = tmp
let tail[3] = tmp
let tmp = 0.1e-9 + (1e-9 + 20e3 * light) * slowness
let tail[4] = tmp
let tail[5] = tmp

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
echo FAULT hold: no pulse on CP of TGPL_X1
quit
end
alterparam w_dlhq = $&pulse
let tmp = pulse * 1e12
echo pulse_ps_tgpl = $&tmp

* lightest load
foreach c tgpl dlhq dfrbp cp3l tgpl_lib cp3l_lib
alterparam cl_$c = $&light
end

* d0 is the captured value, so 0 is the rising hold; same is 1 where Q
* already holds it at the edge
foreach d0 0 1
if $d0 = 0
set dir = rise
set across = fall
set far = min
set worst = max
let sgn = 1
let rail = 0
let level = 0.1 * vsup
else
set dir = fall
set across = rise
set far = max
set worst = min
let sgn = -1
let rail = vsup
let level = 0.9 * vsup
end
foreach same 0 1
if $same = 1
set kept = same
let tmp = $d0
else
set kept = other
let tmp = 1 - $d0
end
let stored = tmp * vsup
foreach c tgpl dlhq dfrbp cp3l tgpl_lib cp3l_lib
alterparam d0_$c = $d0
alterparam q0_$c = $&tmp
end
let lo = vector(6) * 0 + low
let hi = vector(6) * 0 + high
let bad = vector(6) * 0
let hold = vector(6) * 0

* bisection in lockstep, late end first, then the early end
let j = 0
while j < steps + 2
let ci = 0
let stop = 0
foreach c tgpl dlhq dfrbp cp3l tgpl_lib cp3l_lib
let x[ci] = (lo[ci] + hi[ci]) / 2
if j = 0
let x[ci] = hi[ci]
end
if j = 1
let x[ci] = lo[ci]
end
let tmp = t2 + x[ci]
alterparam dat_$c = $&tmp
let cstop[ci] = t2 + tail[ci]
if x[ci] > 0
let cstop[ci] = t2 + x[ci] + tail[ci]
end
if cstop[ci] > stop
let stop = cstop[ci]
end
let ci = ci + 1
end
reset
tran 2p $&stop 0 5p

let ci = 0
foreach c tgpl dlhq dfrbp cp3l tgpl_lib cp3l_lib
meas tran m_tck_$c when v(ck_$c)=$&half rise=1
meas tran m_tdd_$c when v(d_$c)=$&half $dir=1
let tck[ci] = m_tck_$c
let tdd[ci] = m_tdd_$c
let from = tck[ci] - lead[ci]
let until = cstop[ci]
meas tran m_qfrom_$c find v(q_$c) at=$&from
meas tran m_qfar_$c $far v(q_$c) from=$&from to=$&until
let crossed = 0
let qback = m_qfar_$c
if abs(m_qfrom_$c - stored) > 0.1 * vsup
echo FAULT hold: Q of $c left its stored value before the edge
let bad[ci] = 1
else
if sgn * (m_qfrom_$c - level) <= 0
let crossed = 1
meas tran m_qkept_$c $worst v(q_$c) from=$&from to=$&until
let qback = m_qkept_$c
else
if sgn * (m_qfar_$c - level) <= 0
meas tran m_settle_$c when v(q_$c)=$&level $across=1 td=$&from
let crossed = 1
let after = m_settle_$c + 5e-12
if after < until
meas tran m_qback_$c $worst v(q_$c) from=$&after to=$&until
let qback = m_qback_$c
end
end
end
end
let pass = 0
if crossed = 1 & abs(qback - rail) <= 0.1 * vsup
let pass = 1
end
if j = 0 & pass = 0
echo FAULT hold: the late end of the $dir bracket misses on $c
let bad[ci] = 1
end
if j = 1 & pass = 1
echo FAULT hold: the early end of the $dir bracket holds on $c
let bad[ci] = 1
end
if pass = 1
let hi[ci] = x[ci]
let hold[ci] = tdd[ci] - tck[ci]
else
let lo[ci] = x[ci]
end
let ci = ci + 1
end
destroy all
let j = j + 1
end

* figures of this edge and stored value, the liberty points last
let ci = 0
foreach c tgpl dlhq dfrbp cp3l tgpl cp3l
let tmp = hold[ci] * 1e12
if ci > 3
if bad[ci] = 1
echo FAULT hold: no $dir hold at the liberty point of $c, Q stored $kept
else
echo hold_liberty_point_ps_{$dir}_{$kept}_$c = $&tmp
end
else
if bad[ci] = 1
echo FAULT hold: no $dir hold of $c, Q stored $kept
else
echo hold_ps_{$dir}_{$kept}_$c = $&tmp
end
end
let ci = ci + 1
end
end
end
echo DONE hold
.endc
.end
