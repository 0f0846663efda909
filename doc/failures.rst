.. ---------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

======================
moorgainstage failures
======================

Each failure met while the macro was brought up is kept here with its cause
and the fix that was applied. Every figure here comes from a simulation of the
schematic netlist, and a run named ``sim BENCH CORNER`` is ``signoff sim
signoff/moorgainstage.toml BENCH --corner CORNER``.

1 Circuit
=========

1.1 Input pair too slow at L = 1 um
-----------------------------------

The first OTA cut used an input pair of 1 um length. It ran at a gm/Id near 7
and left the differential loop far below the crossover that settling needs.
The pair was moved to 0.25 um (sg13_lv_pmos, 160 um in 16 fingers), which gives
1.6 mS at the typical corner in the OTA block bench.

1.2 Miller capacitor larger than needed
---------------------------------------

With the planned 1.5 pF the OTA alone crossed over below 50 MHz. The capacitor
was first reduced to about 1.2 pF, which kept the phase margin above 60
degrees in the OTA bench at every corner. It went back to 1.5 pF with the
real switch loads (see 1.6).

1.3 Reference nodes kicked by the switches
------------------------------------------

The resistive divider alone, at about 4 uA, let vcmi and vocm move with the
charge that the switches draw at each clock edge. Each node now carries about 30 pF of cap_cmim decoupling, and
the kick is below 0.7 mV in the reference bench. The area is large and will be
revisited with the layout.

1.4 Trim step against temperature
---------------------------------

A trim unit current with a fixed reference scales as 1/gm1 of the OTA, so the
input-referred step moved with temperature. The unit current is now derived
from a gm replica of the input pair, driven by a voltage that is itself an
ibias current in an rppd resistor. The step then tracks gm1 and does not scale
with vdd.

1.5 Switches sized for the typical corner
-----------------------------------------

The first top level used 24/48 um in-loop gates and 8/16 um input gates. At
ss_cold and mid-supply both halves barely conduct: the tgate bench read
4.1 kOhm and 12.4 kOhm. The gates were widened to 250/250 um and 64/80 um,
which read 0.49 kOhm and 2.0 kOhm in the same run.

1.6 Phase margin with the real switch loads
-------------------------------------------

The OTA held more than 63 degrees in its own bench, but the amplify-phase loop
of the whole macro read 48 to 55 degrees once the 250/250 um gates of 1.5
were in place (sim loop, all corners), and gates four times wider were worse
still. The drain capacitance of those gates and the CMFB capacitors load the
outputs and pull the output pole down. The nulling resistor was doubled to
about 2.4 kOhm, which moves the compensation zero onto that pole, and the
Miller capacitors were raised from 28 to 32 um squares. The loop then reads 72
to 79 degrees at 42 to 85 MHz over the four corners. Tripling the resistor
instead gave 44 degrees at ss_cold, where the zero lifted the crossover to
128 MHz.

2 Testbenches
=============

2.1 Analysis line not evaluated in the control section
------------------------------------------------------

A control-section ``tran`` with a brace expression is not evaluated by ngspice.
The stop time is now computed with ``let`` from values passed by ``.csparam``
and given as ``$&name``.

2.2 Measures on a differential voltage
--------------------------------------

``meas`` on ``v(a,b)`` fails when only the node voltages are saved. The benches
build the difference as a vector with ``let`` and measure the vector.

2.3 Input moving at the end of p1
---------------------------------

The ramp, gain and settle benches first changed the input exactly at the
falling clock edge, which is the end of p1. The input gates were still closed
for a few hundred ps after that edge, so part of the next input was sampled.
Every bench now changes its input in the middle of p2.

2.4 Measure result overwriting a time vector
--------------------------------------------

The settle bench named its slope measure after the sample-time vector that the
next trim code needed, so the second code sampled at the wrong time. The slope
measures now have their own names.

2.5 Operating point at ss_cold
------------------------------

The operating point of the whole macro failed gmin and source stepping at
ss_cold, and one trim run at the typical corner stopped at its first time
point. Two causes were found. The series nodes of the NOR pull-up stacks in
clkgen are defined only by leakage, which at -40 C leaves the Jacobian nearly
singular (clkgen alone fails the same way). The benches also started with clk
low, in the amplify configuration, which has no DC operating point. Every
simulation now carries a 10 GOhm shunt on each node (``rshunt``), which lets
clkgen converge by gmin stepping and moves a held plate by about 1 uV in one
phase, and every clock source starts high, in p1, where each node has a DC
path.

2.6 Trim run time
-----------------

The first trim run started a new transient from the operating point for every
code and took about 12 minutes of CPU per die. It now starts one transient for
each temperature and supply and continues it from code to code with ngspice's
``stop`` and ``resume``, because a code change settles within one period. One
die takes 5 transients and about 5 minutes.

2.7 Held operating points
-------------------------

The loop and noise benches first held each charge-held node through 1 GOhm
from a fixed source. Every loop is then open at DC, and the operating point
railed the outputs, 400 to 600 mV from the transient. Each hold now closes its
loop at DC through a noiseless controlled source. The loop bench also needed
starting guesses at ss_cold, taken from the end of the transient with
``.nodeset``, and the noise bench still fails at ss_cold at -40 C (listed as
pending).

2.8 Compact models in the trim run
----------------------------------

The trim run drives ngspice as a shared library, which reads no start-up file,
so the kit's PSP models were unknown and the first run stopped at its first
device. The trim run now loads every compact model of the kit with ``osdi``
before it sources the deck.

2.9 Figures of make sim at another temperature
----------------------------------------------

``make sim CORNER=ss TEMP=125`` ran the ramp but printed no figures, because
the output line then reads ``ramp ss_hot temp=125.0:`` and the reader expected
one word before the colon. The reader now takes anything up to the colon and
fails on a figure it cannot read, with a test on a recorded run.
