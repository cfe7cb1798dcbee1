* least CK high and low times of TGPL_X1 and CP3L_X1 with 60 fF on Q, the Liberty's max_capacitance

* Each trial writes a 1 and then a 0 through one high pulse of CK (or,
* for the low time, through one low gap that ends in the capturing edge),
* CK a straight ramp at the middle slew of the Liberty's pulse table
* (0.12 ns from 20 to 80 %) and D a fast step well clear of the edges. A
* pulse narrower than its ramps peaks where the two ramps meet, its 50 %
* points the width apart, with the apex cut 0.1 ps wide so that the
* points of the source keep their order.
.param cl=60f rmp=0.2n dstep=20p apex=0.05p k=1 low=0
.param w_tgpl=0.5n w_cp3l=0.5n
.param ta=1.3n settle={(1n + 20e3 * cl) * k}
.param v0={vdd * low} v1={vdd * (1 - low)}

* edge times of each cell: 50 % points of the first pulse at ta and tb,
* D falls at tf, the second pulse at tc and td, the run ends at te
.param tb_tgpl={ta + w_tgpl} tf_tgpl={tb_tgpl + rmp/2 + settle} tc_tgpl={tf_tgpl + 1n}
.param td_tgpl={tc_tgpl + w_tgpl} te_tgpl={td_tgpl + rmp/2 + settle}
.param up_tgpl={min(rmp/2, w_tgpl/2 - apex)} down_tgpl={max(w_tgpl - rmp/2, w_tgpl/2 + apex)}
.param top_tgpl={v0 + (v1 - v0) * (up_tgpl + rmp/2) / rmp} end_tgpl={v0 + (v1 - v0) * (w_tgpl + rmp/2 - down_tgpl) / rmp}
.param tb_cp3l={ta + w_cp3l} tf_cp3l={tb_cp3l + rmp/2 + settle} tc_cp3l={tf_cp3l + 1n}
.param td_cp3l={tc_cp3l + w_cp3l} te_cp3l={td_cp3l + rmp/2 + settle}
.param up_cp3l={min(rmp/2, w_cp3l/2 - apex)} down_cp3l={max(w_cp3l - rmp/2, w_cp3l/2 + apex)}
.param top_cp3l={v0 + (v1 - v0) * (up_cp3l + rmp/2) / rmp} end_cp3l={v0 + (v1 - v0) * (w_cp3l + rmp/2 - down_cp3l) / rmp}

vss vss 0 0

vdd_tgpl vdd_tgpl 0 {vdd}
vck_tgpl ck_tgpl 0 pwl(0 {v0} {ta - rmp/2} {v0} {ta + up_tgpl} {top_tgpl} {ta + down_tgpl} {end_tgpl} {tb_tgpl + rmp/2} {v0}
+ {tc_tgpl - rmp/2} {v0} {tc_tgpl + up_tgpl} {top_tgpl} {tc_tgpl + down_tgpl} {end_tgpl} {td_tgpl + rmp/2} {v0})
vd_tgpl d_tgpl 0 pwl(0 0 0.2n 0 {0.2n + dstep} {vdd} {tf_tgpl} {vdd} {tf_tgpl + dstep} 0)
xtgpl d_tgpl ck_tgpl q_tgpl vdd_tgpl vss TGPL_X1
cq_tgpl q_tgpl 0 {cl}

vdd_cp3l vdd_cp3l 0 {vdd}
vck_cp3l ck_cp3l 0 pwl(0 {v0} {ta - rmp/2} {v0} {ta + up_cp3l} {top_cp3l} {ta + down_cp3l} {end_cp3l} {tb_cp3l + rmp/2} {v0}
+ {tc_cp3l - rmp/2} {v0} {tc_cp3l + up_cp3l} {top_cp3l} {tc_cp3l + down_cp3l} {end_cp3l} {td_cp3l + rmp/2} {v0})
vd_cp3l d_cp3l 0 pwl(0 0 0.2n 0 {0.2n + dstep} {vdd} {tf_cp3l} {vdd} {tf_cp3l + dstep} 0)
xcp3l d_cp3l ck_cp3l q_cp3l vdd_cp3l vss CP3L_X1
cq_cp3l q_cp3l 0 {cl}

* Q starts at 0 (X of TGPL_X1 and QND of CP3L_X1 hold its inverse)
.ic v(xtgpl.x)={vdd} v(xcp3l.qnd)={vdd}

.option method=gear chgtol=1e-16

.control
let x = vector(2) * 0
let lo = vector(2) * 0
let hi = vector(2) * 0
let found = vector(2) * 0
let bad = vector(2) * 0
let stop = 0
let ci = 0
let j = 0
let pass = 0
let tmp = 0
let vsup = 0
let slowness = 1
let qa = 0
let qb = 0
let qc = 0
let settle = 0
let tf = vector(2) * 0
let te = vector(2) * 0
let steps = 11

* the supply tells the slow corner, the only one under 1.14 V; its
* captures get 1.6 times as long, as in the characteriser
tran 1p 10p
meas tran m_vsup find v(vdd_tgpl) at=5p
let vsup = m_vsup
destroy all
if vsup < 1.14
let slowness = 1.6
end
alterparam k = $&slowness

* times of the run as the deck's parameters give them: D falls at tf and
* the run ends at te
let settle = (1e-9 + 20e3 * 60e-15) * slowness

foreach low 0 1
if $low = 0
set kind = high
else
set kind = low
end
alterparam low = $low
let lo = vector(2) * 0 + 0.02e-9
let hi = vector(2) * 0 + 1.2e-9 * slowness
let bad = vector(2) * 0
let found = vector(2) * 0

* bisection in lockstep, the wide end first, then the narrow end
let j = 0
while j < steps + 2
let ci = 0
let stop = 0
foreach c tgpl cp3l
let x[ci] = (lo[ci] + hi[ci]) / 2
if j = 0
let x[ci] = hi[ci]
end
if j = 1
let x[ci] = lo[ci]
end
let tmp = x[ci]
alterparam w_$c = $&tmp
let tf[ci] = 1.3e-9 + x[ci] + 0.1e-9 + settle
let te[ci] = tf[ci] + 1e-9 + x[ci] + 0.1e-9 + settle
if te[ci] + 20e-12 > stop
let stop = te[ci] + 20e-12
end
let ci = ci + 1
end
reset
tran 2p $&stop 0 10p

* Q at 0 before the first pulse, at 1 before D falls and at 0 at the end
let ci = 0
foreach c tgpl cp3l
let tmp = tf[ci] - 50e-12
meas tran m_qb_$c find v(q_$c) at=$&tmp
let tmp = te[ci]
meas tran m_qc_$c find v(q_$c) at=$&tmp
meas tran m_qa_$c find v(q_$c) at=0.15n
let qa = m_qa_$c
let qb = m_qb_$c
let qc = m_qc_$c
let pass = 0
if abs(qa) <= 0.1 * vsup & abs(qb - vsup) <= 0.1 * vsup & abs(qc) <= 0.1 * vsup
let pass = 1
end
if j = 0 & pass = 0
echo FAULT pulse_width: CK $kind for the wide end misses on $c
let bad[ci] = 1
end
if j = 1 & pass = 1
echo FAULT pulse_width: CK $kind for the narrow end still writes on $c
let bad[ci] = 1
end
if pass = 1
let hi[ci] = x[ci]
let found[ci] = x[ci]
else
let lo[ci] = x[ci]
end
let ci = ci + 1
end
destroy all
let j = j + 1
end

let ci = 0
foreach c tgpl cp3l
if bad[ci] = 1
echo FAULT pulse_width: no least CK $kind time of $c
else
let tmp = found[ci] * 1e12
echo pulse_{$kind}_ps_$c = $&tmp
end
let ci = ci + 1
end
end
echo DONE pulse_width
.endc
.end
