* schematic of the parallel sources of the finger merge test
.subckt units out bias vdd vss lunit=2u
XMA out  bias vdd vdd sg13_lv_pmos w=2u l={lunit} ng=2
XMB vdd  bias out vdd sg13_lv_pmos w=2u l=2u ng=2
XMD bias bias vss vss sg13_lv_nmos w=1u
.ends units
