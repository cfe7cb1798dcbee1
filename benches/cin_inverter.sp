* minimum inverter input capacitance, charge over a full swing at a fan-out of 4
.param ramp=60p

* driver, inverter under test and load each on their own supply
vdrv vdrv 0 {vdd}
vdut vdut 0 {vdd}
vload vload 0 {vdd}
vss vss 0 0
vin in 0 pwl(0 {vdd} 1n {vdd} {1n+ramp} 0 5n 0 {5n+ramp} {vdd})

* INV_X2 drives the input, for a real gate's edge and because signoff needs a library cell in every bench
xdrv in d vdrv vss INV_X2
vsense d a 0

XMN y a vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP y a vdut vdut sg13_lv_pmos w=0.30u l=0.13u

* four minimum inverters
XLN1 z1 y vss vss sg13_lv_nmos w=0.15u l=0.13u
XLP1 z1 y vload vload sg13_lv_pmos w=0.30u l=0.13u
XLN2 z2 y vss vss sg13_lv_nmos w=0.15u l=0.13u
XLP2 z2 y vload vload sg13_lv_pmos w=0.30u l=0.13u
XLN3 z3 y vss vss sg13_lv_nmos w=0.15u l=0.13u
XLP3 z3 y vload vload sg13_lv_pmos w=0.30u l=0.13u
XLN4 z4 y vss vss sg13_lv_nmos w=0.15u l=0.13u
XLP4 z4 y vload vload sg13_lv_pmos w=0.30u l=0.13u

.tran 0.5p 9n

* charge into the input over the rising and the falling swing
.meas tran qrise integ i(vsense) from=0.5n to=4.5n
.meas tran qfall integ i(vsense) from=4.5n to=8.5n
.meas tran cin_ff param='(qrise-qfall)/(2*vdd)*1e15'
.end
