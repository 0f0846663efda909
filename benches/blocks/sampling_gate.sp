input gate on-resistance and plate capacitance for the model
* ---------------------------------------------------------------------------
* sampling_gate.sp  input gate against level, plates of one side
* ---------------------------------------------------------------------------

.param period = 200n
.param dv     = 10m
.param dlevel = 25m
* the drawn switches reach their boost in the fourth period from discharged
* capacitors at ss_cold, one period later than the schematic
.param first  = 4

.include spice/switches.spice
.include spice/topplate.spice
.include spice/caparray.spice
.include spice/clkgen.spice
.include spice/refgen.spice

* ---------------------------------------------------------------------------
* Plain network for the plate capacitance
* ---------------------------------------------------------------------------

* The bootstrapped gates conduct only with the clock running, so the plates
* are read through transmission gates of the former size, held closed. The
* amplify gates load the plates as in the macro.
.subckt plaingate a b en enb vdd vss
XMN     a      en   b      vss  sg13_lv_nmos  w=64u   l=0.13u  ng=32
XMP     a      enb  b      vdd  sg13_lv_pmos  w=80u   l=0.13u  ng=40
.ends plaingate

Vdd    vdd    0      {vdd}
Vmid   mid    0      {vdd/2}
Von    on     0      {vdd}
Voff   off    0      0
Vdiff  vdiff  0      dc 0 ac 1

XREF   vdd    0      vocm      vcmi      refgen
BINP   vinps  0      v = v(vdd)/2 + v(vdiff)/2
BINN   vinns  0      v = v(vdd)/2 - v(vdiff)/2
RINP   vinps  vinp   100
VCAP   vinp   vin    0
RINN   vinns  vinn   100
XG1P   vin    botp1  on   off  vdd  0  plaingate
XG2P   vin    botp2  on   off  vdd  0  plaingate
XG1N   vinn   botn1  on   off  vdd  0  plaingate
XG2N   vinn   botn2  on   off  vdd  0  plaingate
XMA1N  botp1  off    botn1  0    sg13_lv_nmos  w=250u  l=0.13u  ng=125
XMA1P  botp1  on     botn1  vdd  sg13_lv_pmos  w=250u  l=0.13u  ng=125
XMA2PN botp2  off    mid    0    sg13_lv_nmos  w=250u  l=0.13u  ng=125
XMA2PP botp2  on     mid    vdd  sg13_lv_pmos  w=250u  l=0.13u  ng=125
XMA2NN botn2  off    mid    0    sg13_lv_nmos  w=250u  l=0.13u  ng=125
XMA2NP botn2  on     mid    vdd  sg13_lv_pmos  w=250u  l=0.13u  ng=125
XTOP   vdd 0 topp topn vcmi mid mid on on off  topplate
XCAP   topp topn botp1 botp2 botn1 botn2 0  caparray
CWB1P  botp1  0      15f
CWB2P  botp2  0      15f
CWB1N  botn1  0      15f
CWB2N  botn2  0      15f

* ---------------------------------------------------------------------------
* On-resistance of one bootstrapped gate
* ---------------------------------------------------------------------------

* staircase of levels, one step per period in p2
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

* The boost exists only while the clock runs, so the levels are held through
* each sample phase of a transient instead of a DC sweep. Every plate sits at
* the level less dv through a probe, so no amplify gate carries current.
Vclk   clks   0      pulse({vdd} 0 {period/2} 100p 100p {period/2-100p} {period})
RCLK   clks   clk    50
XCLK   vdd 0 clk p1a p1 p1b p2 p2b  clkgen
BRIN   rin    0      v = v(vdd)/2 + v(stair) + {dv}/2
BROUT  rout   0      v = v(vdd)/2 + v(stair) - {dv}/2
VRON   rout   ron    0
XSW    vdd 0 rin rin ron rout rout rout rout rout p1 p1b p2 p2b  switches
CWP1   p1     0      60f
CWP1B  p1b    0      60f

.options method=gear reltol=1e-4
.save v(vdd) i(vron) i(vcap)

.csparam period = {period}
.csparam dv = {dv}
.csparam dlevel = {dlevel}
.csparam first = {first}

.control
* plate capacitance of one side at the operating point
ac lin 1 1meg 1meg
let cap_plain_ff = abs(imag(vcap#branch) / (2 * pi * 1e6 * 0.5) * 1e15)
echo "plate_cap_plain_ff = $&cap_plain_ff"

let tstop = (first + 15)*period
tran 2n $&tstop 0 2n

* on-resistance of the gate, read through the middle of p1
let j = 0
while j < 15
  let tfrom = (first + j)*period + 40n
  let tto = (first + j)*period + 80n
  let level = (j - 7)*dlevel
  meas tran iboot avg vron#branch from=$&tfrom to=$&tto
  let ronboot = -dv/iboot
  echo "ron boot $&j level_v $&level ohm $&ronboot"
  let j = j + 1
end
.endc
.end
