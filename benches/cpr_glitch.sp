* cpr_glitch: CPR and CPFN of CP3L_X1 toward the other rail where no pulse is due

.subckt glitch_driver a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.60u l=0.13u
.ends

vss vss 0 0
.option method=gear chgtol=1e-16

* minimum-inverter probe of the design load, swung early and then parked
.param cinat=0.3n cingap=2n cinramp=60p
.include $ROOT/benches/cin_probe.inc

* cell, drivers and load
.param rmp=50p ckat=1n ckper=2n cl_cp3l=10f
.ic v(xcp3l.qnd)={vdd}
vdd_cp3l vdd_cp3l 0 {vdd}
vdr_cp3l vdr_cp3l 0 {vdd}
xck cki ck vdr_cp3l vss glitch_driver
xd di d vdr_cp3l vss glitch_driver
xcp3l d ck q vdd_cp3l vss CP3L_X1
cq q 0 {cl_cp3l}

* The drivers invert. CK rises at the cell at ckat + k ckper, and D is
* 0 0 1 1 1 0 0 0 1 0 1 0 1 1 0 0 at those 16 edges, changing 0.5 ns
* ahead of each, so every kind of cycle (Q held at 0, rising, held at 1,
* falling) comes at least three times.
vck cki 0 pulse({vdd} 0 {ckat-rmp/2} {rmp} {rmp} {ckper/2-rmp} {ckper})
vd di 0 pwl(0 {vdd} 4.475n {vdd} 4.525n 0 10.475n 0 10.525n {vdd}
+ 16.475n {vdd} 16.525n 0 18.475n 0 18.525n {vdd} 20.475n {vdd} 20.525n 0
+ 22.475n 0 22.525n {vdd} 24.475n {vdd} 24.525n 0 28.475n 0 28.525n {vdd})

.control
let vsup = 0
let half = 0
let near = 0
let band = 0
let rest = 0
let watch = 0
let tlast = 0
let cin = 0
let cl = 0
let tmp = 0
let period = 2e-9
let ta = 0
let tf = 0
let tb = 0
let probe = 0
let dnow = 0
let qdnow = 0
let stored = 0
let kind = 0
let kinds = vector(4) * 0

* design load: 16 times the charge over a swing of one minimum inverter
tran 0.5p 4.3n 0 1p
let tlast = time[length(time) - 1]
if tlast < 4.3e-9 - 1e-12
echo FAULT cpr_glitch: the transient of the load probe stopped at $&tlast s
end
meas tran m_qrise integ i(vcin) from=0.2n to=2.2n
meas tran m_qfall integ i(vcin) from=2.2n to=4.2n
meas tran m_vsup find v(vdd_cp3l) at=0.05n
let vsup = m_vsup
let half = vsup / 2
let near = 0.1 * vsup
let band = 0.25 * vsup
let rest = 0.01 * vsup
let cin = (m_qrise - m_qfall) / (2 * vsup)
let cl = 16 * cin
destroy all
alterparam cinat = 1
alterparam cl_cp3l = $&cl
let tmp = cin * 1e15
echo cin_ff = $&tmp
let tmp = cl * 1e15
echo load_ff = $&tmp

reset
tran 2p 33.2n 0 10p
let tlast = time[length(time) - 1]
if tlast < 33.2e-9 - 1e-12
echo FAULT cpr_glitch: the transient stopped at $&tlast s
end

meas tran m_up when v(ck)=$&half rise=1
meas tran m_down when v(ck)=$&half fall=1

* CPR and CPFN float inside the other path's window and are coupled past
* their own rails (CPR about 15 % below ground), which switches nothing, so
* only the way toward the other rail counts.
let cpr_away = v(xcp3l.cpr)
let cpfn_away = v(vdd_cp3l) - v(xcp3l.cpfn)

* Cycle k runs from its rising CK to the next. A pulse is due on CPR when
* QD was 0 before the edge and on CPFN when it was 1. The other net is
* watched over the whole cycle, and the due net from the falling CK. At the
* slow corner the due pulse runs up to 0.3 ns past the falling CK, so the
* due net is watched from the end of its pulse where that comes later, the
* point where the net is back within 1 % of the supply from its rail.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
let ta = m_up + $k * period
let tf = m_down + $k * period
let tb = ta + period

* levels: QD ahead of the edge, D at it, Q at the end of the cycle
let probe = ta - 0.1e-9
meas tran m_qd find v(xcp3l.qd) at=$&probe
meas tran m_d find v(d) at=$&ta
let probe = tb - 0.1e-9
meas tran m_q find v(q) at=$&probe
if m_qd > band & m_qd < vsup - band
echo FAULT cpr_glitch: QD stands at $&m_qd V before edge $k
end
if m_d > near & m_d < vsup - near
echo FAULT cpr_glitch: D stands at $&m_d V at edge $k
end
let qdnow = m_qd gt half
let dnow = m_d gt half
if qdnow <> stored
echo FAULT cpr_glitch: QD before edge $k does not hold the value stored at the edge before
end
if (dnow = 1 & m_q < vsup - near) | (dnow = 0 & m_q > near)
echo FAULT cpr_glitch: Q does not follow D at edge $k but ends at $&m_q V
end
let kind = 2 * stored + (dnow ne stored)
let kinds[$&kind] = kinds[$&kind] + 1
let stored = dnow

if qdnow = 0
let due = cpr_away
let free = cpfn_away
echo cycle $k: D $&dnow QD 0 due on CPR
else
let due = cpfn_away
let free = cpr_away
echo cycle $k: D $&dnow QD 1 due on CPFN
end

* due pulse: from rest, past half the supply and back
let watch = tf
meas tran m_start find due at=$&ta
meas tran m_due max due from=$&ta to=$&tf
if m_start > near
echo FAULT cpr_glitch: the net due at edge $k is not at rest at the edge
else
if m_due < half
echo FAULT cpr_glitch: the pulse due at edge $k swings only $&m_due V
else
meas tran m_lead when due=$&half rise=1 td=$&ta
meas tran m_low min due from=$&m_lead to=$&tb
if m_low > rest
echo FAULT cpr_glitch: the pulse due at edge $k does not end before the next edge
else
meas tran m_end when due=$&rest fall=1 td=$&m_lead
if m_end > watch
let watch = m_end
end
end
end
end

* excursions where no pulse is due
meas tran m_free max free from=$&ta to=$&tb
meas tran m_late max due from=$&watch to=$&tb
if qdnow = 0
let tmp = 100 * m_late / vsup
echo cpr_pct_c$k = $&tmp
let tmp = 100 * m_free / vsup
echo cpfn_pct_c$k = $&tmp
else
let tmp = 100 * m_free / vsup
echo cpr_pct_c$k = $&tmp
let tmp = 100 * m_late / vsup
echo cpfn_pct_c$k = $&tmp
end
end

* every kind of cycle at least twice: held at 0, rising, held at 1, falling
if kinds[0] < 2 | kinds[1] < 2 | kinds[2] < 2 | kinds[3] < 2
echo FAULT cpr_glitch: a kind of cycle came less than twice
end
echo DONE cpr_glitch
.endc
.end
