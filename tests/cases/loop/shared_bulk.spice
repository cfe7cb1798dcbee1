* an nmos and a pmos on one bulk node
.subckt TGPL_X1 D CK Q VDD VSS
X0 VDD X a_1# w_0_504# sg13_lv_pmos w=0.15u l=0.13u
X1 VSS a_2# a_3# w_0_504# sg13_lv_nmos w=0.3u l=0.13u
.ends
