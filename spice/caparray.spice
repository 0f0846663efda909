* ---------------------------------------------------------------------------
* caparray.spice  sampling and feedback capacitor array
* ---------------------------------------------------------------------------

* C1 and C2 of both sides. The first pin of each unit is its top plate
* (TopMetal1 over the MIM), which faces the OTA input. The dummy ring is drawn
* around the four units and tied to vss.

.subckt caparray topp topn botp1 botp2 botn1 botn2 vss

* signal units
XC1P  topp  botp1  cap_cmim w=25.77u l=25.77u    $ 1 pF, area and edge terms of the kit model
XC2P  topp  botp2  cap_cmim w=25.77u l=25.77u    $ 1 pF feedback unit
XC1N  topn  botn1  cap_cmim w=25.77u l=25.77u    $ 1 pF
XC2N  topn  botn2  cap_cmim w=25.77u l=25.77u    $ 1 pF feedback unit

* dummy ring
XD01  vss   vss    cap_cmim w=25.77u l=25.77u    $ same unit, keeps edge etch equal
XD02  vss   vss    cap_cmim w=25.77u l=25.77u
XD03  vss   vss    cap_cmim w=25.77u l=25.77u
XD04  vss   vss    cap_cmim w=25.77u l=25.77u
XD05  vss   vss    cap_cmim w=25.77u l=25.77u
XD06  vss   vss    cap_cmim w=25.77u l=25.77u
XD07  vss   vss    cap_cmim w=25.77u l=25.77u
XD08  vss   vss    cap_cmim w=25.77u l=25.77u
XD09  vss   vss    cap_cmim w=25.77u l=25.77u
XD10  vss   vss    cap_cmim w=25.77u l=25.77u
XD11  vss   vss    cap_cmim w=25.77u l=25.77u
XD12  vss   vss    cap_cmim w=25.77u l=25.77u

.ends caparray
