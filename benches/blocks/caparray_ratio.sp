caparray gain error from the C1 to C2 ratio of each side
* ---------------------------------------------------------------------------
* caparray_ratio.sp  gain error set by the capacitor array
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Array and its drive
* ---------------------------------------------------------------------------
XCAP topp topn botp1 botp2 botn1 botn2 vss caparray
Vss vss 0 0

* Each top plate sits at the OTA input, which is a virtual ground in the
* amplify phase, so an AC-grounded source there reads the charge moved.
* Top-plate capacitance to vss draws no current from it, as in the stage.
Vtopp topp 0 dc {vdd/4} ac 0
Vtopn topn 0 dc {vdd/4} ac 0

* bottom plates from low impedance, driven differentially
Vbotp1 botp1 0 dc {vdd/2} ac 1 0
Vbotn1 botn1 0 dc {vdd/2} ac 1 180
Vbotp2 botp2 0 dc {vdd/2} ac 0 0
Vbotn2 botn2 0 dc {vdd/2} ac 0 180

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

* C1 is read with botp1 at +1 V and botn1 at -1 V, C2 with botp2 and botn2
* driven the same way and the other pair at AC ground. The imaginary part
* of the top-plate current over 2 pi f is then each unit plus its wiring to
* its bottom plate, less the coupling to the other side's plate, which
* carries the opposite signal in both phases.
.control
save i(vtopp) i(vtopn)
ac lin 1 1meg 1meg
let c1p = imag(i(vtopp)) / (2 * pi * 1e6)
let c1n = -imag(i(vtopn)) / (2 * pi * 1e6)

alter @vbotp1[acmag] = 0
alter @vbotn1[acmag] = 0
alter @vbotp2[acmag] = 1
alter @vbotn2[acmag] = 1
ac lin 1 1meg 1meg
let c2p = imag(i(vtopp)) / (2 * pi * 1e6)
let c2n = -imag(i(vtopn)) / (2 * pi * 1e6)
* the first analysis is plot ac1 in a fresh run
let c1p = ac1.c1p
let c1n = ac1.c1n

* closed-loop gain 1 + C1/C2 against 2, the worse side kept with its sign
let error_p = ((1 + c1p / c2p) / 2 - 1) * 100
let error_n = ((1 + c1n / c2n) / 2 - 1) * 100
let gain_error_pct = error_p
if abs(error_n) > abs(error_p)
  let gain_error_pct = error_n
end

let c1p_ff = c1p * 1e15
let c2p_ff = c2p * 1e15
let c1n_ff = c1n * 1e15
let c2n_ff = c2n * 1e15
echo "c1p_ff = $&c1p_ff"
echo "c2p_ff = $&c2p_ff"
echo "c1n_ff = $&c1n_ff"
echo "c2n_ff = $&c2n_ff"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
