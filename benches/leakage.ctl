* control lines: the leakage of each cell of latches.inc, one bias point a
* static state with all four cells in each run. The deck holds CK at ck0
* and D at d0 for the first 1 ns, sets the stored value q0 through .ic and
* has run design_load.inc. The leakage power (W) is left in leak.
let leak = vector(4) * 0
let states = vector(4) * 0
let sum = vector(4) * 0
let qlevel = 0
let ckhigh = 0
let dhigh = 0
let qhigh = 0
let ci = 0

foreach qs 0 1
foreach cs 0 1
foreach ds 0 1
alterparam q0 = $qs
alterparam ck0 = $cs
alterparam d0 = $ds
let ckhigh = $cs
let dhigh = $ds
let qhigh = $qs
reset
tran 10p 1n 0 50p

* GATE of sg13g2_dlhq_1 high with D unlike Q is no static state
let ci = 0
foreach c tgpl dlhq dfrbp cp3l
if ci <> 1 | ckhigh = 0 | dhigh = qhigh
meas tran m_leak_$c avg i(vdd_$c) from=0.5n to=1n
meas tran m_q_$c find v(q_$c) at=1n
let sum[ci] = sum[ci] - m_leak_$c
let states[ci] = states[ci] + 1
let qlevel = qhigh * vsup
if abs(m_q_$c - qlevel) > 0.1 * vsup
echo FAULT leakage: Q of $c lost its value with CK $cs, D $ds and Q $qs
end
end
let ci = ci + 1
end
destroy all
end
end
end
alterparam q0 = 0
alterparam ck0 = 0
alterparam d0 = 0

let ci = 0
foreach c tgpl dlhq dfrbp cp3l
let leak[ci] = vsup * sum[ci] / states[ci]
let tmp = leak[ci] * 1e12
echo leakage_pw_$c = $&tmp
let ci = ci + 1
end
