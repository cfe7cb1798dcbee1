* TGPL_X1 whose subcircuit has no Q port, written for tests/measure.test
.subckt TGPL_X1 D CK VDD VSS
X0 VDD D dn VDD sg13_lv_pmos w=0.3u l=0.13u
X1 dn D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
