* pgen_pulse: width, swing and skew of CPR and CPFN of PGEN_X2 at the far end of their nets

.subckt pgen_driver a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1.20u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.60u l=0.13u
.ends

* Each net is 100 um of Metal2 at 0.20 um, 500 squares of 88 mohm with a
* temperature coefficient of 3500 ppm/K (SNAKEM2 and TC1RSMET2, section
* 2.13 of libs.doc/doc/SG13G2_os_process_spec.pdf in the kit). The load is
* routing is spread along it in four pi sections. The eight CSP3L inputs,
* about 12 fF together, sit at the far end, which is probed.
.param rseg={500*0.088/4} clatches=12f
.subckt route near far cl=20f
r1 near n1 {rseg} tc1=3.5e-3
r2 n1 n2 {rseg} tc1=3.5e-3
r3 n2 n3 {rseg} tc1=3.5e-3
r4 n3 far {rseg} tc1=3.5e-3
c0 near 0 {cl/8}
c1 n1 0 {cl/4}
c2 n2 0 {cl/4}
c3 n3 0 {cl/4}
c4 far 0 {cl/8}
c5 far 0 {clatches}
.ends

vss vss 0 0
vdd_pgen vdd_pgen 0 {vdd}
vdr_pgen vdr_pgen 0 {vdd}

* clock, inverted by the drivers
.param ckat=1n ckper=2n rmp=50p
vck cki 0 pulse({vdd} 0 {ckat-rmp/2} {rmp} {rmp} {ckper/2-rmp} {ckper})

* 20 fF of routing on each net
xdr_c20 cki ck_c20 vdr_pgen vss pgen_driver
xpgen_c20 ck_c20 cpr_c20 cpfn_c20 vdd_pgen vss PGEN_X2
xcpr_c20 cpr_c20 cpr_far_c20 route cl=20f
xcpfn_c20 cpfn_c20 cpfn_far_c20 route cl=20f

* 10 fF of routing on CPR and 26 fF on CPFN
xdr_c10_26 cki ck_c10_26 vdr_pgen vss pgen_driver
xpgen_c10_26 ck_c10_26 cpr_c10_26 cpfn_c10_26 vdd_pgen vss PGEN_X2
xcpr_c10_26 cpr_c10_26 cpr_far_c10_26 route cl=10f
xcpfn_c10_26 cpfn_c10_26 cpfn_far_c10_26 route cl=26f

.control
let vsup = 0
let half = 0
let near = 0
let tlast = 0
let period = 2e-9
let ta = 0
let tb = 0
let tmp = 0

tran 2p 7.2n 0 2p
let tlast = time[length(time) - 1]
if tlast < 7.2e-9 - 1e-12
echo FAULT pgen_pulse: the transient stopped at $&tlast s
end
meas tran m_vsup find v(vdd_pgen) at=0.5n
let vsup = m_vsup
let half = vsup / 2
let near = 0.1 * vsup
echo vdd_v = $&vsup

* Each case is measured in the cycle of the third rising CK, from that edge
* at the cell to the next. Crossing times are printed from the edge, and a
* crossing is printed only where the net passes half the supply in the
* cycle and is back past it at the next edge, so a runt prints none.
foreach case c20 c10_26
meas tran m_edge when v(ck_$case)=$&half rise=3
let ta = m_edge
let tb = ta + period

* CPR from ground
meas tran m_start find v(cpr_far_$case) at=$&ta
meas tran m_end find v(cpr_far_$case) at=$&tb
meas tran m_peak max v(cpr_far_$case) from=$&ta to=$&tb
echo cpr_peak_v_$case = $&m_peak
if m_start > near
echo FAULT pgen_pulse: CPR of case $case stands at $&m_start V at the edge
else
if m_peak < half
echo CPR of case $case stays under half the supply
else
meas tran m_rise when v(cpr_far_$case)=$&half rise=1 td=$&ta
let tmp = (m_rise - ta) * 1e12
echo cpr_rise_ps_$case = $&tmp
if m_end < half
meas tran m_fall when v(cpr_far_$case)=$&half fall=1 td=$&m_rise
let tmp = (m_fall - ta) * 1e12
echo cpr_fall_ps_$case = $&tmp
else
echo CPR of case $case is still high at the next edge
end
end
end

* CPFN from the supply
meas tran m_start find v(cpfn_far_$case) at=$&ta
meas tran m_end find v(cpfn_far_$case) at=$&tb
meas tran m_low min v(cpfn_far_$case) from=$&ta to=$&tb
echo cpfn_low_v_$case = $&m_low
if m_start < vsup - near
echo FAULT pgen_pulse: CPFN of case $case stands at $&m_start V at the edge
else
if m_low > half
echo CPFN of case $case stays over half the supply
else
meas tran m_fall when v(cpfn_far_$case)=$&half fall=1 td=$&ta
let tmp = (m_fall - ta) * 1e12
echo cpfn_fall_ps_$case = $&tmp
if m_end > half
meas tran m_rise when v(cpfn_far_$case)=$&half rise=1 td=$&m_fall
let tmp = (m_rise - ta) * 1e12
echo cpfn_rise_ps_$case = $&tmp
else
echo CPFN of case $case is still low at the next edge
end
end
end
end
echo DONE pgen_pulse
.endc
.end
