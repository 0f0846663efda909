* two-device cell, written for the finger merge test
.subckt pair out in vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X3 out in vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X4 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=0.5u pre_layout=0
X5 out vss cap_cmim w=5u l=5u
Cw0 out vss 1.5e-15
Cw1 in out 2e-16
.ends pair
