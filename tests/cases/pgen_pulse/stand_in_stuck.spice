* stand-in PGEN_X2 for pgen_pulse whose CPR rises at 5.1 ns, inside the
* measured cycle, and stays high. CPFN is that of stand_in.
.subckt PGEN_X2 CK CPR CPFN VDD VSS
cck CK VSS 2f
vcpr CPR VSS pwl(0 0 5.1n 0 5.119n 1.14)
vcpfn CPFN VDD pulse(0 -1.116 1.088n 18.6p 18.6p 112.8p 2n)
.ends
