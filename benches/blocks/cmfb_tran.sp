cmfb common-mode settling in the flip-around stage
* -----------------------------------------------------------------------------
* cmfb_tran.sp  common-mode settling from discharged capacitors
* -----------------------------------------------------------------------------

* --- supply and references --------------------------------------------------------
Vdd    vdd   0 {vdd}
Vss    vss   0 0
Vocm   vocm_s 0 {vdd/2}
Rocm   vocm_s vocm 100
Vcmi   vcmi_s 0 {vdd/4}
Rcmi   vcmi_s vcmi 100
Ibias  vdd   ibias_src 10u
Rib    vdd   ibias_src 10meg
Rbias  ibias_src ibias 100

* --- clocks, 5 MS/s, 2 ns non-overlap ------------------------------------------------
* p1a falls 0.5 ns before p1, as the top-plate switch opens first.
Vp1a   p1a_s  0 pulse(0 {vdd} 0.5n 0.1n 0.1n 97.4n 200n)
Vp1    p1_s   0 pulse(0 {vdd} 0.5n 0.1n 0.1n 97.9n 200n)
Vp1b   p1b_s  0 pulse({vdd} 0 0.5n 0.1n 0.1n 97.9n 200n)
Vp2    p2_s   0 pulse(0 {vdd} 100.5n 0.1n 0.1n 97.9n 200n)
Vp2b   p2b_s  0 pulse({vdd} 0 100.5n 0.1n 0.1n 97.9n 200n)
Rp1a   p1a_s  p1a 50
Rp1    p1_s   p1  50
Rp1b   p1b_s  p1b 50
Rp2    p2_s   p2  50
Rp2b   p2b_s  p2b 50

* --- input, 0.2 V differential at mid-supply --------------------------------------------
Vinp   vinp_s 0 {vdd/2 + 0.1}
Vinn   vinn_s 0 {vdd/2 - 0.1}
Rinp   vinp_s vinp 100
Rinn   vinn_s vinn 100

* --- blocks ---------------------------------------------------------------------------
Xbias  vdd vss ibias ibt btail bncas bpcas vrep vnom1 vnom2 bias
Vibt   ibt_s 0 {vdd/2}
Ribt   ibt ibt_s 100
Xota   vdd vss tp tn outp outn o1p o1n foldp foldn cm1 cm2 btail ibias bncas bpcas ota
Xcm1   vdd vss o1p  o1n  cm1 vrep vnom1 p1 p1b p2 p2b cmfb
Xcm2   vdd vss outp outn cm2 vocm vnom2 p1 p1b p2 p2b cmfb

* --- capacitors, top plates at the OTA input -------------------------------------------
XC1P   tn b1p cap_cmim w=25.8u l=25.8u
XC2P   tn b2p cap_cmim w=25.8u l=25.8u
XC1N   tp b1n cap_cmim w=25.8u l=25.8u
XC2N   tp b2n cap_cmim w=25.8u l=25.8u
XCLP   outp vss cap_cmim w=25.8u l=25.8u
XCLN   outn vss cap_cmim w=25.8u l=25.8u

* --- sample-phase switches -------------------------------------------------------------
XSTP   tn   p1a vcmi vss sg13_lv_nmos w=2u l=0.13u
XSTN   tp   p1a vcmi vss sg13_lv_nmos w=2u l=0.13u
XS1PN  b1p  p1  vinp vss sg13_lv_nmos w=4u l=0.13u
XS1PP  b1p  p1b vinp vdd sg13_lv_pmos w=8u l=0.13u
XS2PN  b2p  p1  vinp vss sg13_lv_nmos w=4u l=0.13u
XS2PP  b2p  p1b vinp vdd sg13_lv_pmos w=8u l=0.13u
XS1NN  b1n  p1  vinn vss sg13_lv_nmos w=4u l=0.13u
XS1NP  b1n  p1b vinn vdd sg13_lv_pmos w=8u l=0.13u
XS2NN  b2n  p1  vinn vss sg13_lv_nmos w=4u l=0.13u
XS2NP  b2n  p1b vinn vdd sg13_lv_pmos w=8u l=0.13u

* --- stage resets in p1 ------------------------------------------------------------------
XSR1N  o1p  p1  o1n  vss sg13_lv_nmos w=2u l=0.13u
XSR1P  o1p  p1b o1n  vdd sg13_lv_pmos w=4u l=0.13u
XSROP  outp p1  outn vss sg13_lv_nmos w=4u l=0.13u
XSROQ  outp p1b outn vdd sg13_lv_pmos w=8u l=0.13u

* --- amplify-phase switches -------------------------------------------------------------
XSC1N  b1p  p2  b1n  vss sg13_lv_nmos w=10u l=0.13u
XSC1P  b1p  p2b b1n  vdd sg13_lv_pmos w=20u l=0.13u
XSFPN  b2p  p2  outp vss sg13_lv_nmos w=10u l=0.13u
XSFPP  b2p  p2b outp vdd sg13_lv_pmos w=20u l=0.13u
XSFNN  b2n  p2  outn vss sg13_lv_nmos w=10u l=0.13u
XSFNP  b2n  p2b outn vdd sg13_lv_pmos w=20u l=0.13u

.option method=gear reltol=1e-4
.control
save v(outp) v(outn) v(o1p) v(o1n) v(vocm) v(vrep) v(cm1) v(cm2) i(Vdd)
* Every capacitor starts discharged, so every node starts at 0 V.
tran 0.2n 6.2u uic
let cmo = 0.5*(v(outp)+v(outn)) - v(vocm)
let cm1 = 0.5*(v(o1p)+v(o1n)) - v(vrep)
let vod = v(outp)-v(outn)

* --- common mode at the end of every amplify phase ---------------------------------
linearize cmo cm1
let k = 1
while k le 31
  let index = k*1000 - 8
  let cmo_mv = cmo[index]*1e3
  let cm1_mv = cm1[index]*1e3
  echo "period $&k  out cm $&cmo_mv mV  first-stage cm $&cm1_mv mV"
  let k = k + 1
end
setplot tran1

* --- final errors ------------------------------------------------------------------------
meas tran cm_out_p2 find cmo at=5.9984u
meas tran cm_o1_p2 find cm1 at=5.9984u
meas tran cm_out_p1 find cmo at=5.8984u
meas tran cm_o1_p1 find cm1 at=5.8984u
meas tran vod_p2 find vod at=5.9984u
meas tran idd avg i(Vdd) from=5.8u to=6.0u
let cm_out_error_mv = cm_out_p2*1e3
let cm1_error_mv = cm_o1_p2*1e3
let cm_out_error_p1_mv = cm_out_p1*1e3
let cm1_error_p1_mv = cm_o1_p1*1e3
let supply_current_ua = -idd*1e6
echo "cm_out_error_mv = $&cm_out_error_mv"
echo "cm1_error_mv = $&cm1_error_mv"
echo "cm_out_error_p1_mv = $&cm_out_error_p1_mv"
echo "cm1_error_p1_mv = $&cm1_error_p1_mv"
echo "vout_diff_v = $&vod_p2"
echo "supply_current_ua = $&supply_current_ua"
.endc
.end
