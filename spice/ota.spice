* -----------------------------------------------------------------------------
* ota.spice  folded-cascode two-stage fully differential OTA
* -----------------------------------------------------------------------------

.subckt ota vdd vss inp inn outp outn o1p o1n foldp foldn cm1 cm2 btail bnsink bncas bpcas

* --- input pair and tail ------------------------------------------------------
* 40 um2 per device at l=0.25u keeps gm/Id near 16 at 125 C for the loop bandwidth
XM1P   foldp inp  tail vdd sg13_lv_pmos w=160u l=0.25u ng=16
XM1N   foldn inn  tail vdd sg13_lv_pmos w=160u l=0.25u ng=16
* 150 uA, 15 x the bias diode
XMTAIL tail  btail vdd  vdd sg13_lv_pmos w=120u l=0.5u  ng=30

* --- folding sinks and NMOS cascodes --------------------------------------------
* 135 uA, 13.5 x the ibias diode, long for output resistance at the folding node
XMSP   foldp bnsink vss vss sg13_lv_nmos w=135u l=2u ng=54
XMSN   foldn bnsink vss vss sg13_lv_nmos w=135u l=2u ng=54
XMCNP  o1p   bncas  foldp vss sg13_lv_nmos w=60u l=0.5u ng=12
XMCNN  o1n   bncas  foldn vss sg13_lv_nmos w=60u l=0.5u ng=12

* --- PMOS sources under first-stage CMFB, and cascodes --------------------------
* 60 uA at the density of the nominal-control diode
XMSRP  srcp  cm1   vdd  vdd sg13_lv_pmos w=48u l=0.5u ng=12
XMSRN  srcn  cm1   vdd  vdd sg13_lv_pmos w=48u l=0.5u ng=12
XMCPP  o1p   bpcas srcp vdd sg13_lv_pmos w=48u l=0.5u ng=12
XMCPN  o1n   bpcas srcn vdd sg13_lv_pmos w=48u l=0.5u ng=12

* --- second stage ---------------------------------------------------------------
* About 150 uA. The dense device lifts the first-stage common mode, which keeps
* both folding-branch NMOS saturated at 125 C. 0.7 um rather than 0.25 um for
* the chord gain at ss_hot.
XM2P   outp  o1p vss vss sg13_lv_nmos w=14u l=0.7u ng=14
XM2N   outn  o1n vss vss sg13_lv_nmos w=14u l=0.7u ng=14
XMLP   outp  cm2 vdd vdd sg13_lv_pmos w=120u l=0.5u ng=30
XMLN   outn  cm2 vdd vdd sg13_lv_pmos w=120u l=0.5u ng=30

* --- Miller compensation ----------------------------------------------------------
* The amplify-phase gates and the CMFB capacitors load the outputs, so the
* zero is placed below the output pole rather than at infinity.
XRZP   o1p  zp  vss rppd w=1u l=10u b=0      $ about 2.7 kOhm, left-half-plane zero
XRZN   o1n  zn  vss rppd w=1u l=10u b=0
* Each 1.76 pF is two 24.2 um units, because the kit's generator draws at most
* 30 um a side. 15 % above the first 1.54 pF, for the phase margin of the
* extracted core at ff_hot once the first-stage common mode sat at its target.
XCCP1  zp   outp cap_cmim w=24.2u l=24.2u    $ 62 degrees or more with the real loads
XCCP2  zp   outp cap_cmim w=24.2u l=24.2u
XCCN1  zn   outn cap_cmim w=24.2u l=24.2u
XCCN2  zn   outn cap_cmim w=24.2u l=24.2u

.ends ota
