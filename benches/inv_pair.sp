* INV_X2 beside sg13g2_inv_2 on one ramp and one load
.param slew=120p load=16f ramp={slew/0.6}

* each cell on its own supply and input source
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vss vss 0 0
va1 a1 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 5n {vdd} {5n+ramp} 0)
va2 a2 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 5n {vdd} {5n+ramp} 0)
xinv a1 y1 vdd1 vss INV_X2
xkit y2 a2 vdd2 vss sg13g2_inv_2
cl1 y1 0 {load}
cl2 y2 0 {load}

.tran 0.5p 9n

* delay at half supply, slew from 20 to 80 %
.meas tran fall1 trig v(a1) val={vdd/2} rise=1 targ v(y1) val={vdd/2} fall=1
.meas tran rise1 trig v(a1) val={vdd/2} fall=1 targ v(y1) val={vdd/2} rise=1
.meas tran tf1 trig v(y1) val={0.8*vdd} fall=1 targ v(y1) val={0.2*vdd} fall=1
.meas tran tr1 trig v(y1) val={0.2*vdd} rise=1 targ v(y1) val={0.8*vdd} rise=1
.meas tran fall2 trig v(a2) val={vdd/2} rise=1 targ v(y2) val={vdd/2} fall=1
.meas tran rise2 trig v(a2) val={vdd/2} fall=1 targ v(y2) val={vdd/2} rise=1
.meas tran tf2 trig v(y2) val={0.8*vdd} fall=1 targ v(y2) val={0.2*vdd} fall=1
.meas tran tr2 trig v(y2) val={0.2*vdd} rise=1 targ v(y2) val={0.8*vdd} rise=1

* input charge over the rising swing; leakage from every source in both states
.meas tran qa1 integ i(va1) from=0.5n to=4.5n
.meas tran qa2 integ i(va2) from=0.5n to=4.5n
.meas tran ihi1 avg par('i(vdd1)+i(va1)') from=4n to=5n
.meas tran ihi2 avg par('i(vdd2)+i(va2)') from=4n to=5n
.meas tran ilo1 avg i(vdd1) from=8n to=9n
.meas tran ilo2 avg i(vdd2) from=8n to=9n

.meas tran inv_x2_delay_rise_ps param='rise1*1e12'
.meas tran inv_x2_delay_fall_ps param='fall1*1e12'
.meas tran inv_x2_slew_rise_ps param='tr1*1e12'
.meas tran inv_x2_slew_fall_ps param='tf1*1e12'
.meas tran inv_x2_cin_ff param='-qa1/vdd*1e15'
.meas tran inv_x2_leakage_pw param='-(ihi1+ilo1)/2*vdd*1e12'
.meas tran kit_inv_2_delay_rise_ps param='rise2*1e12'
.meas tran kit_inv_2_delay_fall_ps param='fall2*1e12'
.meas tran kit_inv_2_slew_rise_ps param='tr2*1e12'
.meas tran kit_inv_2_slew_fall_ps param='tf2*1e12'
.meas tran kit_inv_2_cin_ff param='-qa2/vdd*1e15'
.meas tran kit_inv_2_leakage_pw param='-(ihi2+ilo2)/2*vdd*1e12'
.end
