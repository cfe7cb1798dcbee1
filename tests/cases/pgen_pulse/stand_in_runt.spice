* stand-in PGEN_X2 for pgen_pulse whose CPR reaches the load through
* 10 kohm. A pulse of 1.2 V held for 200 ps then lifts CPR to about 46 %
* of the supply under the 32 fF of case c20 (20 fF of routing and 12 fF of
* latch inputs) and 60 % under the 22 fF of case c10_26. CPFN is that of
* stand_in.
.subckt PGEN_X2 CK CPR CPFN VDD VSS
cck CK VSS 2f
vcpr drive VSS pulse(0 1.2 1.1n 19p 19p 200p 2n)
rcpr drive CPR 10k
vcpfn CPFN VDD pulse(0 -1.116 1.088n 18.6p 18.6p 112.8p 2n)
.ends
