moorgainstage input-referred noise testbench
* ---------------------------------------------------------------------------
* noise.sp  input-referred noise from .noise and kT/C
* ---------------------------------------------------------------------------

* The figure is an estimate. ngspice has no periodic noise analysis and its
* devices are silent in transient, so the amplify phase is a .noise of the
* held p2 configuration and the sample phase is the kT/C of the top plates.

.param period = 200n
.param code   = 32

.include spice/moorgainstage.spice
.include benches/common/fixture.spice

Vdd        vdd    0      {vdd}

* clock from p1 at t = 0, and a level source that holds it in either phase
* for the operating points
Vclk       clkp   0      pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})
Vclklevel  clks   clkp   0

* mid-scale input, also the .noise input source
Vdiff      vdiff  0      dc 0 ac 1

* AC currents into the top plates, for the capacitance reads
Itopp      0      xdut.topp  dc 0 ac 0
Itopn      0      xdut.topn  dc 0 ac 0

* ---------------------------------------------------------------------------
* Hold paths
* ---------------------------------------------------------------------------

.param rplate   = 100k
.param rcontrol = 1G

* hold levels of the charge-held nodes
Vleveltopp    leveltopp    0  0
Vleveltopn    leveltopn    0  0
Vlevelbotp1   levelbotp1   0  0
Vlevelbotn1   levelbotn1   0  0
Vlevelcm1     levelcm1     0  0
Vlevelcm2     levelcm2     0  0

* transient levels of the nodes that the servos regulate
Vtargetvoutp  targetvoutp  0  0
Vtargetvoutn  targetvoutn  0  0
Vtargeto1p    targeto1p    0  0
Vtargeto1n    targeto1n    0  0

* capacitive feedback factor, refined from the operating point
Vfeedback     feedback     0  0.43

* Noiseless hold paths, opened during the transient. The plates are reset
* every period, which for slow currents acts like a resistor of T/C, about
* 100 kOhm. Through 1 GOhm the shot noise of the input-pair gate leakage at
* 125 C would add tens of uV below 10 kHz that the sampled circuit never
* sees, and 1 GOhm cannot hold the 20 nA of junction leakage on the C1 plates.
Rholdtopp     xdut.topp    holdtopp     {rplate}    noisy=0
Rholdtopn     xdut.topn    holdtopn     {rplate}    noisy=0
Rholdbotp1    xdut.botp1   levelbotp1   {rplate}    noisy=0
Rholdbotn1    xdut.botn1   levelbotn1   {rplate}    noisy=0
Rholdcm1      xdut.cm1     holdcm1      {rcontrol}  noisy=0
Rholdcm2      xdut.cm2     holdcm2      {rcontrol}  noisy=0

* The capacitors are open at DC, so the differential loop and both
* common-mode loops are open, and microvolts at a held node rail the outputs.
* Servos on the hold levels close these loops at DC. The top-plate servo
* feeds back the capacitive feedback factor, so the noise gain does not
* change where the hold path takes over from the capacitors. The control
* nodes see switch leakage far below 1 GOhm, hence the high gain there.
Bholdtopp     holdtopp     0  V = v(leveltopp) + 0.5*v(feedback)*(v(voutp) - v(voutn) - v(targetvoutp) + v(targetvoutn))
Bholdtopn     holdtopn     0  V = v(leveltopn) - 0.5*v(feedback)*(v(voutp) - v(voutn) - v(targetvoutp) + v(targetvoutn))
Bholdcm1      holdcm1      0  V = v(levelcm1) + 500*(v(xdut.o1p) + v(xdut.o1n) - v(targeto1p) - v(targeto1n))
Bholdcm2      holdcm2      0  V = v(levelcm2) + 500*(v(voutp) + v(voutn) - v(targetvoutp) - v(targetvoutn))

* reltol 3e-4 and a 2 ns step limit in place of 1e-4 and 1 ns, compared once
* with the long form (design review, section Run times)
* ngspice 45 runs no .noise under KLU, so Sparse is selected in case KLU is set
* truncation tolerance 60 in place of 7, about half the CPU, compared once
* with the default on the sign-off run of commit 44a81cf (design review,
* section Run times)
.options method=gear reltol=3e-4 trtol=60 sparse

* .noise writes nothing unless its own vectors are saved as well
.save v(vdd) v(voutp) v(voutn) v(xdut.o1p) v(xdut.o1n) v(xdut.topp) v(xdut.topn)
+ v(vinp) v(vinps) v(vinn) v(vinns)
+ v(xdut.botp1) v(xdut.botn1) v(xdut.cm1) v(xdut.cm2)
+ onoise_spectrum inoise_spectrum onoise_total inoise_total

.csparam period   = {period}
.csparam rplate   = {rplate}
.csparam rcontrol = {rcontrol}

.control

* results outlive the analysis plots in the constant plot
let supply          = vector(1)
let sampleheld      = vector(10)
let amplifyheld     = vector(10)
let level           = vector(6)
let sampledistance  = vector(1)
let amplifydistance = vector(1)
let leakage         = vector(1)
let amplify_uvrms   = vector(1)
let capacitance     = vector(4)
let sample_uvrms    = vector(1)

* ---------------------------------------------------------------------------
* Settling transient
* ---------------------------------------------------------------------------

foreach hold rholdtopp rholdtopn rholdbotp1 rholdbotn1 rholdcm1 rholdcm2
  alter $hold = 1e15
end

* 30 periods, ending 1 ns before the clock edge that ends p2
let tsample = 30.5*period - 1n
let tamplify = 31*period - 1n
* 1 ns output grid for the levels below, steps of at most 2 ns
tran 1n $&tamplify 0 2n

* levels at the end of p1 and of p2, on a 1 ns grid
let supply[0] = v(vdd)[0]
linearize v(xdut.topp) v(xdut.topn) v(xdut.botp1) v(xdut.botn1) v(xdut.cm1) v(xdut.cm2) v(voutp) v(voutn) v(xdut.o1p) v(xdut.o1n)
let first = floor(tsample/1n + 0.5)
let last = length(v(voutp)) - 1
let k = 0
foreach node xdut.topp xdut.topn xdut.botp1 xdut.botn1 xdut.cm1 xdut.cm2 voutp voutn xdut.o1p xdut.o1n
  let sampleheld[k] = v($node)[first]
  let amplifyheld[k] = v($node)[last]
  let k = k + 1
end

foreach hold rholdtopp rholdtopn rholdbotp1 rholdbotn1
  alter $hold = $&rplate
end
foreach hold rholdcm1 rholdcm2
  alter $hold = $&rcontrol
end

* ---------------------------------------------------------------------------
* Sample phase, clock high
* ---------------------------------------------------------------------------

alter vclklevel dc = 0
let k = 0
foreach source vleveltopp vleveltopn vlevelbotp1 vlevelbotn1 vlevelcm1 vlevelcm2 vtargetvoutp vtargetvoutn vtargeto1p vtargeto1n
  let value = sampleheld[k]
  alter $source dc = $&value
  let k = k + 1
end
op

let k = 0
foreach node xdut.topp xdut.topn xdut.botp1 xdut.botn1 xdut.cm1 xdut.cm2 voutp voutn xdut.o1p xdut.o1n
  let distance = abs(v($node) - sampleheld[k])*1000
  if distance > sampledistance
    let sampledistance[0] = distance
  end
  let k = k + 1
end
echo "sample operating point lies $&sampledistance mV from the transient"

* In p1 the top plates are held by the vcmi switch, not by the OTA, and the
* reset state of the OTA is lost when the loop settles in p2. Only the
* thermal charge kT(C1 + C2 + Cp) that each top plate holds when p1a falls
* reaches the output.
* The capacitances are read electrically, so the read survives extraction.
* Opposite 1 MHz currents into the two top plates leave vcmi and the OTA tail
* at AC ground, so each plate sees its vcmi switch as a conductance and the
* imaginary part of its admittance is the whole top-plate capacitance. The
* part of that current that leaves through the input source is the sampling
* capacitance C1 + C2.
alter @vdiff[acmag] = 0
alter @itopp[acmag] = 1
alter @itopn[acmag] = 1
alter @itopn[acphase] = 180
ac lin 1 1meg 1meg
let capacitance[0] = imag(1/v(xdut.topp))/(2*pi*1e6)
let capacitance[1] = imag(-1/v(xdut.topn))/(2*pi*1e6)
let capacitance[2] = imag(((v(vinp) - v(vinps))/100)/v(xdut.topp))/(2*pi*1e6)
let capacitance[3] = imag(((v(vinn) - v(vinns))/100)/v(xdut.topn))/(2*pi*1e6)
alter @itopp[acmag] = 0
alter @itopn[acmag] = 0
alter @vdiff[acmag] = 1

let kelvin = @rholdtopp[temp] + 273.15
let sample_var = boltz*kelvin*(capacitance[0] + capacitance[1])/((capacitance[2] + capacitance[3])/2)^2
let sample_uvrms[0] = sqrt(sample_var)*1e6
let cs_ff = (capacitance[2] + capacitance[3])/2*1e15
let cp_ff = (capacitance[0] + capacitance[1])/2*1e15 - cs_ff
echo "sampling capacitance $&cs_ff fF and top-plate parasitic $&cp_ff fF per side at $&kelvin K"

* ---------------------------------------------------------------------------
* Amplify phase, clock low
* ---------------------------------------------------------------------------

let k = 0
foreach source vleveltopp vleveltopn vlevelbotp1 vlevelbotn1 vlevelcm1 vlevelcm2 vtargetvoutp vtargetvoutn vtargeto1p vtargeto1n
  let value = amplifyheld[k]
  alter $source dc = $&value
  if k < 6
    let level[k] = value
  end
  let k = k + 1
end

let low = -supply
alter vclklevel dc = $&low
op
* C2 is one of the two equal units of the sampling capacitance
let beta = (capacitance[2]/2)/capacitance[0]
alter vfeedback dc = $&beta
echo "capacitive feedback factor $&beta"

* Leakage moves the plates off their transient levels, so the hold levels
* are stepped until each plate sits at its transient value.
repeat 6
  op
  let worst = 0
  let k = 0
  foreach node xdut.topp xdut.topn xdut.botp1 xdut.botn1
    let miss = amplifyheld[k] - v($node)
    if abs(miss) > worst
      let worst = abs(miss)
    end
    let level[k] = level[k] + miss
    let k = k + 1
  end
  let k = 0
  foreach source vleveltopp vleveltopn vlevelbotp1 vlevelbotn1
    let value = level[k]
    alter $source dc = $&value
    let k = k + 1
  end
  if worst < 1e-4
    break
  end
end
op

* distance from the transient over the held nodes and the outputs
let k = 0
foreach node xdut.topp xdut.topn xdut.botp1 xdut.botn1 xdut.cm1 xdut.cm2 voutp voutn xdut.o1p xdut.o1n
  let distance = abs(v($node) - amplifyheld[k])*1000
  if distance > amplifydistance
    let amplifydistance[0] = distance
  end
  if k < 4
    let current = abs(level[k] - amplifyheld[k])/rplate*1e9
    if current > leakage
      let leakage[0] = current
    end
  end
  let k = k + 1
end
echo "amplify operating point lies $&amplifydistance mV from the transient"
echo "hold paths carry up to $&leakage nA of leakage"

* The output is sampled at the end of p2, so its whole integrated noise
* counts, referred to the input through the gain of 2.
noise v(voutp,voutn) vdiff dec 20 10 10g
let amplify_uvrms[0] = onoise_total/2*1e6

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let op_distance_mv = amplifydistance
if sampledistance > op_distance_mv
  let op_distance_mv = sampledistance
end
echo "op_distance_mv = $&op_distance_mv"
if op_distance_mv > 10
  echo "error: operating point more than 10 mV from the transient"
  quit 1
end

let input_uvrms = sqrt(sample_uvrms^2 + amplify_uvrms^2)
echo "sample_uvrms = $&sample_uvrms"
echo "amplify_uvrms = $&amplify_uvrms"
echo "input_uvrms = $&input_uvrms"
.endc
.end
