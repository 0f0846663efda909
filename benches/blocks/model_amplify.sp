ota in the amplify configuration for the error model
* -----------------------------------------------------------------------------
* model_amplify.sp  top-plate capacitance, noise and step of the loaded OTA
* -----------------------------------------------------------------------------

.param step = 0.5
.csparam supply = {vdd}
.param tstep = 2n
.param tback = 102n

* --- supply and references --------------------------------------------------------
Vdd    vdd   0 {vdd}
Vss    vss   0 0
Vocm   vocm  0 {vdd/2}
Vcmi   vcmi  0 {vdd/4}
Ibias  vdd   ibias_src 10u
Rib    vdd   ibias_src 10meg
Rbias  ibias_src ibias 100

Xbias  vdd vss ibias ibt btail bncas bpcas vrep vnom1 vnom2 vcmi foldr bias
Vibt   ibt_src 0 {vdd/2}
Ribt   ibt ibt_src 100

* inputs at half supply through 100 Ohm
Vinps  vinps 0 {vdd/2}
Vinns  vinns 0 {vdd/2}
Rinp   vinps vinp 100
Rinn   vinns vinn 100

* --- phases, held in p2 -----------------------------------------------------------
Vp1a   p1a   0 0
Vp1    p1    0 0
Vp1b   p1b   0 {vdd}
Vp2    p2    0 {vdd}
Vp2b   p2b   0 0

* --- stage around the OTA, as in the top level ------------------------------------
* The C1 short carries the step in series, so the loop sees the same gate and
* the step moves the C1 bottom plates as the amplify phase does. Each half of
* the step is its own source, so their middle keeps the common mode.
XSW    vdd vss vinp vinn botp1 botp2 short botn2 voutp voutn p1 p1b p2 p2b switches
XTOP   vdd vss topp topn vcmi o1p o1n p1a p1 p1b topplate
Vstepp short middle dc 0 ac 0 pwl(0 0 {tstep} 0 {tstep+1n} {-step/2} {tback} {-step/2} {tback+1n} 0)
Vstepn middle botn1 dc 0 ac 0 pwl(0 0 {tstep} 0 {tstep+1n} {-step/2} {tback} {-step/2} {tback+1n} 0)

XCAP   topp topn botp1 botp2 botn1 botn2 vss caparray
XOTA   vdd vss topn topp voutp voutn o1p o1n foldp foldn cm1 cm2 btail ibias bncas bpcas ota
XCMO   vdd vss voutp voutn cm2 vocm vnom2 p1 p1b p2 p2b cmfb
XCM1   vdd vss o1p o1n cm1 vrep vnom1 p1 p1b p2 p2b cmfb

* wire loads of the top level
CWTP   topp   vss  20f      $ estimate, array top plate to OTA input
CWTN   topn   vss  20f      $ estimate
CWB1P  botp1  vss  15f      $ estimate, bottom plate to its switches
CWB2P  botp2  vss  15f      $ estimate
CWB1N  botn1  vss  15f      $ estimate
CWB2N  botn2  vss  15f      $ estimate
CWOP   voutp  vss  20f      $ estimate, output to the pin
CWON   voutn  vss  20f      $ estimate

* SAR ADC input, 1 pF per side
XCLP   voutp vss cap_cmim w=25.77u l=25.77u
XCLN   voutn vss cap_cmim w=25.77u l=25.77u

* --- holds of the charge-held nodes ------------------------------------------------
* The switched-capacitor cells have no DC operating point, so each control
* node is servoed to its nominal level, and the top-plate holds follow the
* output difference as C2 does, which closes the differential loop at DC.
* Each servo reads its node through a 1000 s filter and drives it through
* 100 MOhm, so in the transient and the noise run the control nodes, top
* plates and C1 bottom plates are held by charge as in p2. A servo through
* 1 kOhm closed a fast common-mode loop that rang through the whole step. The
* filters are 1 MOhm, because against the 10 GOhm shunts of the simulation a
* larger resistor offsets what the servo reads.
Bcmo1  cm1_now 0 V = 0.5*(v(o1p)+v(o1n))
Rcmo1  cm1_now cm1_held 1meg noisy=0
Ccmo1  cm1_held 0 1m
Bcm1   cm1_s 0 V = v(vnom1) + 100*(v(cm1_held) - v(vrep))
Rcm1   cm1_s cm1 100meg noisy=0
Bcmo2  cm2_now 0 V = 0.5*(v(voutp)+v(voutn))
Rcmo2  cm2_now cm2_held 1meg noisy=0
Ccmo2  cm2_held 0 1m
Bcm2   cm2_s 0 V = v(vnom2) + 100*(v(cm2_held) - v(vocm))
Rcm2   cm2_s cm2 100meg noisy=0
Bvod   vod_now 0 V = v(voutp) - v(voutn)
Rvod   vod_now vod_held 1meg noisy=0
Cvod   vod_held 0 1m
Bhp    hp 0 V = v(vcmi) + 0.25*v(vod_held)
Bhn    hn 0 V = v(vcmi) - 0.25*v(vod_held)
Rhp    hp topp 100meg noisy=0
Rhn    hn topn 100meg noisy=0
Rhmid  middle vocm 100meg noisy=0

* The bootstrapped input gates close only with the clock running, so for the
* capacitance run the bottom plates are held on the inputs through 1 kOhm.
Rholdp1 botp1 vinp 1e12
Rholdp2 botp2 vinp 1e12
Rholdn1 botn1 vinn 1e12
Rholdn2 botn2 vinn 1e12

* opposite currents into the top plates, off until the capacitance run
Iinjp  0 topp dc 0 ac 0
Iinjn  0 topn dc 0 ac 0

.control
* --- top-plate capacitance ---------------------------------------------------------
* p1 on with the top-plate switches open, the state just after p1a falls: the
* bottom plates sit on the inputs and each top plate floats, so a 1 MHz current
* into it reads C1 + C2 + every parasitic of that node.
alter vp1 dc = $&supply
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&supply
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
alter rholdp1 = 1k
alter rholdp2 = 1k
alter rholdn1 = 1k
alter rholdn2 = 1k
ac lin 1 1meg 1meg
alter rholdp1 = 1e12
alter rholdp2 = 1e12
alter rholdn1 = 1e12
alter rholdn2 = 1e12
let top_p = -1/(2*pi*1e6*imag(v(topp)))
let top_n = 1/(2*pi*1e6*imag(v(topn)))
let top_plate_p_ff = top_p*1e15
let top_plate_n_ff = top_n*1e15
echo "top_plate_p_ff = $&top_plate_p_ff"
echo "top_plate_n_ff = $&top_plate_n_ff"

* --- noise in p2 -------------------------------------------------------------------
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter vp1 dc = 0
alter vp1b dc = $&supply
alter vp2 dc = $&supply
alter vp2b dc = 0
op
* The held operating point must sit where p2 ends with no input
let op_vod_mv = (v(voutp) - v(voutn))*1000
let op_cm_mv = ((v(voutp) + v(voutn))/2 - v(vocm))*1000
let op_cm1_mv = ((v(o1p) + v(o1n))/2 - v(vrep))*1000
echo "op_vod_mv = $&op_vod_mv"
echo "op_cm_mv = $&op_cm_mv"
echo "op_cm1_mv = $&op_cm1_mv"
* The total starts at 1 kHz, because below that the 10 GOhm shunts of the
* simulation on the floating top plates dominate the output noise.
noise v(voutp,voutn) vstepp dec 20 1k 10g
setplot noise1
let index = 60
let density_freq = frequency[index]
let density_nv = onoise_spectrum[index]*1e9
echo "density_freq_hz = $&density_freq"
echo "output_density_nv = $&density_nv"
setplot noise2
let output_total_uv = onoise_total*1e6
echo "output_total_from_1k_uvrms = $&output_total_uv"

* --- full-scale step and back ------------------------------------------------------
tran 0.05n 202n
let vod = v(voutp) - v(voutn)
wrdata model_step_wave.txt vod
meas tran high find vod at=101.9n
meas tran low find vod at=201.9n
let step_high_v = high
let step_low_v = low
echo "step_high_v = $&step_high_v"
echo "step_low_v = $&step_low_v"
.endc
.end
