.. ---------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

======================
moorgainstage failures
======================

Each failure met while the macro was brought up is kept here with its cause
and the fix that was applied. A run named ``sim BENCH CORNER`` is ``signoff
sim signoff/moorgainstage.toml BENCH --corner CORNER``. Notes 1.1 to 1.11 and
2.1 to 2.10 were met on the schematic netlist, and the later notes with the
drawn OTA, CMFB cells and capacitor array extracted.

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

1.7 Chord gain at ss_hot
------------------------

The second-stage NMOS of the OTA was a 0.25 um device at 150 uA, and at
ss_hot its output conductance left the chord gain at 68.9 dB against the
70 dB of rows chord_gain_pos and chord_gain_neg. The device was lengthened to
0.7 um (14 um in 14 fingers), which gives 70.6 dB at ss_hot, 72.8 dB at
ff_hot, 75.9 dB at tt and 77.1 dB at ss_cold (sim ota_dc at each corner).

1.8 Output common mode after the longer second stage
----------------------------------------------------

The bias replica that sets the second-stage load gates still copied the
0.25 um device, so the common-mode control of the output sat away from the
voltage that the loads need, and the gain bench read +6.5 to +19.9 mV of
output common mode at ss_hot. The replica was redrawn at 0.7 um (XMR 1.12 um
and XMR2 4.48 um wide) with a wider mirror (XMV2 48 um at 0.5 um). The control
offset is then within 5 mV at every corner in the OTA block bench, and the
output common mode reads 10.2 mV (mean plus 3 sigma of 10 samples, sim gain
ss_hot).

1.9 Nulling resistor after the second-stage change
--------------------------------------------------

The longer second stage moved the output pole, and the nulling resistor of
1.6 was retuned in the loop bench at every corner. Lengths of 9, 10, 11 and
13 um were tried. At 13 um the margin fell to 48.5 degrees at ss_cold, and at
9 um to 59.0 degrees at ff_hot. At 10 um (about 2.7 kOhm) the loop reads 69.7
degrees at tt, 64.5 at ss_cold, 67.1 at ss_hot and 61.5 at ff_hot.

1.10 Trim replica in triode at 125 C
------------------------------------

The gm replica of 1.4 had its bulk on its own source, while the input pair of
the OTA has its bulk at vdd. The replica then sat at a lower threshold, its
source-to-drain voltage fell below 0.1 V at 125 C, and it left saturation, so
the trim step fell by about 13 % at 125 C in a one-corner trim bench. The
replica bulk was moved to vdd, which puts it at the pair's threshold, and the
step resistor was lengthened to 51 um to keep the step at 0.4 mV. The step now
moves by 3.0 to 3.7 % over temperature (sim trim tt, 2 samples).

1.11 Miller capacitors larger than the generator
------------------------------------------------

The Miller capacitors were 32 um squares, and the kit's cap_cmim generator
draws at most 30 um on a side. Each is now two units of 22.6 um in parallel,
which the generator draws, and the loop and settle benches were run again at
every corner before the OTA was drawn.

1.12 First-stage common mode away from its target
-------------------------------------------------

The first crossings run (``make crossings``) read -24.4 mV of start-up output
common mode at ff, 1.32 V and -40 C, against 20 mV, and the same bench then
read -21.5 mV at ff_hot (sim startup ff_hot), where the gain bench read
-26.5 mV of output common mode over 10 samples (sim gain ff_hot). The SC
CMFB of the first stage has no gain, so the first-stage common mode sat
above its target by the offset of its control from vnom1, 30 to 47 mV in the
macro. Two causes were found. The trim DAC puts 31.5 units on each folding
node on average, which the first-stage PMOS sources then need not supply, and
vnom1 came from a plain 10 uA mirror, while at 1.32 V and -40 C the sinks
carried 8 % less and the tail 5 % more than nominal because of their drain
voltages. vnom1 now comes from a sixth-scale replica of one folding branch
(sink, NMOS cascode, a twelfth of the tail through a copy of the input pair,
PMOS source and cascode), and the trim DAC feeds five units of its own into
the replica's folding node. The first-stage control offset is now within
5 mV at every corner and crossing (sim ota_dc, and the OTA bench at the
crossings), the start-up common mode is within 12 mV (sim startup, all
corners and crossings), and the output common mode at ff_hot reads
-12.3 mV (sim gain ff_hot, 10 samples).

1.13 Phase margin once the common mode was centred
--------------------------------------------------

With the first-stage common mode at its target the second stage runs at its
nominal current rather than about 10 % above it, and the loop on the
extracted core fell from 59.4 to 55.3 degrees at ff_hot (sim loop ff_hot). A
nulling resistor of 11 um gave 59.4 and 60.5 degrees at ff_hot and ss_cold on
the schematic, and Miller units of 24.2 um instead of 22.6 um gave 62.8 and
68.1 degrees. The Miller units were enlarged, and the extracted core now
reads 60.7 degrees at ff_hot and at least 63 degrees at the other corners
(sim loop, all corners), while settling stays at 0.0036 % at ss_cold (sim
settle, all corners).

1.14 Output common mode at ss_cold
----------------------------------

The first whole sign-off after 1.12 read 20.9 mV of output common mode at
ss_cold (mean plus 3 sigma of 10 samples) against 20 mV, with a mean of
+9.6 mV, while ff_hot read a mean of -5.6 mV. The load replica leaves the
second-stage control about 5 mV high when cold and a few mV low when hot, and
the common mode is still about 2.5 mV from its final value after the 21
warm-up periods of the gain bench (an ss_cold run of 60 periods settled at
+8.6 mV). The load replica diode was widened from 48 to 50 um, which moves
the common mode down by about 2 mV, to 19.2 mV at ss_cold and -15.8 mV at
ff_hot (sim gain, 10 samples at each). A first-stage target replica of four times
the area at 40 uA was also tried. It read 21.2 mV at ss_cold and -17.6 mV at
ff_hot without narrowing the spread between samples, and was not kept. The
margin at ss_cold is small, and a load replica that follows the loads over
temperature would remove the spread.

1.15 Trimmed offset over the supply
-----------------------------------

The sign-off run of commit dca7349 read -0.635 mV for the trimmed offset at
1.08 and 1.32 V (3 sigma of 12 dice) against the project's 0.5 mV. The
residual moved by about 8 % of the trim correction between the two supplies,
so the dice that needed the largest corrections missed. Twenty warm-up periods
instead of eight in the trim run moved the two worst dice by under 0.01 mV, so
the common-mode start-up of the run was not the cause. A reference mirror of
8 um instead of 2 um in the trim DAC still moved its unit current by 4.7 %
over the supply (sim trimdac_step tt at 1.08 and 1.32 V), so that mirror was
not the cause either. The cause was the 10 uA mirror that feeds the trim DAC
(bias XMN2), whose drain sits one PMOS Vgs below vdd. Its current grew by
about 10 % from 1.08 to 1.32 V, and the DAC's unit current, which is a gm
replica driven by an I x R voltage, grew faster than the input pair's gm. The
OTA with the trim DAC at full code moved by 11 % over the supply in a DC
bench at tt. The mirror is now cascoded from bncas, which holds its drain
near the folding-node level, and the same bench moves by 0.9 % at tt and
1.0 % at ss_cold. The step resistor was lengthened from 51 to 72 um to
restore the step, 0.37 mV at the input on the first die run (trim run at tt).

1.16 Output moving before the ADC samples it
--------------------------------------------

The output hold row timed p1 and p1b after the rising clk edge, but p2 opened
first, 0.36 to 0.70 ns after the edge, and the OTA then ran open loop. On the
output at full scale the extracted core had moved 9.2 mV 0.25 ns after the
edge at ff_hot, against an LSB of 0.98 mV. clkgen now ends p2 from ckd, which
follows ck down at once and up only after an RC delay (rppd 0.5 x 65 um into
a 7 um cap_cmim square). A first cut with a 45 um resistor held the output
1.48 ns at ff_hot (sim ramp ff_hot), short of 1.5 ns, and 65 um holds it
1.94 ns there and 3.72 ns at ss_cold. The hold is now measured on voutp -
voutn, to the first move of half an LSB.

1.17 Distortion of a moving input at ss_cold
--------------------------------------------

A coherent full-scale sine near fs/2 gave an SFDR of 40 dB at ss_cold, and
the third harmonic at 0.469 MHz (3 cycles in 32 samples) was 1.7 dB above
that of a network of the input gates, the source and the array. Short benches
at ss_cold on the signed-off design showed one mechanism. With the input held
during p1 the harmonic fell to -119 dBc, and an ideal amplifier in place of
the OTA left it at -53.8 dBc, so the whole term is tracking of the input
gates. The 250 um amplify gates load each bottom plate with about 270 fF,
which acts as a linear capacitor (ideal switches and 268 fF reproduce the lag
and the harmonic) and lengthens the tracking time constant by 22 %, so the
harmonic rises by 1.7 dB at every frequency from 0.31 to 2.34 MHz. The rest
of the earlier 5 dB gap came from comparing a network at 0.3125 MHz with the
macro at 0.469 MHz. Opening the input gates 1.6 ns later or swapping their
halves changed nothing, because the top plate opens 0.83 ns before either
half moves. The fix is the bootstrapped input gate of 1.18, and the model's
network bench carries the amplify gates' load.

1.18 Bootstrapped input gates over the supply
---------------------------------------------

The first bootstrapped gate (a PMOS recharging the boost node with its well
on that node, and every device switched from p1 and p1b together) tracked
well but broke the device voltage rules at ff_hot (stress bench, each run
recorded in the design review). The boost node fell to 0.56 V while the
gate was released, a pull-down of the gate stuck at 0.2 V with the boost
capacitor draining through it, and the low plate was pushed 0.53 V below vss
when the gate took its charge, which put 1.84 V across the gate of the device
that turns the boost on. The recharge device became an NMOS whose gate is
pumped to 2 vdd, the low plate is held at vss for about 1.2 ns after p1b
falls, the boost is joined to the gate only once the pumps have dropped, and
each of these delays is an inverter with one slow side into a capacitor, so
no clock edge kicks a floating node. The pump swing was cut to about 0.65
vdd, because the recharge device saw 1.46 V while the boost node was below
vdd, and the cascode of the gate pull-down got a PMOS that holds its source
at vdd, because at ss_cold it leaked down and the cascode saw 1.20 V. The
worst pair is now 29 mV above vdd at ff_hot and 74 mV above it at ss_cold,
and the worst junction is forward-biased by 40 mV and 74 mV, in both cases
on the edges of the sequence logic. These stay in the pending list.

1.19 Trimmed offset over the supply, new dice
---------------------------------------------

The first sign-off run with the boosted gates read -0.515 mV for the trimmed
offset at 1.08 and 1.32 V (3 sigma of 12 dice at tt) against the project's
0.5 mV, where the signed-off design read 0.40 mV. The new devices change the
order of the mismatch draws, so the 12 dice are new ones. The residual of
each die grows by 30 to 80 % at one end of the supply, as it did before.
Three changes were run on the first two dice (sim trim tt, two samples), and
each read the same residuals within 0.007 mV: the default charge tolerance
(-0.2529 and -0.1891 mV), top-plate switches of 2 um instead of 4 um (-0.2295
and -0.1914 mV) and a clkgen without the hold delay (-0.2528 and -0.1892 mV).
None of the new circuits sets the supply dependence, so the row stands in the
pending list with its figure.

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

2.10 Capacitances read by instance name
---------------------------------------

The noise bench took C1, C2 and the top-plate parasitic from instance names
and wire-load elements, which extraction removes or renames. It now reads them
electrically in the sample configuration of the same run, from 1 MHz AC
currents into the two top plates. The first version drove both plates with
the same current, which flowed through the top-plate switches into the 30 pF
decoupling of vcmi and read that capacitor instead. The currents are now
opposite, so no net current reaches vcmi.

2.11 Extracted fingers
----------------------

Magic's netlist of the drawn OTA has 338 transistor fingers in place of 16
devices, and one ramp of the whole macro at tt took 472 s of CPU against 188 s
on the schematic. The macro is now signed off on the project's own extracted
netlist, in which the parallel fingers of each device are merged into one
instance with their finger count and summed junction areas and every
extracted capacitor is kept (``moorgainstage.fingers``). The same ramp took
154 s. All three times were taken on a loaded machine.

2.12 Sign-off CPU over its budget
---------------------------------

The CI run of commit 0a40a35 passed, but its benches took 212 minutes of CPU
against the 200 minutes that the whole CI may spend on sign-off. Most of it is
whole-macro transients: 40 gain runs, 12 trim dice and 16 code runs of the
settling bench. A gain run spends about nine tenths of its time loading the
PSP matrix at some 15,000 accepted time points, and its warm-up is set by the
11-period time constant of the common-mode reference and by the output
common-mode loop, whose control node starts away from its settled level. An
initial condition on that node did not shorten the warm-up, because it kicked
the reference by 6 mV. The transient benches and the trim run now take
reltol 3e-4 and steps of at most 2 ns in place of 1e-4 and 1 ns, about 30 %
less CPU, each compared once with its long form (design review, section Run
times). The same gain run took 66 s of CPU on one machine and 97 to 113 s in
that CI run, so the budget also depends on the machine.

2.13 Noise levels on a 2 ns grid
--------------------------------

With ``tran 2n`` the noise bench stopped with its operating point more than
10 mV from the transient, because ``linearize`` takes the step of the
``tran`` line as its grid and the bench reads the end of p1 by its index on a
1 ns grid. The noise bench now keeps a 1 ns output step and limits its
internal steps to 2 ns with the fourth argument of ``tran``.

2.14 Sign-off CPU with the boosted gates
---------------------------------------

The boost circuits and their sequence logic added about 80 devices and some
six clock events a period, and a transient of the whole macro took about 1.8
times its former CPU time (a 20-period cut of the ramp at ss_cold, 82 s
against 45 s). A charge tolerance of 30 fC in place of 10 fC took about a
fifth back with ramp samples within 1 uV, gain errors within 0.00002 % and
trim residuals within 0.0003 mV of the long form, and 0.1 pC took more. Both
stopped runs with a time step too small at the node ibias, 1.5 to 2.7 ns after
a rising clk edge, where p2 opens: 0.1 pC a gain run at ss_hot, and 30 fC the
ramp at tt in the run of commit e20f831 and the sine bench at tt under fault
boost_plate in the run of commit d372e4d, which took 202 minutes of CPU and
35 minutes on 8 cores. The charge tolerance is back at 10 fC, and the run of
commit 44a81cf still stopped one settle_codes run (ff_hot, code 24) the same
way at 1.40 us. That case ran through with a shunt of 1 GOhm on every node in
place of 10 GOhm, with reltol 2.5e-4 in place of 3e-4, and with the
trapezoidal method, and failed with KLU or the sparse solver, with itl4 of 50,
with gmin of 1e-11 and without the 100 fF on ibias, so the failure sits on a
knife edge of the step sequence. The shunt was then set to 1 GOhm, which
moved three figures in the next sign-off run (note 2.16). On that commit the failed case settles to
0.0002 %, the ramp at tt reads 0.235 mV against 0.228 mV and 0.840 mW against
0.826 mW, because the shunts draw current, and two gain dice at ss_cold
read -0.029 % and an output common mode of 8.0 and 10.6 mV. The KLU solver
in the transient decks (7 % on the ramp, the same samples) and 100 fF on the
bias source of the fixture are kept. The whole CI of the sign-off run of
commit 44a81cf took 40 minutes on 8 cores and 237 minutes of CPU, over the
budget of 30 and 200 minutes (note 2.17 cuts it).

2.15 Sine warm-up and tolerance
-------------------------------

After 30 warm-up periods the references of the macro still settle, and the
carrier of the sine moved by 0.2 mV over the record at ss_cold, which put a
-84 dBc pair into the bins of orders 14 and 16. With reltol 3e-4 and a 2 ns
step a fourth harmonic of 9 uV at ss_cold came from the integration, and the
model's harmonics (about 2.8 uV) then missed by 10 dB. The sine bench runs at
reltol 1.5e-4 and 1 ns, which read 99.9 dB and a third harmonic of 1.3 uV
there, and the model is compared on orders 2 to 9. Ninety warm-up periods
removed the pair as well, but cost 60 % more CPU on each of eight runs.

2.16 Time steps too small where p2 opens
----------------------------------------

The sign-off run of commit df36014, with the 1 GOhm shunt of note 2.14, met
no time step too small, but the shunts, which draw current from every node,
moved three figures past their limits: the output common mode at ss_cold
read 24.3 mV (3 sigma of 10 dice) against 18.8 mV, model_harmonic 10.9 dB
at ss_cold against 0 dB, and the trim step spread of one tt die 12.7 %
against 7.6 %. The shunt is back at 10 GOhm.

The failed settle_codes case (ff_hot, code 24, extracted core) was then
read step by step.
The last two accepted steps grew to 0.28 and 0.57 ns while the RC node of the
hold delay in clkgen fell through the threshold of its inverter, so the next
step, up to twice as long, took in the whole chain that opens p2 and leaves
the OTA open, and no shorter step converged after it. Before the output
hold, p2 opened just after the clk source edge, where ngspice starts again
from a short step; now it opens 1.4 to 3.7 ns later on an RC delay inside
clkgen, when the step has grown back. Every stop of the three sign-off runs
came 1.4 to 2.7 ns after a rising clk edge. A 1 ns step limit, an ideal
resistor in place of the delay's rppd and a truncation tolerance of 1 each
ran the case through as well; the xmu and maxord options did not.

The fixture then held two flat pulse sources whose corners were time points
every 0.5 ns from 1 to 4.5 ns after each rising clk edge. After each time
point ngspice starts again from a short step, so the chain was entered on
short steps. The failed case ran through with them (0.00008 %), and with
them and the truncation tolerance of note 2.17 (0.00009 %). The sign-off run
of commit 45f7803 stopped one settle_codes run (ss_cold, code 63) the same
way 5.48 ns after a rising edge, outside that window: there the last steps
grew to 0.25 and 0.49 ns while the RC node of the gap delay rose through the
threshold of its inverter, just before p1a, p1b and p1 rise and the boost
sequence runs. A list of the edges of clkgen and the switches block at
ss_cold found RC-timed events up to 13.4 ns after the rising edge (the hold
delay at 2.6 ns, p2 falling at 4.0 ns, the gap delay at 5.2 ns, p1 rising at
6.8 ns, the boost sequence up to 13.4 ns) and up to 5.3 ns after the falling
edge (the gap delay after which p2 rises at 4.0 ns).

The fixture now holds one flat PWL source, repeated every period, whose
corners are time points every 1 ns from 1 to 13 ns after each rising edge
and from 1 to 5 ns after each falling edge. No step in those windows grew
past 0.53 ns in a gain run at tt, about half the steps that stopped the
runs. Both failed cases run through with it (the ff_hot case to 0.00009 %,
the ss_cold case to the end of a cut run at 3.7 us), and a gain run at tt took 36.5 s of CPU against 35.8 s
with the two pulse sources; time points every 0.5 ns took 44.8 s. The
source changes no node of the macro. Two cases cannot show that the knife
edge is gone; each whole sign-off run is a further test of it. The sign-off
run of commit 8200ff7, the first with the PWL source, met no time step too
small in its 114 runs of the whole macro and its 4 sine runs under fault
boost_plate.

2.17 Truncation tolerance
-------------------------

A gain run at tt on the extracted core (commit df36014 with the 10 GOhm
shunt) took 74 s of CPU: 11,511 accepted and 3,780 rejected time
points and 56,378 iterations, 92 % of the time in the device loads. A
quarter of the time points were rejected, and an itl4 of 25 left every
count unchanged, so the rejections came from the truncation test and not
from Newton. Three quarters of the time points fall in the 10 ns after each
clk edge. With a truncation tolerance (trtol) of 15 in place of 7 the run
took 63 s, with 30 50 s and with 60 36 s, and the gain error moved by at most
0.00004 % and the output common mode by at most 0.04 mV; the trapezoidal
method took 62 s. The charge of the PSP devices is a state of their
terminal voltages, so a longer step moves an edge in time but no charge,
and the settled levels that the rows read stay put. The transient decks of
the macro run at a truncation tolerance of 60, compared once with the
default on the sign-off run of commit 44a81cf (design review, section Run
times). The ramp bench runs at 30, because at 60 its timing rows moved by
up to 0.09 ns (input_release at tt, 1.107 ns against 1.193 ns). The stress bench keeps the default, because its figures are peaks
that a longer step can miss: at 30 the largest boost over vdd at tt read
27.6 mV against 33.4 mV. The sine bench runs at 15 (note 2.15 and the
bench's own comment).

2.18 A user command that CI never ran
-------------------------------------

``make model CORNER=tt`` on the landed commit a359c81 stopped with "unreadable
figure 'even_per_v=-4.5839e-14 and 8 more'". The fit read its parameters
from the one summary line that ``signoff sim`` prints for a bench, and that
line names only the first figures once a bench prints many. The tracking
stage had added the figures that tipped it over, and CI ran the fit only as
a command bench inside the sign-off, never as the command a user types.
``make model`` and ``make sim`` now read every figure from the bench's own logs
in the run folder (run.log, post.log or command.log), and CI runs ``make sim``,
``make trim``, ``make model``, ``make logic`` and ``make flow`` once each beside the
sign-off, failing if any of them fails.

2.19 Crash in the print callback of ngspice
--------------------------------------------

One CI run of commit f637a19 stopped in pytest with a segmentation fault in
the print callback of the shared-library ngspice, during a trim bench test.
Each Session loaded the library and called ngSpice_Init again with its own
callbacks, which were freed with the session, and the test module opens
several sessions in one process. Neither 40 runs of the trim tests nor 30 runs
of the whole suite, six at a time, crashed again, so the cause is not proven.
The library is now initialised once per process with callbacks that live as
long as the process, and later sessions take them over.

2.20 Block bench past its time limit
------------------------------------

The CI run of commit 3447c6c failed on the switches configuration, whose
on-resistance sweep at tt had not finished after its 5 minutes. On the
netlist with wire resistance (12,783 resistors) the sweep of 361 points takes
115 s at ss_cold alone, and it runs beside the macro's eight simulations. A
sweep in steps of 0.01 vdd read the same row figure (487.5632 Ohm at ss_cold)
in 57 s, but its largest on-resistance over the window 560.5 Ohm against
570.3 Ohm, so the sweep keeps its steps and the bench has 20 minutes.

2.21 A parameter passed to a drawn block
----------------------------------------

The loop bench widened the amplify gates by passing wamp to the switches,
and it stopped with "Mismatch: 0 formal but 1 actual params" once the
switches came from their extraction, which has no parameter. The study of
four-times-wider gates was dropped from the bench, which now instantiates
the switches as the top level does.

2.22 Test logs left out of the commit
-------------------------------------

The first CI run of this issue's work failed in pytest, because the recorded
ramp logs under tests/cases/sim_ramp matched the ignore pattern for logs and
were never committed. The ignore file now keeps every log under tests/cases.

3 Layout
========

3.1 Resistor length not compared
--------------------------------

A first cut of the OTA drew the nulling resistors at 9 um against 10 um in the
schematic, and LVS matched, because the kit's flow does not compare resistor
bodies. The difference was seen in the extracted netlist. The layout script
now draws both from one variable (rlength) set to the schematic's 10 um, and the
extracted OTA is simulated in the loop bench at every corner.

3.2 Gate strip of the generator
-------------------------------

With its gates joined on Metal2 the kit's MOS generator places the gate strip
0.15 um from the drain strips, which fails the Metal2 spacing rule once the
drains carry Metal2. Gates are joined on Metal1, and Via1 and Metal2 cover only
the lower 40 % of each source and drain strip.

3.3 Resistor marker
-------------------

Magic writes rppd bodies without the EXTBlock layer, and the kit's DRC deck
then refuses them. A short fix script (layout/extblock.py) adds the layer to
every written GDS. The OTA and clkgen have such resistors.

3.4 Floating well under a Magic tap
-----------------------------------

A first cut of the switches painted Magic's ntap type, which makes Magic write
nBuLay under the whole well. Where that well then floated in the extraction,
ext2spice looped on an infinite capacitance and the first LVS run hung for 20
minutes. Taps are drawn from nsd and nsc (psd and psc for the substrate), as in
the CMFB cell.

3.5 Boost one period later on the drawn switches
------------------------------------------------

From discharged capacitors at ss_cold, the drawn switches reach their boost in
the fourth sample phase (0.627 V in the third, 0.820 V in the fourth), where
the schematic reached it in the third. The extracted wiring on the pump and
pair nodes shares the charge of their 20 fF capacitors. The model's gate bench
and the tracking bench started their on-resistance staircase in the third
period, and the tracking fit missed its first point by 11 % (158 Ohm against
about 31 Ohm). Both benches now start the staircase in the fifth period.
