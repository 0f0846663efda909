trimdac step over temperature
* ---------------------------------------------------------------------------
* trimdac_temp.sp  input-referred trim step at -40, 27 and 125 C
* ---------------------------------------------------------------------------

* supply and bias sink
V1        vdd       0         {vdd}
IBT       ibt       0         10u
RBT       ibt       0         10meg

* trim code, static levels through 100 Ohm
VT5       t5        0         0
VT4       t4        0         0
VT3       t3        0         0
VT2       t2        0         0
VT1       t1        0         0
VT0       t0        0         0
RT5       t5        trim5     100
RT4       t4        trim4     100
RT3       t3        trim3     100
RT2       t2        trim2     100
RT1       t1        trim1     100
RT0       t0        trim0     100

* folding nodes at the OTA's level, 0.17 to 0.23 V over the corners
VOP       ioutp     0         0.2
VON       ioutn     0         0.2
* common-mode replica at a nominal-control level
VCM       icm       0         0.8

XDAC vdd 0 ibt trim5 trim4 trim3 trim2 trim1 trim0 ioutp ioutn icm trimdac
+    wpair=160u lpair=0.25u

* ---------------------------------------------------------------------------
* Input pair device at 75 uA
* ---------------------------------------------------------------------------

* half the tail, gate at vcmi, bulk at vdd and drain at the folding level
IPAIR     0         source    75u
VGATE     gate      0         {vdd/4}
VDRAIN    drain     0         0.2
XMPAIR    drain     gate      source    vdd     sg13_lv_pmos w=160u l=0.25u ng=16
* two copies on that source, gates 0.5 mV either side of vcmi
ECOPY     copy      0         source    0       1
VGLOW     gatelow   gate      -0.5m
VGHIGH    gatehigh  gate      0.5m
VDLOW     drainlow  0         0.2
VDHIGH    drainhigh 0         0.2
XMLOW     drainlow  gatelow   copy      vdd     sg13_lv_pmos w=160u l=0.25u ng=16
XMHIGH    drainhigh gatehigh  copy      vdd     sg13_lv_pmos w=160u l=0.25u ng=16

.control

* supply level for the code inputs
op
let high = v(vdd)
set level = "$&high"

* Results live in the const plot, because every op below starts from an empty
* plot list. A failed op then leaves no i(vop), and the run stops on an error
* rather than reusing the last temperature's currents.
setplot const
compose temps values -40 27 125
let steps = vector(3)
let gms = vector(3)
let k = 0
while k < 3
  let t = temps[k]
  option temp = $&t

  * code 31
  alter vt5 dc = 0
  alter vt4 dc = $level
  alter vt3 dc = $level
  alter vt2 dc = $level
  alter vt1 dc = $level
  alter vt0 dc = $level
  destroy all
  op
  let diff = i(vop) - i(von)
  set diff31 = "$&diff"

  * code 32, and the pair's gm
  alter vt5 dc = $level
  alter vt4 dc = 0
  alter vt3 dc = 0
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
  destroy all
  op
  let gm = (i(vdlow) - i(vdhigh)) / 1m
  let gms[k] = gm
  let steps[k] = 1e3 * (i(vop) - i(von) - $diff31) / gm
  let k = k + 1
end

* figures
let step_cold_mv = steps[0]
let step_mv = steps[1]
let step_hot_mv = steps[2]
let gm_cold_ms = gms[0] * 1e3
let gm_ms = gms[1] * 1e3
let gm_hot_ms = gms[2] * 1e3
let step_spread_pct = 100 * vecmax(abs(steps / steps[1] - 1))
echo "step_cold_mv = $&step_cold_mv"
echo "step_mv = $&step_mv"
echo "step_hot_mv = $&step_hot_mv"
echo "gm_cold_ms = $&gm_cold_ms"
echo "gm_ms = $&gm_ms"
echo "gm_hot_ms = $&gm_hot_ms"

* The spread is printed only when the temperature reached the pair, seen as
* gm falling from -40 to 125 C at a fixed 75 uA.
if gms[0] > gms[1] & gms[1] > gms[2]
  echo "step_spread_pct = $&step_spread_pct"
else
  echo "Error: the pair's gm did not move with the temperature"
end
.endc
.end
