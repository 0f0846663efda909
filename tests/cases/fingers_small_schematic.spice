* schematic of the two-device cell of the finger merge test
.subckt pair out in vdd vss
XM0 out in vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XM3 out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XM4 out in vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XC5 out vss cap_cmim w=5u l=5u
.ends pair
