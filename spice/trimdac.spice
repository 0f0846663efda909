* ---------------------------------------------------------------------------
* trimdac.spice  offset trim DAC with a gm-tracking unit current
* ---------------------------------------------------------------------------

* wpair, lpair and itail copy the OTA input pair (one device and its tail),
* and the replica runs at 1/scale of it with the same current density.
.subckt trimdac vdd vss ibt trim5 trim4 trim3 trim2 trim1 trim0 ioutp ioutn icm
+ wpair=160u lpair=0.25u itail=150u scale=32

* ---------------------------------------------------------------------------
* Bias input and reference voltage
* ---------------------------------------------------------------------------

* diode for the 10 uA sunk at ibt, long enough to mirror well
XMBIAS    ibt       ibt       vdd       vdd  sg13_lv_pmos w=8u l=2u ng=1
* replica tail, itail/scale from the 10 uA by width
XMTAIL    source    ibt       vdd       vdd  sg13_lv_pmos w={8u*itail/(scale*10u)} l=2u ng=1
* 2 uA into the reference string
XMREF     high      ibt       vdd       vdd  sg13_lv_pmos w=1.6u l=2u ng=1

* The replica step is 2 uA across XRSTEP. It is an I x R voltage on purpose, so
* the step does not follow the supply as a divider tap would. 72 um sets the
* step to about 0.37 mV at the macro input with the cascoded 10 uA of ibt.
XRSTEP    high      low       vss  rppd w=1u l=72u b=0
* common level about 0.2 V, which leaves the tail 0.2 V at 1.08 V
XRBASE1   low       base1     vss  rppd w=1u l=56u b=0
XRBASE2   base1     base2     vss  rppd w=1u l=56u b=0
XRBASE3   base2     base3     vss  rppd w=1u l=56u b=0
XRBASE4   base3     base4     vss  rppd w=1u l=56u b=0
XRBASE5   base4     base5     vss  rppd w=1u l=56u b=0
XRBASE6   base5     vss       vss  rppd w=1u l=56u b=0

* ---------------------------------------------------------------------------
* Input pair replica
* ---------------------------------------------------------------------------

* Same L, current density and bulk as the input pair. With the bulk on its own
* source the replica sat 0.3 V lower, its drains left it under 0.1 V of Vsd at
* 125 C, and the step fell 13 % there.
XMREPA    drain_a   high      source    vdd     sg13_lv_pmos w={wpair/scale} l={lpair} ng=1
XMREPB    drain_b   low       source    vdd     sg13_lv_pmos w={wpair/scale} l={lpair} ng=1

* The mirror takes I(a) out of drain_b, so the diode on drain_b carries
* I(b) - I(a) = gm x step. That diode is sized near the current density of
* the mirror, which keeps the two drains within about 30 mV of each other.
XMSINKA   drain_a   drain_a   vss       vss  sg13_lv_nmos w=2u l=8u ng=1
XMSINKB   drain_b   drain_a   vss       vss  sg13_lv_nmos w=2u l=8u ng=1
XMDIFF    drain_b   drain_b   vss       vss  sg13_lv_nmos w=0.6u l=8u ng=1
XMCOPY    gate      drain_b   vss       vss  sg13_lv_nmos w=0.6u l=8u ng=1

* ---------------------------------------------------------------------------
* Unit current gate
* ---------------------------------------------------------------------------

* six unit devices as the diode, so each unit carries a sixth of gm x step
XMDIODE1  gate      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMDIODE2  gate      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMDIODE3  gate      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMDIODE4  gate      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMDIODE5  gate      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMDIODE6  gate      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
* filter on the unit gate
XCGATE    gate      vdd       cap_cmim w=18u l=18u

* ---------------------------------------------------------------------------
* Bit complements
* ---------------------------------------------------------------------------

XMINV5N   trimb5    trim5     vss       vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMINV5P   trimb5    trim5     vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XMINV4N   trimb4    trim4     vss       vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMINV4P   trimb4    trim4     vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XMINV3N   trimb3    trim3     vss       vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMINV3P   trimb3    trim3     vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XMINV2N   trimb2    trim2     vss       vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMINV2P   trimb2    trim2     vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XMINV1N   trimb1    trim1     vss       vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMINV1P   trimb1    trim1     vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XMINV0N   trimb0    trim0     vss       vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMINV0P   trimb0    trim0     vdd       vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1

* ---------------------------------------------------------------------------
* Steering switches
* ---------------------------------------------------------------------------

* With the gate low the on switch sits in saturation and cascodes its bit.
XMSWP5    ioutp     trimb5    bit5      vdd  sg13_lv_pmos w=9.6u l=0.5u ng=1
XMSWN5    ioutn     trim5     bit5      vdd  sg13_lv_pmos w=9.6u l=0.5u ng=1
XMSWP4    ioutp     trimb4    bit4      vdd  sg13_lv_pmos w=4.8u l=0.5u ng=1
XMSWN4    ioutn     trim4     bit4      vdd  sg13_lv_pmos w=4.8u l=0.5u ng=1
XMSWP3    ioutp     trimb3    bit3      vdd  sg13_lv_pmos w=2.4u l=0.5u ng=1
XMSWN3    ioutn     trim3     bit3      vdd  sg13_lv_pmos w=2.4u l=0.5u ng=1
XMSWP2    ioutp     trimb2    bit2      vdd  sg13_lv_pmos w=1.2u l=0.5u ng=1
XMSWN2    ioutn     trim2     bit2      vdd  sg13_lv_pmos w=1.2u l=0.5u ng=1
XMSWP1    ioutp     trimb1    bit1      vdd  sg13_lv_pmos w=0.6u l=0.5u ng=1
XMSWN1    ioutn     trim1     bit1      vdd  sg13_lv_pmos w=0.6u l=0.5u ng=1
XMSWP0    ioutp     trimb0    bit0      vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1
XMSWN0    ioutn     trim0     bit0      vdd  sg13_lv_pmos w=0.3u l=0.5u ng=1

* ---------------------------------------------------------------------------
* Unit sources
* ---------------------------------------------------------------------------

* 5.2 um2 per unit in strong inversion, for 0.1 LSB sigma at mid code
XMU0_01   bit0      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU1_01   bit1      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU1_02   bit1      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU2_01   bit2      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU2_02   bit2      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU2_03   bit2      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU2_04   bit2      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU3_01   bit3      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU3_02   bit3      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU3_03   bit3      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU3_04   bit3      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU3_05   bit3      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU3_06   bit3      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU3_07   bit3      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU3_08   bit3      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_01   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_02   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_03   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_04   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_05   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_06   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_07   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_08   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_09   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_10   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_11   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_12   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_13   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_14   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_15   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU4_16   bit4      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_01   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_02   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_03   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_04   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_05   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_06   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_07   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_08   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_09   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_10   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_11   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_12   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_13   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_14   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_15   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_16   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_17   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_18   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_19   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_20   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_21   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_22   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_23   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_24   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_25   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_26   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_27   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_28   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_29   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_30   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_31   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMU5_32   bit5      gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1

* ---------------------------------------------------------------------------
* Common-mode replica
* ---------------------------------------------------------------------------

* Every code puts 31.5 units on each folding node on average, which the
* first-stage PMOS sources then need not supply. Five units, close to a sixth
* of that, go into the nominal-control diode, which is a sixth of a source, so
* the first-stage common mode keeps its target at every code and corner.
XMCM1     icm       gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMCM2     icm       gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMCM3     icm       gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMCM4     icm       gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1
XMCM5     icm       gate      vdd       vdd  sg13_lv_pmos w=0.4u l=13u ng=1

.ends trimdac
