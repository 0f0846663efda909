* -----------------------------------------------------------------------------
* cmfb.spice  switched-capacitor common-mode feedback
* -----------------------------------------------------------------------------

.subckt cmfb vdd vss inp inn ctrl vref vnom p1 p1b p2 p2b

* --- sense capacitors --------------------------------------------------------------
* Bottom plates face the sensed pair, which is the low-impedance side
XCSP   ctrl inp cap_cmim w=11.5u l=11.5u
XCSN   ctrl inn cap_cmim w=11.5u l=11.5u

* --- switched capacitors --------------------------------------------------------------
XCRP   ctp  cbp cap_cmim w=8.2u l=8.2u
XCRN   ctn  cbn cap_cmim w=8.2u l=8.2u

* --- refresh to vref and vnom in p1 -------------------------------------------------
* Transmission gates, because vref and vnom sit anywhere from a quarter to
* three quarters of the supply
XMRPN  cbp  p1  vref vss sg13_lv_nmos w=0.5u l=0.13u
XMRPP  cbp  p1b vref vdd sg13_lv_pmos w=1u   l=0.13u
XMRNN  cbn  p1  vref vss sg13_lv_nmos w=0.5u l=0.13u
XMRNP  cbn  p1b vref vdd sg13_lv_pmos w=1u   l=0.13u
XMVPN  ctp  p1  vnom vss sg13_lv_nmos w=0.5u l=0.13u
XMVPP  ctp  p1b vnom vdd sg13_lv_pmos w=1u   l=0.13u
XMVNN  ctn  p1  vnom vss sg13_lv_nmos w=0.5u l=0.13u
XMVNP  ctn  p1b vnom vdd sg13_lv_pmos w=1u   l=0.13u

* --- share with the sense capacitors in p2 -------------------------------------------
XMSPN  cbp  p2  inp  vss sg13_lv_nmos w=0.5u l=0.13u
XMSPP  cbp  p2b inp  vdd sg13_lv_pmos w=1u   l=0.13u
XMSNN  cbn  p2  inn  vss sg13_lv_nmos w=0.5u l=0.13u
XMSNP  cbn  p2b inn  vdd sg13_lv_pmos w=1u   l=0.13u
XMCPN  ctp  p2  ctrl vss sg13_lv_nmos w=0.5u l=0.13u
XMCPP  ctp  p2b ctrl vdd sg13_lv_pmos w=1u   l=0.13u
XMCNN  ctn  p2  ctrl vss sg13_lv_nmos w=0.5u l=0.13u
XMCNP  ctn  p2b ctrl vdd sg13_lv_pmos w=1u   l=0.13u

.ends cmfb
