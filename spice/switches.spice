* ---------------------------------------------------------------------------
* switches.spice  bottom-plate switches of the capacitor array
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bootstrapped input gate
* ---------------------------------------------------------------------------

* The boost capacitor is charged to vdd while the gate is open and is then
* stacked on the input, so the switch sees a constant Vgs while it tracks.
* The gate node rises above vdd only while the channel of the switch is
* formed, and no PMOS well has to follow the boost node below vdd.
.subckt bootgate in out release late pumpup pairup vdd vss
XMS    out   gate   in    vss  sg13_lv_nmos w=64u l=0.13u ng=32  $ 2 um fingers, 0.2 kOhm with the boost at ss_cold
XMT    in    gate   low   vss  sg13_lv_nmos w=4u  l=0.13u ng=2   $ holds the boost capacitor on the input
XMG    high  lift   gate  high sg13_lv_pmos w=8u  l=0.13u ng=4   $ boost onto the gate, well on the boost node
XML    lift  pairup low   vss  sg13_lv_nmos w=1u  l=0.13u ng=1   $ holds the gate of XMG on the low plate
XMU    lift  pairup vdd   vdd  sg13_lv_pmos w=2u  l=0.13u ng=1   $ holds XMG off until pairup, so p1 cannot kick lift above vdd
XMK    gate  vdd    knee  vss  sg13_lv_nmos w=8u  l=0.13u ng=4   $ cascode, four times XMD, so knee stays up while the gate falls
XMD    knee  release vss  vss  sg13_lv_nmos w=2u  l=0.13u ng=1   $ releases the gate one gate delay after pairup falls
XMH    knee  release vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1  $ holds knee at vdd while closed, so XMK never sees the whole boost
XMR    low   late   vss   vss  sg13_lv_nmos w=16u l=0.13u ng=8   $ holds the low plate near vss while the gate takes its charge
XMC    vdd   pump   high  vss  sg13_lv_nmos w=2u  l=0.13u ng=1   $ recharges the boost node while open
XCB    high  low    cap_cmim w=16.3u l=16.3u                     $ 0.4 pF, about 0.8 vdd of boost with the switch gate

* pump is 2 vdd while open and vdd while closed, so XMC passes the full
* supply without a PMOS whose well would have to follow the boost node
XMPA   vdd   pump   pair  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPB   vdd   pair   pump  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XCPA   pair  pairup cap_cmim w=3.6u l=3.6u                       $ 20 fF, pump about 0.65 vdd above vdd
XCPB   pump  pumpup cap_cmim w=3.6u l=3.6u
.ends bootgate

* ---------------------------------------------------------------------------
* Bottom-plate switches
* ---------------------------------------------------------------------------

.subckt switches vdd vss vinp vinn botp1 botp2 botn1 botn2 voutp voutn p1 p1b p2 p2b
+ wamp=250u

* ---------------------------------------------------------------------------
* Boost sequence
* ---------------------------------------------------------------------------

* When p1b falls, every pump first drops to vdd. About 0.3 ns after p1 rises
* pairup joins each boost capacitor to its switch gate, and about 1.2 ns
* after p1b falls late lets the low plates go from vss to the input. Started
* together, the pump gates sat 1.46 V above the boost nodes, and the low
* plates fell half a volt below vss while the gates took their charge. When
* p1 falls, pairup falls and release rises at once, the low plates return to
* vss about 0.2 ns after p1b rises and the pumps rise again after 0.3 ns. Each
* delay is an inverter with one slow side into a capacitor, so no gate has a
* node that the clock edges can kick beyond the rails.

* pairup, late on p1 rising and early on p1 falling
XMQAP  pairx  p1     vdd    vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XMQAN  pairx  p1     vss    vss sg13_lv_nmos w=0.5u l=0.5u  ng=1     $ about 0.3 ns into the capacitor
XCQA   pairx  vss    cap_cmim w=5.8u l=5.8u                      $ 50 fF, also soaks up the kick of the p1 edge
XMQBN  pairup pairx  vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1     $ small, so its edge kicks the slow input little
XMQBP  pairup pairx  vdd    vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XMQCN  release pairup vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1     $ four 4 um gate pull-downs
XMQCP  release pairup vdd   vdd sg13_lv_pmos w=4u   l=0.13u ng=2

* late, about 1.2 ns after p1b falls, so the switch gates have their charge
* at ss_cold too, and about 0.2 ns after p1b rises, with the switch gates
* half way down, so neither a boost node nor a gate is left far above the other
XMLAP  latex  p1b    vdd    vdd sg13_lv_pmos w=0.5u l=0.5u  ng=1     $ about 1.2 ns into the capacitor, short so its channel kicks little
XMLAN  latex  p1b    vss    vss sg13_lv_nmos w=0.5u l=0.13u ng=1     $ about 0.3 ns
XCLA   latex  vss    cap_cmim w=10.1u l=10.1u                   $ 150 fF
XMLBN  late   latex  vss    vss sg13_lv_nmos w=2u   l=0.13u ng=1     $ holds late against the four 16 um gates it drives
XMLBP  late   latex  vdd    vdd sg13_lv_pmos w=4u   l=0.13u ng=2

* pumpup, early on p1b falling and late on p1b rising
XMPUP  pumpx  p1b    vdd    vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMPUN  pumpx  p1b    vss    vss sg13_lv_nmos w=0.5u l=0.5u  ng=1     $ about 0.3 ns into the capacitor
XCPU   pumpx  vss    cap_cmim w=5.8u l=5.8u
XMPVN  pumpup pumpx  vss    vss sg13_lv_nmos w=1u   l=0.13u ng=1     $ small, so its edge kicks the slow input little
XMPVP  pumpup pumpx  vdd    vdd sg13_lv_pmos w=2u   l=0.13u ng=1

* ---------------------------------------------------------------------------
* Gates
* ---------------------------------------------------------------------------

* input gates, closed in p1
XINP1  vinp  botp1 release late pumpup pairup vdd vss bootgate
XINP2  vinp  botp2 release late pumpup pairup vdd vss bootgate
XINN1  vinn  botn1 release late pumpup pairup vdd vss bootgate
XINN2  vinn  botn2 release late pumpup pairup vdd vss bootgate

* amplify, C1 bottom plates shorted and C2 flipped onto the outputs
* Both halves barely conduct at mid-supply at ss_cold, so these gates are
* sized for 0.5 kOhm there, to keep their pole well above the loop's crossover.
XMA1N  botp1 p2  botn1 vss  sg13_lv_nmos w={wamp} l=0.13u ng={ceil(wamp/2e-6)}
XMA1P  botp1 p2b botn1 vdd  sg13_lv_pmos w={wamp} l=0.13u ng={ceil(wamp/2e-6)}
XMA2PN botp2 p2  voutp vss  sg13_lv_nmos w={wamp} l=0.13u ng={ceil(wamp/2e-6)}
XMA2PP botp2 p2b voutp vdd  sg13_lv_pmos w={wamp} l=0.13u ng={ceil(wamp/2e-6)}
XMA2NN botn2 p2  voutn vss  sg13_lv_nmos w={wamp} l=0.13u ng={ceil(wamp/2e-6)}
XMA2NP botn2 p2b voutn vdd  sg13_lv_pmos w={wamp} l=0.13u ng={ceil(wamp/2e-6)}

* output reset in p1, 2 kOhm at ss_cold, a few ns into 1.5 pF
XMRON  voutp p1  voutn vss  sg13_lv_nmos w=64u  l=0.13u ng=32
XMROP  voutp p1b voutn vdd  sg13_lv_pmos w=80u  l=0.13u ng=40

.ends switches
