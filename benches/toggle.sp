* highest toggle rate of TGPL_X1, sg13g2_dlhq_1, sg13g2_dfrbp_1 and CP3L_X1
.include $ROOT/benches/latches.inc

* Q starts at 0 and the first rising CK, at t0, captures a 1. D changes a
* quarter period before every rising CK, and CK (CLK) is high for half the
* period. GATE of sg13g2_dlhq_1 is high for as long as the internal pulse
* of TGPL_X1 lasts.
.param rmp=50p t0=1n
.param cl_tgpl=10f cl_dlhq=10f cl_dfrbp=10f cl_cp3l=10f
.param per_tgpl=2n per_dlhq=2n per_dfrbp=2n per_cp3l=2n
.param high_tgpl=1n high_dlhq=1n high_dfrbp=1n high_cp3l=1n
.param dat_tgpl=0.5n dat_dlhq=0.5n dat_dfrbp=0.5n dat_cp3l=0.5n
.ic v(xtgpl.x)={vdd} v(xdlhq.qint)=0 v(xdfrbp.net5)=0 v(xcp3l.qnd)={vdd}

vck_tgpl cki_tgpl 0 pulse({vdd} 0 {t0-rmp/2} {rmp} {rmp} {high_tgpl-rmp} {per_tgpl})
vck_dlhq cki_dlhq 0 pulse({vdd} 0 {t0-rmp/2} {rmp} {rmp} {high_dlhq-rmp} {per_dlhq})
vck_dfrbp cki_dfrbp 0 pulse({vdd} 0 {t0-rmp/2} {rmp} {rmp} {high_dfrbp-rmp} {per_dfrbp})
vck_cp3l cki_cp3l 0 pulse({vdd} 0 {t0-rmp/2} {rmp} {rmp} {high_cp3l-rmp} {per_cp3l})
vd_tgpl di_tgpl 0 pulse({vdd} 0 {dat_tgpl-rmp/2} {rmp} {rmp} {per_tgpl-rmp} {2*per_tgpl})
vd_dlhq di_dlhq 0 pulse({vdd} 0 {dat_dlhq-rmp/2} {rmp} {rmp} {per_dlhq-rmp} {2*per_dlhq})
vd_dfrbp di_dfrbp 0 pulse({vdd} 0 {dat_dfrbp-rmp/2} {rmp} {rmp} {per_dfrbp-rmp} {2*per_dfrbp})
vd_cp3l di_cp3l 0 pulse({vdd} 0 {dat_cp3l-rmp/2} {rmp} {rmp} {per_cp3l-rmp} {2*per_cp3l})

.control
let x = vector(4) * 0
let act = vector(4) * 0
let pass = vector(4) * 0
let worst = vector(4) * 0
let lo = vector(4) * 0
let hi = vector(4) * 0
let bad = vector(4) * 0
let ci = 0
let j = 0
let k = 0
let at = 0
let want = 0
let dev = 0
let verdict = 0
let stop = 0
let pulse = 0
let rmp = 50e-12
let t0 = 1e-9
let cycles = 32

* The period is bisected on a log scale, so 7 steps over a ratio of 3.6
* leave each cell's period within 1 %. CP3L_X1 toggles near 1.5 ns at the
* slow corner, past the others' long end, so its bracket of the same ratio
* grows with the corner's slowness, to 0.58 to 2.05 ns there.
let shortest = vector(4) * 0 + 0.36e-9
let longest = vector(4) * 0 + 1.28e-9
let steps = 7

.include $ROOT/benches/design_load.inc
let shortest[3] = 0.36e-9 * slowness
let longest[3] = 1.28e-9 * slowness

* internal pulse of TGPL_X1, CK rising at 1.2 ns with D settled 1 ns ahead
alterparam t0 = 1.2n
alterparam per_tgpl = 4n
alterparam high_tgpl = 2n
alterparam dat_tgpl = 0.2n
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
echo FAULT toggle: no pulse on CP of TGPL_X1
quit
end
alterparam t0 = 1n
alterparam high_dlhq = $&pulse
let tmp = pulse * 1e12
echo pulse_ps_tgpl = $&tmp

* trials: the long end, the short end, then the bisection
let lo = shortest
let hi = longest
let j = 0
while j < steps + 2
let ci = 0
let stop = 0
foreach c tgpl dlhq dfrbp cp3l
if j = 0
let x[ci] = hi[ci]
end
if j = 1
let x[ci] = lo[ci]
end
if j > 1
let x[ci] = sqrt(lo[ci] * hi[ci])
end

* a GATE pulse and its ramps that do not fit the period are a miss, and
* the cell is parked on one edge
let act[ci] = 1
if ci = 1 & x[ci] < pulse + rmp
let act[ci] = 0
end
if act[ci] = 1
let tmp = x[ci]
alterparam per_$c = $&tmp
let tmp = t0 - x[ci] / 4
alterparam dat_$c = $&tmp
if ci <> 1
let tmp = x[ci] / 2
alterparam high_$c = $&tmp
end
let tmp = t0 + cycles * x[ci] + 20e-12
if tmp > stop
let stop = tmp
end
else
alterparam per_$c = 1
alterparam dat_$c = 1
end
let ci = ci + 1
end
reset
tran 2p $&stop 0 10p

* Q against the wanted value at each later edge
let ci = 0
foreach c tgpl dlhq dfrbp cp3l
let pass[ci] = 0
let worst[ci] = vsup
if act[ci] = 1
let worst[ci] = 0
let want = vsup
let k = 1
while k <= cycles
let at = t0 + k * x[ci]
meas tran m_q find v(q_$c) at=$&at
let dev = abs(m_q - want)
if dev > worst[ci]
let worst[ci] = dev
end
let want = vsup - want
let k = k + 1
end
if worst[ci] <= 0.1 * vsup
let pass[ci] = 1
end
end
let tmp = x[ci] * 1e12
let dev = worst[ci] * 1e3
let verdict = pass[ci]
echo TRIAL $c $&j $&tmp $&dev $&verdict
if j = 0 & pass[ci] = 0
echo FAULT toggle: $c misses at the long end of the bracket
let bad[ci] = 1
end
if j = 1 & pass[ci] = 1
echo FAULT toggle: $c passes at the short end of the bracket
let bad[ci] = 1
end
if j > 1
if pass[ci] = 1
let hi[ci] = x[ci]
else
let lo[ci] = x[ci]
end
end
let ci = ci + 1
end
destroy all
let j = j + 1
end

* figures, from the shortest period that passed
let ci = 0
foreach c tgpl dlhq dfrbp cp3l
if bad[ci] = 0
let tmp = 1e-9 / hi[ci]
echo toggle_ghz_$c = $&tmp
end
let ci = ci + 1
end
echo DONE toggle
.endc
.end
