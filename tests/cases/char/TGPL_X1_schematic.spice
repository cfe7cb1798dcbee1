* TGPL_X1 at its logical-effort start from the topology table, devices only, for fast tests of char/
.subckt TGPL_X1 D CK Q VDD VSS
XM1 DN D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM2 DN D VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM3 DN CP X VSS sg13_lv_nmos w=0.15u l=0.13u
XM4 DN CPN X VDD sg13_lv_pmos w=0.15u l=0.13u
XM5 Q X VDD VDD sg13_lv_pmos w=0.93u l=0.13u
XM6 Q X VSS VSS sg13_lv_nmos w=0.46u l=0.13u
XM7 K1 XB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XM8 X CP K1 VDD sg13_lv_pmos w=0.15u l=0.13u
XM9 X CPN K2 VSS sg13_lv_nmos w=0.15u l=0.13u
XM10 K2 XB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM11 XB X VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XM12 XB X VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM13 C1 CK VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XM14 C1 CK VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XM15 C2 C1 VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XM16 C2 C1 VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XM17 CKD C2 VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XM18 CKD C2 VSS VSS sg13_lv_nmos w=0.15u l=0.3u
XM19 CPN CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM20 CPN CKD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM21 CPN CK N1 VSS sg13_lv_nmos w=0.3u l=0.13u
XM22 N1 CKD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM23 CP CPN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM24 CP CPN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends TGPL_X1
