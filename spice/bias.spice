* -----------------------------------------------------------------------------
* bias.spice  OTA bias mirrors from the 10 uA input
* -----------------------------------------------------------------------------

.subckt bias vdd vss ibias ibt btail bncas bpcas vrep vnom1 vnom2 vcmi foldr

* --- input diode, also the folding-sink gate -----------------------------------
XMN0   ibias ibias vss vss sg13_lv_nmos w=10u l=2u ng=4

* --- NMOS mirrors, 10 uA each ---------------------------------------------------
* Narrower than the input diode to offset its higher drain voltage
XMN1   btail ibias vss vss sg13_lv_nmos w=8.4u l=2u ng=4
* The trim DAC's current is cascoded so that it does not grow with vdd. The
* bare mirror's drain moved with the supply, and the trim step with it by 11 %
* from 1.08 to 1.32 V.
XMN2   ibt2  ibias vss vss sg13_lv_nmos w=10u l=2u ng=4
XMN2C  ibt   bncas ibt2 vss sg13_lv_nmos w=10u l=0.5u ng=2
XMN3   bpcas ibias vss vss sg13_lv_nmos w=10u l=2u ng=4

* --- PMOS reference diode -------------------------------------------------------
XMP0   btail btail vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* --- PMOS mirrors, 10 uA each ---------------------------------------------------
XMP1   bncas btail vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMP2   vrep  btail vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* --- cascode gates -------------------------------------------------------------
* Single diodes at a higher density than the cascodes, so the sinks and sources keep about 0.2 V
XMNC   bncas bncas vss vss sg13_lv_nmos w=1.2u l=1u
XMPC   bpcas bpcas vdd vdd sg13_lv_pmos w=1.5u l=1u

* --- first-stage common-mode target, replica of the second-stage NMOS -----------
* Sized at 10 uA for the second-stage density after its higher drain voltage
XMR    vrep  vrep  vss vss sg13_lv_nmos w=1.12u l=0.7u

* --- first-stage nominal control, a sixth of one folding branch -------------------
* The PMOS source replica carries a sixth of the sink less half the tail (and
* the trim DAC's common-mode current into foldr), each at the drain voltage
* of its original, so the first-stage control needs no offset from vnom1.
* A plain 10 uA mirror put the first-stage common mode 30 to 47 mV high at
* 1.32 V and -40 C, where the sinks and the tail move apart.
XMN4   foldr ibias vss   vss sg13_lv_nmos w=22.5u l=2u ng=9     $ sixth of a folding sink
XMN4C  vnom1 bncas foldr vss sg13_lv_nmos w=10u   l=0.5u ng=2   $ sixth of an NMOS cascode
XMT4   tailr btail vdd   vdd sg13_lv_pmos w=10u   l=0.5u ng=2   $ twelfth of the tail
XMT4P  foldr vcmi  tailr vdd sg13_lv_pmos w=30u   l=0.25u ng=3  $ pair copy, sets the tail's drain
XMV1   srcr  vnom1 vdd   vdd sg13_lv_pmos w=8u    l=0.5u ng=2   $ sixth of a PMOS source
XMV1C  vnom1 bpcas srcr  vdd sg13_lv_pmos w=8u    l=0.5u ng=2   $ sixth of a PMOS cascode

* --- second-stage nominal control --------------------------------------------------
* Load replica, a 1/3.1 copy of the second stage at about 45 uA. The area
* keeps its mismatch out of the output common mode. The PMOS is 14 % wider
* than the load density because its drain sits one Vgs below vdd rather than
* at mid-supply, which puts the control within 6 mV of its need at every corner,
* high when cold and low when hot, so the two ends share the margin.
XMV2   vnom2 vnom2 vdd vdd sg13_lv_pmos w=50u l=0.5u ng=8
XMR2   vnom2 vrep  vss vss sg13_lv_nmos w=4.48u l=0.7u

.ends bias
