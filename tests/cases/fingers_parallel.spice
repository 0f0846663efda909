* two parallel sources of two fingers each and a mirror diode, extracted
.subckt units out bias vdd vss
X0 out bias vdd vdd sg13_lv_pmos ad=0.4p pd=2.8u as=0.2p ps=1.4u w=1u l=2u pre_layout=0
X1 vdd bias out vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=2u pre_layout=0
X2 out bias vdd vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=2u pre_layout=0
X3 vdd bias out vdd sg13_lv_pmos ad=0.6p pd=4.2u as=0.2p ps=1.4u w=1u l=2u pre_layout=0
X4 bias bias vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.34u pre_layout=0
X5 vdd vdd vdd vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=2u pre_layout=0
X6 vdd vdd vdd vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=2u pre_layout=0
Cw0 out vss 2e-15
.ends units
