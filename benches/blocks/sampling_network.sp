sampling network of the input gates, bootstrapped and plain
* ---------------------------------------------------------------------------
* sampling_network.sp  input gates, source and array against a moving input
* ---------------------------------------------------------------------------

.param period = 200n
.param warm   = 10
.param cycles = 15
.param points = 32
.param amp    = 0.25
.param dv     = 10m
.param dlevel = 25m
* the drawn switches reach their boost in the fourth period from discharged
* capacitors at ss_cold, one period later than the schematic
.param first  = 4
.param sine   = 1
.param tmax   = 0.5n

.include spice/switches.spice
.include spice/topplate.spice
.include spice/caparray.spice
.include spice/clkgen.spice
.include spice/refgen.spice

* ---------------------------------------------------------------------------
* Plain build
* ---------------------------------------------------------------------------

* The product's switches with transmission gates at the inputs, as the macro
* had them before the bootstrap.
.subckt plaingate a b en enb vdd vss
XMN     a      en   b      vss  sg13_lv_nmos  w=64u   l=0.13u  ng=32
XMP     a      enb  b      vdd  sg13_lv_pmos  w=80u   l=0.13u  ng=40
.ends plaingate

.subckt plainswitches vdd vss vinp vinn botp1 botp2 botn1 botn2 voutp voutn p1 p1b p2 p2b
XINP1   vinp   botp1  p1  p1b  vdd  vss  plaingate
XINP2   vinp   botp2  p1  p1b  vdd  vss  plaingate
XINN1   vinn   botn1  p1  p1b  vdd  vss  plaingate
XINN2   vinn   botn2  p1  p1b  vdd  vss  plaingate
XMA1N   botp1  p2   botn1  vss  sg13_lv_nmos  w=250u  l=0.13u  ng=125
XMA1P   botp1  p2b  botn1  vdd  sg13_lv_pmos  w=250u  l=0.13u  ng=125
XMA2PN  botp2  p2   voutp  vss  sg13_lv_nmos  w=250u  l=0.13u  ng=125
XMA2PP  botp2  p2b  voutp  vdd  sg13_lv_pmos  w=250u  l=0.13u  ng=125
XMA2NN  botn2  p2   voutn  vss  sg13_lv_nmos  w=250u  l=0.13u  ng=125
XMA2NP  botn2  p2b  voutn  vdd  sg13_lv_pmos  w=250u  l=0.13u  ng=125
XMRON   voutp  p1   voutn  vss  sg13_lv_nmos  w=64u   l=0.13u  ng=32
XMROP   voutp  p1b  voutn  vdd  sg13_lv_pmos  w=80u   l=0.13u  ng=40
.ends plainswitches

* ---------------------------------------------------------------------------
* Supply, clock and input
* ---------------------------------------------------------------------------

Vdd    vdd    0      {vdd}
Vmid   mid    0      {vdd/2}
Vclk   clks   0      pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})

* 15 cycles in 32 samples, and the AC term reads the plate capacitance
Vdiff  vdiff  0      dc 0 sin(0 {amp} {cycles/points/period} 0) ac 1

* staircase of levels for the on-resistance, one step per period in p2
.param tstep = {first*period - period/4}
Vstair stair  0  pwl(0 {-7*dlevel}
+ {tstep+1*period}  {-7*dlevel}  {tstep+1*period+1n}  {-6*dlevel}
+ {tstep+2*period}  {-6*dlevel}  {tstep+2*period+1n}  {-5*dlevel}
+ {tstep+3*period}  {-5*dlevel}  {tstep+3*period+1n}  {-4*dlevel}
+ {tstep+4*period}  {-4*dlevel}  {tstep+4*period+1n}  {-3*dlevel}
+ {tstep+5*period}  {-3*dlevel}  {tstep+5*period+1n}  {-2*dlevel}
+ {tstep+6*period}  {-2*dlevel}  {tstep+6*period+1n}  {-1*dlevel}
+ {tstep+7*period}  {-1*dlevel}  {tstep+7*period+1n}  0
+ {tstep+8*period}  0            {tstep+8*period+1n}  {1*dlevel}
+ {tstep+9*period}  {1*dlevel}   {tstep+9*period+1n}  {2*dlevel}
+ {tstep+10*period} {2*dlevel}   {tstep+10*period+1n} {3*dlevel}
+ {tstep+11*period} {3*dlevel}   {tstep+11*period+1n} {4*dlevel}
+ {tstep+12*period} {4*dlevel}   {tstep+12*period+1n} {5*dlevel}
+ {tstep+13*period} {5*dlevel}   {tstep+13*period+1n} {6*dlevel}
+ {tstep+14*period} {6*dlevel}   {tstep+14*period+1n} {7*dlevel})

* ---------------------------------------------------------------------------
* Networks
* ---------------------------------------------------------------------------

* The amplify gates load the plates as in the macro, but the outputs and the
* first-stage nodes are held at vdd/2, where the OTA would hold them.

* bootstrapped build
XCLKB   vdd 0 clk_bs p1a_bs p1_bs p1b_bs p2_bs p2b_bs  clkgen
XREFB   vdd       0         vocm_bs   vcmi_bs   refgen
RCLKB   clks      clk_bs    50
BINPB   vinps_bs  0         v = v(vdd)/2 + v(vdiff)/2
BINNB   vinns_bs  0         v = v(vdd)/2 - v(vdiff)/2
RINPB   vinps_bs  vinp_bs   100
VCAPB   vinp_bs   vin_bs    0
RINNB   vinns_bs  vinn_bs   100
XSWB    vdd 0 vin_bs vinn_bs botp1_bs botp2_bs botn1_bs botn2_bs mid mid p1_bs p1b_bs p2_bs p2b_bs  switches
XTOPB   vdd 0 topp_bs topn_bs vcmi_bs mid mid p1a_bs p1_bs p1b_bs  topplate
XCAPB   topp_bs topn_bs botp1_bs botp2_bs botn1_bs botn2_bs 0  caparray

* plain build
XCLKT   vdd 0 clk_tg p1a_tg p1_tg p1b_tg p2_tg p2b_tg  clkgen
XREFT   vdd       0         vocm_tg   vcmi_tg   refgen
RCLKT   clks      clk_tg    50
BINPT   vinps_tg  0         v = v(vdd)/2 + v(vdiff)/2
BINNT   vinns_tg  0         v = v(vdd)/2 - v(vdiff)/2
RINPT   vinps_tg  vinp_tg   100
VCAPT   vinp_tg   vin_tg    0
RINNT   vinns_tg  vinn_tg   100
XSWT    vdd 0 vin_tg vinn_tg botp1_tg botp2_tg botn1_tg botn2_tg mid mid p1_tg p1b_tg p2_tg p2b_tg  plainswitches
XTOPT   vdd 0 topp_tg topn_tg vcmi_tg mid mid p1a_tg p1_tg p1b_tg  topplate
XCAPT   topp_tg topn_tg botp1_tg botp2_tg botn1_tg botn2_tg 0  caparray

* estimated wires of the macro
CWB1PB  botp1_bs  0         15f
CWB2PB  botp2_bs  0         15f
CWB1NB  botn1_bs  0         15f
CWB2NB  botn2_bs  0         15f
CWP1AB  p1a_bs    0         30f
CWP1B   p1_bs     0         60f
CWP1BB  p1b_bs    0         60f
CWP2B   p2_bs     0         50f
CWP2BB  p2b_bs    0         50f
CWB1PT  botp1_tg  0         15f
CWB2PT  botp2_tg  0         15f
CWB1NT  botn1_tg  0         15f
CWB2NT  botn2_tg  0         15f
CWP1AT  p1a_tg    0         30f
CWP1T   p1_tg     0         60f
CWP1BT  p1b_tg    0         60f
CWP2T   p2_tg     0         50f
CWP2BT  p2b_tg    0         50f

* ---------------------------------------------------------------------------
* On-resistance
* ---------------------------------------------------------------------------

* The boost exists only while the clock runs, so the levels are held through
* each sample phase of a transient instead of a DC sweep. Every plate sits at
* the level less dv through a probe, so no amplify gate carries current.
BRINB   rin_bs    0         v = v(vdd)/2 + v(stair) + {dv}/2
BROUTB  rout_bs   0         v = v(vdd)/2 + v(stair) - {dv}/2
VRONB   rout_bs   ron_bs    0
XCLKRB  vdd 0 clkr_bs p1ar_bs p1r_bs p1br_bs p2r_bs p2br_bs  clkgen
RCLKRB  clks      clkr_bs   50
XSWRB   vdd 0 rin_bs rin_bs ron_bs rout_bs rout_bs rout_bs rout_bs rout_bs p1r_bs p1br_bs p2r_bs p2br_bs  switches

BRINT   rin_tg    0         v = v(vdd)/2 + v(stair) + {dv}/2
BROUTT  rout_tg   0         v = v(vdd)/2 + v(stair) - {dv}/2
VRONT   rout_tg   ron_tg    0
XCLKRT  vdd 0 clkr_tg p1ar_tg p1r_tg p1br_tg p2r_tg p2br_tg  clkgen
RCLKRT  clks      clkr_tg   50
XSWRT   vdd 0 rin_tg rin_tg ron_tg rout_tg rout_tg rout_tg rout_tg rout_tg p1r_tg p1br_tg p2r_tg p2br_tg  plainswitches

* ---------------------------------------------------------------------------
* Plate difference held at the fall of p1a
* ---------------------------------------------------------------------------

* An ideal track-and-hold opens with p1a, so the simulator places its own
* time points at the sampling instant. Reading the moving plates between
* time points instead leaves an error of about 10 uV at a 0.5 ns step.
.model hold sw vt={vdd/2} vh=0 ron=1 roff=1e15
BPLB    pdiff_bs  0         v = (v(botp1_bs) + v(botp2_bs) - v(botn1_bs) - v(botn2_bs))/2
SHB     pdiff_bs  held_bs   p1a_bs    0         hold
CHB     held_bs   0         1p
BPLT    pdiff_tg  0         v = (v(botp1_tg) + v(botp2_tg) - v(botn1_tg) - v(botn2_tg))/2
SHT     pdiff_tg  held_tg   p1a_tg    0         hold
CHT     held_tg   0         1p

CWP1RB  p1r_bs    0         60f
CWP1BRB p1br_bs   0         60f
CWP1RT  p1r_tg    0         60f
CWP1BRT p1br_tg   0         60f

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

* The bootstrapped build's harmonics are near 1 uV at the plates, so the sine
* runs at reltol 1e-4 and a 0.5 ns step, each about a third of the macro's.
* The on-resistance alone is the same at a 2 ns step.
.options method=gear reltol=1e-4
.save v(vdiff) v(vdd) v(p1a_bs) v(p1a_tg) v(held_bs) v(held_tg)
+ i(vronb) i(vront) i(vcapb) i(vcapt)

.csparam period = {period}
.csparam warm = {warm}
.csparam points = {points}
.csparam dv = {dv}
.csparam dlevel = {dlevel}
.csparam first = {first}
.csparam sine = {sine}
.csparam tmax = {tmax}

.control
* plate capacitance per side at the operating point, p1 and p1a closed
ac lin 1 1meg 1meg
let cap_boot_ff = imag(vcapb#branch) / (2 * pi * 1e6 * 0.5) * 1e15
let cap_plain_ff = imag(vcapt#branch) / (2 * pi * 1e6 * 0.5) * 1e15
let cap_boot_ff = abs(cap_boot_ff)
let cap_plain_ff = abs(cap_plain_ff)
echo "plate_cap_boot_ff = $&cap_boot_ff"
echo "plate_cap_plain_ff = $&cap_plain_ff"

let tstop = (first + 15)*period
if sine > 0
  let tstop = (warm + points + 1)*period
end
tran $&tmax $&tstop 0 $&tmax

* on-resistance of one input gate, read through the middle of p1
let j = 0
while j < 15
  let tfrom = (first + j)*period + 40n
  let tto = (first + j)*period + 80n
  let level = (j - 7)*dlevel
  meas tran iboot avg vronb#branch from=$&tfrom to=$&tto
  meas tran iplain avg vront#branch from=$&tfrom to=$&tto
  let ronboot = -dv/iboot
  let ronplain = -dv/iplain
  echo "ron boot $&j level_v $&level ohm $&ronboot"
  echo "ron plain $&j level_v $&level ohm $&ronplain"
  let j = j + 1
end

* plates at the sampling instant, p1a falling through vdd/2, read from the hold
if sine > 0
  let vhalf = v(vdd)[0]/2
  let k = 0
  while k < points
    let tlate = (warm + k)*period + period/4
    let theld = (warm + k)*period + 3*period/4
    meas tran tboot when v(p1a_bs)=$&vhalf fall=1 td=$&tlate
    meas tran tplain when v(p1a_tg)=$&vhalf fall=1 td=$&tlate
    meas tran vin_bs find v(vdiff) at=$&tboot
    meas tran vin_tg find v(vdiff) at=$&tplain
    meas tran vsb find v(held_bs) at=$&theld
    meas tran vst find v(held_tg) at=$&theld
    echo "sample boot $&k time_s $&tboot input_v $&vin_bs plates_v $&vsb"
    echo "sample plain $&k time_s $&tplain input_v $&vin_tg plates_v $&vst"
    let k = k + 1
  end
end
.endc
.end
