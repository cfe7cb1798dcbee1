* minimum inverter input capacitance, charge over a full swing at a fan-out of 4
.param cinat=1n cingap=4n cinramp=60p
vss vss 0 0
.include $ROOT/benches/cin_probe.inc

.tran 0.5p 9n

* charge into the input over the rising and the falling swing
.meas tran qrise integ i(vcin) from=0.5n to=4.5n
.meas tran qfall integ i(vcin) from=4.5n to=8.5n
.meas tran cin_ff param='(qrise-qfall)/(2*vdd)*1e15'
.end
