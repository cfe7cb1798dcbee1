* a probe net X on three capacitors, one given in pF and one with X as its
* second node, and CP on two: X 0.25 + 1.5 + 0.5 = 2.25 fF, CP 1.5 + 2 = 3.5 fF
.subckt W X CP VDD VSS
X0 VDD X CP VDD sg13_lv_pmos w=0.15u l=0.13u
C0 X VSS 0.25f
C1 CP X 1.5f
C2 VDD X 0.0005p
C3 CP VSS 2f
.ends
