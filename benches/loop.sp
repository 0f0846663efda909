moorgainstage loop-gain testbench
* ---------------------------------------------------------------------------
* loop.sp  amplify-phase loop gains and phase margins
* ---------------------------------------------------------------------------

.param period    = 200n
* 15 warm-up periods read 0.24 degrees more margin than 30 at ff_hot
.param warm      = 15
.param code      = 32

* ---------------------------------------------------------------------------
* Probed top level
* ---------------------------------------------------------------------------

* This copy must follow spice/moorgainstage.spice. It differs only in the
* loop probes at the OTA outputs and the CMFB controls.

.subckt moorgainstage_probed vdd vss vinp vinn voutp voutn clk ibias
+ trim5 trim4 trim3 trim2 trim1 trim0

* clock, references and bias
XCLK   vdd vss clk p1a p1 p1b p2 p2b                        clkgen
XREF   vdd vss vocm vcmi                                    refgen
XBIAS  vdd vss ibias ibt btail bncas bpcas vrep vnom1 vnom2 vcmi foldr bias

* switches on both sides of the array
XSW    vdd vss vinp vinn botp1 botp2 botn1 botn2 voutp voutn p1 p1b p2 p2b
+      switches
XTOP   vdd vss topp topn vcmi o1p o1n p1a p1 p1b            topplate

* core
XCAP   topp topn botp1 botp2 botn1 botn2 vss                caparray

* estimated wire loads between the blocks
CWTP   topp   vss  20f
CWTN   topn   vss  20f
CWB1P  botp1  vss  15f
CWB2P  botp2  vss  15f
CWB1N  botn1  vss  15f
CWB2N  botn2  vss  15f

CWP1A  p1a    vss  30f
CWP1   p1     vss  60f
CWP1B  p1b    vss  60f
CWP2   p2     vss  50f
CWP2B  p2b    vss  50f
CWOP   voutp  vss  20f
CWON   voutn  vss  20f

XOTA   vdd vss topn topp otap otan o1p o1n foldp foldn cm1 cm2
+      btail ibias bncas bpcas                              ota
XCMO   vdd vss voutp voutn ctrl2 vocm vnom2 p1 p1b p2 p2b   cmfb
XCM1   vdd vss o1p o1n ctrl1 vrep vnom1 p1 p1b p2 p2b       cmfb

* trim, higher code moves the output offset up
XDAC   vdd vss ibt trim5 trim4 trim3 trim2 trim1 trim0 foldn foldp foldr trimdac
+      wpair=160u lpair=0.25u

* loop probes, driver side first
Vloopp otap  voutp  dc 0 ac 0
Vloopn otan  voutn  dc 0 ac 0
Vcm2   ctrl2 cm2    dc 0 ac 0
Vcm1   ctrl1 cm1    dc 0 ac 0
Iloopp 0     otap   dc 0 ac 0
Iloopn 0     otan   dc 0 ac 0
Icm2   0     ctrl2  dc 0 ac 0
Icm1   0     ctrl1  dc 0 ac 0

.ends moorgainstage_probed

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------

.include benches/common/sources.spice

XDUT   vdd 0 vinp vinn voutp voutn clk ibias trim5 trim4 trim3 trim2 trim1 trim0
+      moorgainstage_probed

* ---------------------------------------------------------------------------
* Drive
* ---------------------------------------------------------------------------

Vdd    vdd    0      {vdd}

* The operating point and the ac runs take the dc value, which is the p2
* level, while the transient follows the pulse, which starts in p1.
Vclk   clks   0      dc 0 pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})

* mid-scale input
Vdiff  vdiff  0      0

* ---------------------------------------------------------------------------
* Hold paths
* ---------------------------------------------------------------------------

* Nodes that only charge holds in p2, each held through 1 GOhm from a
* source that the control section sets from the end of the transient
Rhtopp   xdut.topp   htopp   1G noisy=0
Rhtopn   xdut.topn   htopn   1G noisy=0
Rhbotp1  xdut.botp1  hbotp1  1G noisy=0
Rhbotn1  xdut.botn1  hbotn1  1G noisy=0
Rhctrl1  xdut.ctrl1  hctrl1  1G noisy=0
Rhctrl2  xdut.ctrl2  hctrl2  1G noisy=0
Vhtopp   htopp       stopp   0
Vhtopn   htopn       stopn   0
Vhbotp1  hbotp1      0       0
Vhbotn1  hbotn1      0       0
Vhctrl1  hctrl1      sctrl1  0
Vhctrl2  hctrl2      sctrl2  0

* With fixed holds every loop is open at DC, and 60 dB or more of gain rails
* the outputs on a few microvolts of hold error. These terms give each hold
* the DC feedback that the capacitors give in p2, so the operating point
* settles where the transient ended.
Bhtopp   stopp   0  v = 0.25*(v(voutp) - v(voutn))
Bhtopn   stopn   0  v = 0.25*(v(voutn) - v(voutp))
Bhctrl2  sctrl2  0  v = 0.25*(v(voutp) + v(voutn))
Bhctrl1  sctrl1  0  v = 0.25*(v(xdut.o1p) + v(xdut.o1n))

* Starting guesses, set from the end of the transient. Without them Newton
* diverges at ss_cold, and its fallback cannot settle 1 GOhm holds.
.param guess_p1a=0 guess_p1=0 guess_p1b=0 guess_p2=0 guess_p2b=0 guess_vocm=0
+ guess_vcmi=0 guess_ibt=0 guess_btail=0 guess_bncas=0 guess_bpcas=0
+ guess_vrep=0 guess_vnom1=0 guess_vnom2=0 guess_botp1=0 guess_botp2=0
+ guess_botn1=0 guess_botn2=0 guess_topp=0 guess_topn=0 guess_otap=0
+ guess_otan=0 guess_o1p=0 guess_o1n=0 guess_foldp=0 guess_foldn=0 guess_cm1=0
+ guess_cm2=0 guess_ctrl1=0 guess_ctrl2=0
.nodeset v(xdut.p1a)={guess_p1a} v(xdut.p1)={guess_p1} v(xdut.p1b)={guess_p1b}
+ v(xdut.p2)={guess_p2} v(xdut.p2b)={guess_p2b} v(xdut.vocm)={guess_vocm}
+ v(xdut.vcmi)={guess_vcmi} v(xdut.ibt)={guess_ibt}
+ v(xdut.btail)={guess_btail} v(xdut.bncas)={guess_bncas}
+ v(xdut.bpcas)={guess_bpcas} v(xdut.vrep)={guess_vrep}
+ v(xdut.vnom1)={guess_vnom1} v(xdut.vnom2)={guess_vnom2}
+ v(xdut.botp1)={guess_botp1} v(xdut.botp2)={guess_botp2}
+ v(xdut.botn1)={guess_botn1} v(xdut.botn2)={guess_botn2}
+ v(xdut.topp)={guess_topp} v(xdut.topn)={guess_topn}
+ v(xdut.otap)={guess_otap} v(xdut.otan)={guess_otan} v(xdut.o1p)={guess_o1p}
+ v(xdut.o1n)={guess_o1n} v(xdut.foldp)={guess_foldp}
+ v(xdut.foldn)={guess_foldn} v(xdut.cm1)={guess_cm1} v(xdut.cm2)={guess_cm2}
+ v(xdut.ctrl1)={guess_ctrl1} v(xdut.ctrl2)={guess_ctrl2}

* reltol 3e-4 and a 2 ns step limit in place of 1e-4 and 1 ns, compared once
* with the long form (design review, section Run times)
* truncation tolerance 60 in place of 7, about half the CPU, compared once
* with the default on the sign-off run of commit 44a81cf (design review,
* section Run times)
.options method=gear reltol=3e-4 trtol=60
.save v(voutp) v(voutn) v(vdd) v(xdut.p1a) v(xdut.p1) v(xdut.p1b) v(xdut.p2)
+ v(xdut.p2b) v(xdut.vocm) v(xdut.vcmi) v(xdut.ibt) v(xdut.btail)
+ v(xdut.bncas) v(xdut.bpcas) v(xdut.vrep) v(xdut.vnom1) v(xdut.vnom2)
+ v(xdut.botp1) v(xdut.botp2) v(xdut.botn1) v(xdut.botn2) v(xdut.topp)
+ v(xdut.topn) v(xdut.otap) v(xdut.otan) v(xdut.o1p) v(xdut.o1n) v(xdut.foldp)
+ v(xdut.foldn) v(xdut.cm1) v(xdut.cm2) v(xdut.ctrl1) v(xdut.ctrl2) v(htopp)
+ v(htopn) v(hbotp1) v(hbotn1) v(hctrl1) v(hctrl2) i(v.xdut.vloopp)
+ i(v.xdut.vloopn) i(v.xdut.vcm1) i(v.xdut.vcm2)

.csparam period = {period}
.csparam warm = {warm}

.control
set held = ( topp topn botp1 botn1 ctrl1 ctrl2 )
set guessed = ( p1a p1 p1b p2 p2b vocm vcmi ibt btail bncas bpcas vrep vnom1 vnom2 botp1 botp2 botn1 botn2 topp topn otap otan o1p o1n foldp foldn cm1 cm2 ctrl1 ctrl2 )
set sweep = ( dec 40 10k 5g )

* ---------------------------------------------------------------------------
* Settling transient
* ---------------------------------------------------------------------------

* holds open
foreach node $held
  alter rh{$node} = 1e15
end

* ends three quarters into the p2 phase of the last period
let tstop = (warm + 0.875)*period
tran 2n $&tstop
let last = length(time) - 1
let end_voutp = v(voutp)[last]
let end_voutn = v(voutn)[last]
foreach node $held
  let end_{$node} = v(xdut.{$node})[last]
  let feedback_{$node} = v(h{$node})[last]
end
foreach node $guessed
  let guess = v(xdut.{$node})[last]
  alterparam guess_{$node} = $&guess
end

* kept in the const plot, which every later plot can read
set tranplot = $curplot
setplot const
let end_voutp = {$tranplot}.end_voutp
let end_voutn = {$tranplot}.end_voutn
foreach node $held
  let end_{$node} = {$tranplot}.end_{$node}
  let feedback_{$node} = {$tranplot}.feedback_{$node}
end
setplot $tranplot

* ---------------------------------------------------------------------------
* Amplify-phase loops
* ---------------------------------------------------------------------------

* reset takes up the guesses and restores the netlist values
reset

* Operating point in p2, first through 1 kOhm holds. Gate leakage of
* some 50 pA would drop tens of millivolts across 1 GOhm, so each source
* is then raised by the drop that its node's leakage makes there.
foreach node $held
  alter rh{$node} = 1k
  alter vh{$node} dc = end_{$node} - feedback_{$node}
end
op
foreach node $held
  let drop = (v(h{$node}) - v(xdut.{$node}))*(1e9 - 1e3)/1e3
  alter rh{$node} = 1G
  alter vh{$node} dc = end_{$node} - feedback_{$node} + drop
end
op

let distance = max(abs(v(voutp) - end_voutp), abs(v(voutn) - end_voutn))
foreach node $held
  let distance = max(distance, abs(v(xdut.{$node}) - end_{$node}))
end
let distance_mv = distance*1000
echo "op_distance_mv = $&distance_mv"
if distance_mv > 10
  echo "Error: the operating point lies $&distance_mv mV from the transient, more than 10 mV"
  quit 1
end

* Each loop is measured by the two-run method. Run 1 drives the probe
* voltage source and run 2 the probe current source, both at unit size,
* and T = -1/(1 - 1/(2*(iv1*vx2 - vx1*iv2) + vx1 + iv2)). The
* differential loop is driven in opposite signs at the two outputs and
* its half-circuit quantities are used.

* differential loop
alter @v.xdut.vloopp[acmag] = 1
alter @v.xdut.vloopn[acmag] = 1
alter @v.xdut.vloopn[acphase] = 180
ac $sweep
let vx = (v(xdut.otap) - v(xdut.otan))/2
let iv = (i(v.xdut.vloopp) - i(v.xdut.vloopn))/2
set runone = $curplot
alter @v.xdut.vloopp[acmag] = 0
alter @v.xdut.vloopn[acmag] = 0
alter @i.xdut.iloopp[acmag] = 1
alter @i.xdut.iloopn[acmag] = 1
alter @i.xdut.iloopn[acphase] = 180
ac $sweep
let vx = (v(xdut.otap) - v(xdut.otan))/2
let iv = (i(v.xdut.vloopp) - i(v.xdut.vloopn))/2
let t = -1/(1 - 1/(2*({$runone}.iv*vx - {$runone}.vx*iv) + {$runone}.vx + iv))
set tplot = $curplot
setplot const
let freq = real({$tplot}.frequency)
let t_diff = {$tplot}.t
setplot $tplot
alter @i.xdut.iloopp[acmag] = 0
alter @i.xdut.iloopn[acmag] = 0

* common-mode loops, broken at each CMFB control output
foreach side 2 1
  alter @v.xdut.vcm{$side}[acmag] = 1
  ac $sweep
  let vx = v(xdut.ctrl{$side})
  let iv = i(v.xdut.vcm{$side})
  set runone = $curplot
  alter @v.xdut.vcm{$side}[acmag] = 0
  alter @i.xdut.icm{$side}[acmag] = 1
  ac $sweep
  let vx = v(xdut.ctrl{$side})
  let iv = i(v.xdut.vcm{$side})
  let t = -1/(1 - 1/(2*({$runone}.iv*vx - {$runone}.vx*iv) + {$runone}.vx + iv))
  set tplot = $curplot
  setplot const
  let t_cm{$side} = {$tplot}.t
  setplot $tplot
  alter @i.xdut.icm{$side}[acmag] = 0
end

* ---------------------------------------------------------------------------
* Unity-gain crossings
* ---------------------------------------------------------------------------

* Gain and phase are interpolated linearly in log frequency, and the phase
* at a crossing is taken between -360 and 0 degrees. Every falling crossing
* is taken and the worst margin kept.
setplot const
foreach loop diff cm2 cm1
  let gain = db(t_{$loop})
  let phase = 180/pi*cph(t_{$loop})
  let points = length(freq)

  let crossings = 0
  let margin = 360
  let unity = 0
  let index = 1
  while index < points
    if gain[index - 1] >= 0 and gain[index] < 0
      let share = gain[index - 1]/(gain[index - 1] - gain[index])
      let logf = log10(freq[index - 1]) + share*(log10(freq[index]) - log10(freq[index - 1]))
      let lag = phase[index - 1] + share*(phase[index] - phase[index - 1])
      let at = 180 + lag - 360*ceil(lag/360)
      if at < margin
        let margin = at
        let unity = 10^logf
      end
      let crossings = crossings + 1
    end
    let index = index + 1
  end
  if crossings = 0
    echo "Error: loop $loop has no unity-gain crossing in the sweep"
    quit 1
  end

  let ugf_mhz = unity/1e6
  let lowgain = gain[0]
  let lowphase = phase[0]
  echo "pm_{$loop}_deg = $&margin"
  echo "ugf_{$loop}_mhz = $&ugf_mhz"
  echo "loop $loop crossings $&crossings, $&lowgain dB and $&lowphase degrees at 10 kHz"
  let pm_{$loop} = margin
end

let pm_cm_deg = min(pm_cm1, pm_cm2)
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
