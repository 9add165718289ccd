* Test case of tests/test_net_capacitance.py: the 24 devices of a two-rail register with made-up wiring capacitors,
* rail 0's X lighter than rail 1's and rail 0's Q heavier, so that each order of difference is read
.subckt pair D0 D1 KO NKO S0 NSL Q0 Q1 VDD VSS
XN1 Q0 S0 VSS VSS sg13_lv_nmos w=1.48u l=0.13u
XN2 Q0 x0 a0 VSS sg13_lv_nmos w=1.48u l=0.13u
XN3 a0 NSL VSS VSS sg13_lv_nmos w=1.48u l=0.13u
XP1 Q0 NSL VDD VDD sg13_lv_pmos w=2.24u l=0.13u
XP2 Q0 x0 b0 VDD sg13_lv_pmos w=2.24u l=0.13u
XP3 b0 S0 VDD VDD sg13_lv_pmos w=2.24u l=0.13u
XN4 x0 KO c0 VSS sg13_lv_nmos w=1.48u l=0.13u
XN5 c0 D0 VSS VSS sg13_lv_nmos w=1.48u l=0.13u
XP4 x0 NKO d0 VDD sg13_lv_pmos w=2.24u l=0.13u
XP5 d0 D0 VDD VDD sg13_lv_pmos w=2.24u l=0.13u
XN6 x0 Q0 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XP6 x0 Q0 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XN7 Q1 S0 VSS VSS sg13_lv_nmos w=1.48u l=0.13u
XN8 Q1 x1 a1 VSS sg13_lv_nmos w=1.48u l=0.13u
XN9 a1 NSL VSS VSS sg13_lv_nmos w=1.48u l=0.13u
XP7 Q1 NSL VDD VDD sg13_lv_pmos w=2.24u l=0.13u
XP8 Q1 x1 b1 VDD sg13_lv_pmos w=2.24u l=0.13u
XP9 b1 S0 VDD VDD sg13_lv_pmos w=2.24u l=0.13u
XN10 x1 KO c1 VSS sg13_lv_nmos w=1.48u l=0.13u
XN11 c1 D1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u
XP10 x1 NKO d1 VDD sg13_lv_pmos w=2.24u l=0.13u
XP11 d1 D1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u
XN12 x1 Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XP12 x1 Q1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u
C1 x0 VSS 1.0f
C2 x0 Q0 0.5f
C3 x1 VSS 2.5e-15
C4 Q0 VDD 3f
C5 Q1 VSS 1.2f
C6 a0 VSS 0.1f
C7 a1 VSS 0.1f
C8 D0 KO 0.25f
C9 D1 NKO 0.25f
.ends pair
