* mtdreg_x1 with its inner node named xi, not x: the rail study must refuse it
.subckt mtdreg_x1 D KO NKO S0 NSL Q VDD VSS
MN_S0 Q S0 VSS VSS sg13_lv_nmos w=1.48u l=0.13u
MN_X Q xi no VSS sg13_lv_nmos w=1.48u l=0.13u
MN_NSL no NSL VSS VSS sg13_lv_nmos w=1.48u l=0.13u
MP_NSL Q NSL VDD VDD sg13_lv_pmos w=2.24u l=0.13u
MP_X Q xi po VDD sg13_lv_pmos w=2.24u l=0.13u
MP_S0 po S0 VDD VDD sg13_lv_pmos w=2.24u l=0.13u
MN_KO xi KO nw VSS sg13_lv_nmos w=1.48u l=0.13u
MN_D nw D VSS VSS sg13_lv_nmos w=1.48u l=0.13u
MP_NKO xi NKO pw VDD sg13_lv_pmos w=2.24u l=0.13u
MP_D pw D VDD VDD sg13_lv_pmos w=2.24u l=0.13u
MN_Q xi Q VSS VSS sg13_lv_nmos w=0.3u l=0.5u
MP_Q xi Q VDD VDD sg13_lv_pmos w=0.3u l=0.5u
.ends mtdreg_x1
