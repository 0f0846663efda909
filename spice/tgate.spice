* ---------------------------------------------------------------------------
* tgate.spice  CMOS transmission gate with sized halves
* ---------------------------------------------------------------------------

* Fingers of about 2 um keep the gate resistance of wide switches low.
.subckt tgate a b en enb vdd vss wn=1u wp=1u
XMN a en  b vss sg13_lv_nmos w={wn} l=0.13u ng={max(1, ceil(wn/2e-6))}   $ minimum length, the kit allows 0.13 um for both types
XMP a enb b vdd sg13_lv_pmos w={wp} l=0.13u ng={max(1, ceil(wp/2e-6))}   $ wp at 0.15 um with enb at vdd gives an NMOS-only switch
.ends
