* ---------------------------------------------------------------------------
* refgen.spice  mid-supply and quarter-supply references
* ---------------------------------------------------------------------------

.subckt refgen vdd vss vocm vcmi

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------

* 20 equal units of about 14.6 kOhm, 4 uA at 1.2 V
XR01      vdd       upper1    vss  rppd w=1u l=56u b=0
XR02      upper1    upper2    vss  rppd w=1u l=56u b=0
XR03      upper2    upper3    vss  rppd w=1u l=56u b=0
XR04      upper3    upper4    vss  rppd w=1u l=56u b=0
XR05      upper4    upper5    vss  rppd w=1u l=56u b=0
XR06      upper5    upper6    vss  rppd w=1u l=56u b=0
XR07      upper6    upper7    vss  rppd w=1u l=56u b=0
XR08      upper7    upper8    vss  rppd w=1u l=56u b=0
XR09      upper8    upper9    vss  rppd w=1u l=56u b=0
XR10      upper9    vocm      vss  rppd w=1u l=56u b=0
XR11      vocm      lower1    vss  rppd w=1u l=56u b=0
XR12      lower1    lower2    vss  rppd w=1u l=56u b=0
XR13      lower2    lower3    vss  rppd w=1u l=56u b=0
XR14      lower3    lower4    vss  rppd w=1u l=56u b=0
XR15      lower4    vcmi      vss  rppd w=1u l=56u b=0
XR16      vcmi      bottom1   vss  rppd w=1u l=56u b=0
XR17      bottom1   bottom2   vss  rppd w=1u l=56u b=0
XR18      bottom2   bottom3   vss  rppd w=1u l=56u b=0
XR19      bottom3   bottom4   vss  rppd w=1u l=56u b=0
XR20      bottom4   vss       vss  rppd w=1u l=56u b=0

* ---------------------------------------------------------------------------
* Decoupling
* ---------------------------------------------------------------------------

* About 30 pF a node holds a 40 fC kick to 0.7 mV, because the divider is far
* too slow to restore it within a half period. Each node is split between the
* rails in its own ratio, so it follows a supply step as the divider does.
XCOCMH1   vdd       vocm      cap_cmim w=50u l=50u
XCOCMH2   vdd       vocm      cap_cmim w=50u l=50u
XCOCMH3   vdd       vocm      cap_cmim w=50u l=50u
XCOCMH4   vdd       vocm      cap_cmim w=50u l=50u
XCOCML1   vocm      vss       cap_cmim w=50u l=50u
XCOCML2   vocm      vss       cap_cmim w=50u l=50u
XCOCML3   vocm      vss       cap_cmim w=50u l=50u
XCOCML4   vocm      vss       cap_cmim w=50u l=50u
XCCMIH1   vdd       vcmi      cap_cmim w=50u l=50u
XCCMIH2   vdd       vcmi      cap_cmim w=50u l=50u
XCCMIL1   vcmi      vss       cap_cmim w=50u l=50u
XCCMIL2   vcmi      vss       cap_cmim w=50u l=50u
XCCMIL3   vcmi      vss       cap_cmim w=50u l=50u
XCCMIL4   vcmi      vss       cap_cmim w=50u l=50u
XCCMIL5   vcmi      vss       cap_cmim w=50u l=50u
XCCMIL6   vcmi      vss       cap_cmim w=50u l=50u

.ends refgen
