* retention of TGPL_X1, sg13g2_dlhq_1, sg13g2_dfrbp_1 and CP3L_X1 with the clock stopped
.include $ROOT/benches/latches.inc

* Every cell holds the value qv with CK (GATE, CLK) low and D at the other
* value. At tkick a switch ties each Q to vkick, which pulls it 30 % of the
* supply toward the other rail, and opens at trel.
.param qv=0 tkick=2.002u trel={tkick+100p}
.param cl_tgpl=10f cl_dlhq=10f cl_dfrbp=10f cl_cp3l=10f
.ic v(xtgpl.x)={vdd*(1-qv)} v(xdlhq.qint)={vdd*qv} v(xdfrbp.net5)={vdd*qv} v(xcp3l.qnd)={vdd*(1-qv)}

vck_tgpl cki_tgpl 0 {vdd}
vck_dlhq cki_dlhq 0 {vdd}
vck_dfrbp cki_dfrbp 0 {vdd}
vck_cp3l cki_cp3l 0 {vdd}
vd_tgpl di_tgpl 0 {vdd*qv}
vd_dlhq di_dlhq 0 {vdd*qv}
vd_dfrbp di_dfrbp 0 {vdd*qv}
vd_cp3l di_cp3l 0 {vdd*qv}

* the kick source leaves the rail only after the switches have closed, so
* closing them moves no charge
.model kick_switch sw vt=0.5 vh=0 ron=0.1 roff=1e12
vkickon kickon 0 pwl(0 0 {tkick-0.5p} 0 {tkick+0.5p} 1 {trel-0.5p} 1 {trel+0.5p} 0)
vkick kick 0 pwl(0 {vdd*qv} {tkick+10p} {vdd*qv} {tkick+30p} {vdd*(0.3+0.4*qv)})
skick_tgpl q_tgpl kick kickon 0 kick_switch
skick_dlhq q_dlhq kick kickon 0 kick_switch
skick_dfrbp q_dfrbp kick kickon 0 kick_switch
skick_cp3l q_cp3l kick kickon 0 kick_switch

* ticks every 5 ps for 2 ns after the release hold the time step down over
* the recovery, which the hold's 10 ns step would otherwise cross in a few
* long steps
vtick tick 0 pulse(0 1 {trel} 5p 5p 5p 20p 100)

.control
let near = 0
let stop = 0
let after = 0
let tkick = 2.002e-6
let trel = tkick + 100e-12

.include $ROOT/benches/design_load.inc

let near = 0.1 * vsup
let stop = trel + 6e-9
let after = stop - 10e-12
foreach qv 0 1
alterparam qv = $qv
reset
tran 10n $&stop
foreach c tgpl dlhq dfrbp cp3l
if $qv = 0
set tag = q0_$c
let dist = abs(v(q_$c))
else
set tag = q1_$c
let dist = abs(v(vdd_$c) - v(q_$c))
end

* hold
meas tran m_droop max dist from=10n to=2u
let tmp = m_droop * 1e3
echo retention_droop_mv_$tag = $&tmp

* kick, allowed 1 mV short of 30 % for the drop across the closed switch
meas tran m_depth max dist from=$&tkick to=$&trel
let tmp = m_depth * 1e3
echo retention_kick_mv_$tag = $&tmp
if m_depth < 0.3 * vsup - 1e-3
echo FAULT retention: the kick took Q of $c only $&tmp mV from its rail
end

* recovery; a Q still away from its rail when the run ends is given the
* whole watch as its recovery, a bound that fails the 1 ns row with a
* number, because a cell that has lost its value is a result, not a
* broken bench
meas tran m_start find dist at=$&trel
meas tran m_back min dist from=$&trel to=$&stop
if m_start <= near
echo FAULT retention: Q of $c was already within 10 % of its rail at the release
else
if m_back <= near
meas tran m_recovery trig at=$&trel targ dist val=$&near fall=1 td=$&trel
let tmp = m_recovery * 1e9
echo retention_recovery_ns_$tag = $&tmp
meas tran m_end find dist at=$&after
if m_end > near
echo FAULT retention: Q of $c came back and ends $&m_end V away from its rail
end
else
let tmp = (stop - trel) * 1e9
echo NOTE retention: Q of $c was not back within 10 % of its rail when the run ended
echo retention_recovery_ns_$tag = $&tmp
end
end
end
destroy all
end
echo DONE retention
.endc
.end
