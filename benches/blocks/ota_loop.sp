ota differential loop gain
* -----------------------------------------------------------------------------
* ota_loop.sp  OTA amplify-phase differential loop gain
* -----------------------------------------------------------------------------

* Only the ota cell is supplied, so the bias and switch cells are included here
.include spice/bias.spice
.include spice/switches.spice
.include spice/topplate.spice

* --- supply and references --------------------------------------------------------
Vdd    vdd   0 {vdd}
Vss    vss   0 0
Vocm   vocm  0 {vdd/2}
Vcmi   vcmi  0 {vdd/4}
Vp1    p1    0 0
Vp1b   p1b   0 {vdd}
Vp1a   p1a   0 0
Vp2    p2    0 {vdd}
Vp2b   p2b   0 0
Ibias  vdd   ibias_src 10u
Rib    vdd   ibias_src 10meg
Rbias  ibias_src ibias 100

Xbias  vdd vss ibias ibt btail bncas bpcas vrep vnom1 vnom2 vcmi foldr bias
Vibt   ibt_src 0 {vdd/2}
Ribt   ibt ibt_src 100

Xota   vdd vss inp inn outp outn o1p o1n foldp foldn cm1 cm2 btail ibias bncas bpcas ota

* --- common-mode servos ------------------------------------------------------------
* Ideal servos hold both control nodes, because the switched-capacitor cells have no
* DC operating point. A differential probe leaves them unexcited.
Bcm1   cm1_s 0 V = v(vnom1) + 10*(0.5*(v(o1p)+v(o1n)) - v(vrep))
Rcm1   cm1_s cm1 1k
Bcm2   cm2_s 0 V = v(vnom2) + 10*(0.5*(v(lp)+v(ln)) - v(vocm))
Rcm2   cm2_s cm2 1k

* --- loop break at the outputs ------------------------------------------------------
* Voltage and current injection at the same point, combined after both runs.
Vinjp  lp outp dc 0 ac 1
Vinjn  ln outn dc 0 ac 1 180
Iinjp  0  lp   dc 0 ac 0
Iinjn  0  ln   dc 0 ac 0

* --- amplify-phase network -------------------------------------------------------------
* Flip-around capacitors through the amplify gates, as in the macro
XC2P   inn c2p cap_cmim w=25.8u l=25.8u
XC2N   inp c2n cap_cmim w=25.8u l=25.8u
XC1P   inn c1p cap_cmim w=25.8u l=25.8u
XC1N   inp c1n cap_cmim w=25.8u l=25.8u
XSW    vdd vss vocm vocm c1p c2p c1n c2n lp ln p1 p1b p2 p2b switches
XCLP   lp  vss cap_cmim w=25.8u l=25.8u
XCLN   ln  vss cap_cmim w=25.8u l=25.8u

* In the switched circuit the C1 bottom plates keep the sampled input common mode,
* so each is held at vocm through 1 GOhm here.
Rc1p   c1p vocm 1g
Rc1n   c1n vocm 1g

* --- sense capacitors of both CMFB cells --------------------------------------------------
XCSOP  cm2 lp  cap_cmim w=11.5u l=11.5u
XCSON  cm2 ln  cap_cmim w=11.5u l=11.5u
XCS1P  cm1 o1p cap_cmim w=11.5u l=11.5u
XCS1N  cm1 o1n cap_cmim w=11.5u l=11.5u

* --- gates held off in the amplify phase -------------------------------------------------
XTOP   vdd vss inn inp vcmi o1p o1n p1a p1 p1b topplate

* The top plates are held near vcmi through 1 GOhm from a bench-side DC servo, which
* stands in for the charge that holds them in the switched circuit.
Bdcn   dcn 0 V = v(vcmi) + 0.5*(v(lp)-v(ln))
Bdcp   dcp 0 V = v(vcmi) - 0.5*(v(lp)-v(ln))
Rdcn   dcn inn 1g
Rdcp   dcp inp 1g

.control
ac dec 40 10k 2g
let vy = v(outp)-v(outn)
let vx = v(lp)-v(ln)
let tv = -vy/vx

alter @Vinjp[acmag] = 0
alter @Vinjn[acmag] = 0
alter @Iinjp[acmag] = 1
alter @Iinjn[acmag] = -1
ac dec 40 10k 2g
let iy = -(i(Vinjp)-i(Vinjn))
let ix = iy + 2
let ti = -iy/ix

let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf
meas ac dc_db find tdb at=10k
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "loop_gain_10k_db = $&dc_db"
.endc
.end
