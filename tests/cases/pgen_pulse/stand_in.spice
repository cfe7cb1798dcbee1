* stand-in PGEN_X2 for pgen_pulse with known edges, repeated every 2 ns.
* CPR rises from 0 to 1.14 V (95 % of 1.2 V) in 19 ps from 1.1 ns, holds
* for 132 ps and falls in 19 ps, so it crosses 0.6 V 10 ps into its rise
* and 9 ps into its fall, 150 ps apart. CPFN falls by 1.116 V (93 %) in
* 18.6 ps from 1.088 ns, holds for 112.8 ps and rises in 18.6 ps, so it
* crosses 10 ps into its fall and 8.6 ps into its rise, 130 ps apart.
* CPR rises 12 ps after CPFN falls and falls 32 ps after CPFN rises.
.subckt PGEN_X2 CK CPR CPFN VDD VSS
cck CK VSS 2f
vcpr CPR VSS pulse(0 1.14 1.1n 19p 19p 132p 2n)
vcpfn CPFN VDD pulse(0 -1.116 1.088n 18.6p 18.6p 112.8p 2n)
.ends
