.. ---------------------------------------------------------------------------
.. design_review.rst  review findings of the plan and how each is covered
.. ---------------------------------------------------------------------------

===========================
moorgainstage design review
===========================

1 Scope
=======

The plan of the macro was read against its requirements before any circuit
was drawn, and each finding was worked through as a concrete case at the
corner where it fails. A second reading of the plan added three cases on the
trim reference, the switching order of the top-plate switch and the output
timing. A third reading covered the drawn core and the model, and the cases
met while the corners were closed are kept beside them. Each finding is kept
below with its failing case, its severity, the fix that was adopted or the
reason for none, and the test or run that covers it. Figures name the run that
produced them. A run named ``sim BENCH CORNER`` is ``signoff sim
signoff/moorgainstage.toml BENCH --corner CORNER``, on the schematic netlist
before the core was drawn and on the extracted core after.

2 Findings of the first review
==============================

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - DR-1
     - A search that keeps each bit by the sign of the offset stops one step
       below the zero crossing, so the 12-sample figure of offset_trimmed
       fails in about three runs of four.
     - blocks offset_trimmed
     - The step is defined at the macro input, and the search ends by
       comparing the code with its upper neighbour (product code
       ``moorgainstage.trim.search``).
     - The search tests with offsets of +0.3, -0.3, +12.7 and -12.7 mV in
       both transfer senses pass. The trim bench prints signed residuals.
       In the sign-off run of commit c646603 the 12 residuals lie between
       -0.21 and +0.16 mV, and offset_trimmed reads 0.31 mV.
   * - DR-2
     - With no feedback in p1 the first stage amplifies the untrimmed offset
       into saturation, and the next amplify phase starts from the previous
       sample.
     - costs margin
     - Both OTA stages are reset differentially in p1.
     - The settle bench prints the end-of-p1 differentials at codes 0, 24,
       32, 40 and 63. In the sign-off run of commit c646603 they are at
       most 1.6 mV on the first stage and 0.12 mV at the output at tt, and
       27 and 34 mV at ss_cold, where the reset gates are slowest. Every
       code settles within 0.0010 to 0.0017 % at ss_cold, as code 32 does
       (0.0013 %).
   * - DR-3
     - The amplify configuration has no DC operating point, so .ac and
       .noise linearise a railed OTA.
     - blocks pm_diff, pm_cm, noise
     - The loop and noise benches run a settling transient, then hold every
       charge-held node at its end-of-p2 value through noiseless paths and
       print the distance of the operating point from the transient. A
       distance above 10 mV stops the run with an error. Two departures
       were needed. Fixed holds leave every loop open at DC and rail the
       outputs on microvolts of hold error, so each hold source carries a
       noiseless controlled term that closes the loop at DC as the
       capacitors do in p2. In the noise bench the plate holds are
       100 kOhm, which is the T/C that the reset of every period presents
       to slow currents. Through 1 GOhm the 20 nA of junction leakage on
       the C1 plates at 125 C moved the operating point to a second
       solution, and the gate-leakage shot noise of the input pair added
       noise below 10 kHz that the sampled circuit never sees.
     - Sim loop at all corners: at most 0.14 mV, and 0.23 mV with gates
       four times wider. Sim noise tt at 125 C: 0.39 mV. Sim loop ss_cold at code 31: 0.012 mV.
       The held operating point of the noise bench at ss_cold at -40 C
       first failed to converge, and converges with starting guesses from
       the transient (case C-3).
   * - DR-4
     - A fixed unit current gives a trim step that follows 1/gm1, so a die
       trimmed at 27 C reads 1.3 to 1.5 mV at 125 C.
     - can block offset_hot
     - The unit current comes from a gm replica of the input pair driven by
       an ibias current in an rppd resistor. The trim run clears its vectors
       for each condition, prints a temperature witness and fails on a run
       that is cut short (pytest cases with planted breakpoints).
     - The trim bench prints the step at -40, 27 and 125 C. In the
       sign-off run of commit c646603 the step falls at 125 C in every one
       of the 12 samples, by 11.0 to 20.4 % against the 10 % target. With
       the replica bulk at vdd (case C-2) the step moves by at most
       6.47 % in the sign-off run of commit 0a40a35, and offset_hot reads 0.493 mV.
   * - DR-5
     - 2 kOhm in-loop gates, a 100 uA tail and 55 degrees leave no settling
       margin at ss_hot.
     - can block settling
     - Tail 150 uA, in-loop gates of 250/250 um, input gates of 64/80 um.
     - Sim switches ss_cold: 0.49 kOhm at mid-supply for the in-loop gates
       (row switch_ron) and 2.0 kOhm worst for the input gates. Sim loop
       with the Miller network of failures note 1.6: 77 degrees at 42 MHz
       at ss_hot, below the 50 MHz target, and 72 degrees at 85 MHz at
       ss_cold. Gates four times wider give 68 instead of 72 degrees at
       ss_cold and cost 13 to 15 degrees at the other corners, because their
       capacitance outweighs their resistance, so the drawn width was kept. The settle bench prints both slopes at every corner. At ss_hot
       they are 46 to 52 V/us over the five codes (sign-off run of commit
       c646603).
   * - DR-6
     - A chord gain below 66 dB at any corner fails gain_error once
       settling is counted at its full share.
     - costs margin
     - Chord gain of at least 70 dB at every corner (rows chord_gain_pos
       and chord_gain_neg).
     - Sim ota_dc: 74.5 dB at tt, 76.1 dB at ss_cold, 68.9 dB at ss_hot and
       70.8 dB at ff_hot. ss_hot missed by 1.1 dB. With the second stage
       at 0.7 um (case C-1) it reads 70.6 dB in the sign-off run of commit 0a40a35, where gain_error
       reads -0.144 % (ss_hot, 3 sigma of 10 samples) against 0.3 %.
   * - DR-7
     - The CPU budget rested on no measured run and undercounted the trim.
     - risks the CI time
     - Every bench's CPU time is recorded in section 5, and each trim
       condition is one transient that is continued from code to code
       instead of restarted.
     - Sim trim tt: 5 transients and about 295 s of CPU per sample, against
       about 12 minutes per sample with a new transient for every code.

3 Findings of the second review
===============================

The cases of the second review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - R2-1
     - A trim reference taken from a divider on vdd scales the correction
       with the supply, so a 4.5 mV die trimmed at 1.2 V reads up to
       0.65 mV at 1.08 or 1.32 V.
     - can block offset_trimmed over supply
     - The trim reference is an ibias current mirrored into an rppd
       resistor, which does not follow vdd. The trim bench measures the
       27 C code at 1.08 and 1.32 V (row offset_supply).
     - In the sign-off run of commit c646603 the offset of the 12 samples
       moved by at most 0.11 mV between 1.2 V and either end, and
       offset_supply reads 0.44 mV. On another set of dice it later read
       -0.635 mV (sign-off run of commit dca7349), because the 10 uA that
       feeds the trim DAC grew with vdd. With that mirror cascoded (failure
       note 1.15) it reads 0.402 mV in the sign-off run of commit 0a40a35.
   * - R2-2
     - With a 0.3 ns lead and 1 ns edges at ff_hot the input NMOS turns off
       before the top-plate switch, so bottom-plate sampling is lost.
     - costs accuracy unseen
     - p1a must be below vcmi before p1 has fallen or p1b has risen by 10 %
       of its swing. The ramp bench measures this on the whole macro with
       its real loads at every corner (row clock_lead).
     - Sim ramp at all four corners: the lead is 0.70 ns at ff_hot, 0.72 ns
       at tt, 0.86 ns at ss_cold and 1.14 ns at ss_hot.
   * - R2-3
     - The plan gave no clk level for p1 or p2 and no output hold time, so
       the ADC could sample at the wrong edge.
     - can break the system
     - clk high is p1, and p2 ends on the rising clk edge, as the pin table
       of the datasheet states. The output is held for at least 1.0 ns
       after that edge (row output_hold).
     - Sim ramp at all four corners: the hold is 1.65 ns at ff_hot, 2.14 ns
       at tt, 3.26 ns at ss_cold and 3.06 ns at ss_hot.

4 Minor findings
================

The kit draws Vth mismatch per device, so the untrimmed offset sigma was
restated as 1 to 1.5 mV. The trim bench prints the untrimmed offset of every
sample (row offset_untrimmed).

The noise budget lacked the second stage on its load and the amplify-phase
gates. The noise bench takes every device of the macro in the held amplify
configuration, so both terms are in its figure.

The readers also found several parts of the plan sound: the top-plate common
mode in p2, the net charge drawn from vcmi and vocm, the sign of both
common-mode loops, their start from discharged capacitors, the overdrive of
the vcmi switch at ss_cold, and the power budget. The startup bench covers the
start from discharged capacitors at every corner.

5 Findings of the review of the drawn core and the model
========================================================

The plan was read again once the core was to be drawn and the model built.
The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - DR-8
     - Extraction splits each multi-finger device into its fingers, and a
       whole-macro transient then costs about 2.6 times as much, which puts
       CI past its time limit.
     - risks the CI time
     - The macro is signed off on the project's own extracted OTA, Magic's
       netlist with the parallel fingers of each device merged into one
       instance with their finger count and summed junction areas, every
       extracted capacitor kept (``moorgainstage.fingers``, tested on a
       small netlist of known answer). The sign-off matches it to the
       schematic.
     - One ramp at tt took 472 s of CPU on Magic's netlist (338 fingers),
       154 s on the merged one (16 devices) and 188 s on the schematic, on a
       loaded machine. In the sign-off run of commit d2a3236 a ramp took
       95 s per corner on average.
   * - DR-9
     - The noise bench read C1, C2 and the top-plate parasitic by instance
       name, which drawing and extraction remove or rename.
     - blocks noise
     - The capacitances are read electrically in the same run, from opposite
       1 MHz AC currents into the two top plates in the sample
       configuration (failure note 2.10).
     - In the sign-off run of commit d2a3236 the noise bench reads 2.00 pF of sampling capacitance and
       304 fF of top-plate parasitic per side at tt, 2.20 pF and 294 fF at
       the slow corners and 1.80 pF and 316 fF at ff_hot, on the extracted
       array and OTA. The noise row reads 151.1 uV at ff_hot at 125 C.
   * - DR-10
     - model_match is met by the ideal stage, which lies within 0.66 mV of
       the transistor ramp at tt, so a wrong fit passes it.
     - blocks the model-moving fault
     - A project row holds the fitted model to at most half of the ideal
       stage's difference from the transistors at every corner, and a
       second one uses the model for the settling error at 10 MS/s.
     - In the sign-off run of commit d2a3236 the fitted model lies 0.163 to 0.232 mV from the
       transistor ramp and the ideal stage 0.489 to 0.737 mV, a ratio of
       0.287 to 0.334 against 0.5 (row model_match_ratio), and the model
       reads at most 0.00435 % of settling error at 10 MS/s, at ff_hot (row
       model_settle10). Fault tail_mirror fails that row at 1.76 %.
   * - DR-11
     - The Miller capacitors were 32 um squares, and the kit's cap_cmim
       generator draws at most 30 um a side.
     - blocks the OTA's LVS
     - Each is two units that the generator draws, now 24.2 um squares
       (failure notes 1.11 and 1.13).
     - The drawn OTA is DRC- and LVS-clean in the sign-off run of commit
       d2a3236, and its block row
       pm_ota reads 63.1 deg at ff_hot on the extracted OTA loaded as in the macro.
   * - DR-12
     - Five trim codes in one settle run take about 50 minutes at ss_cold
       on the extracted core, past the bench's 30-minute limit.
     - blocks settling at ss_cold
     - The settling row runs code 32 alone, and codes 0, 24, 40 and 63 each
       run on their own under the project row settling_codes.
     - In the sign-off run of commit d2a3236 one settle run took 50 s and one settle_codes
       run 56 s on average (section 9).

6 Corner closure and the drawn core
===================================

The cases met while the corners were closed and the core was drawn are
listed in the following table, each with its repair and the run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - C-1
     - The chord gain read 68.9 dB at ss_hot against the project's 70 dB,
       from the output conductance of a 0.25 um second-stage NMOS.
     - costs gain margin
     - Second-stage NMOS at 0.7 um, load replica and nulling resistor
       retuned (failure notes 1.7 to 1.9).
     - Rows chord_gain_pos and chord_gain_neg: 70.58 dB at ss_hot in
       the sign-off run of commit d2a3236.
   * - C-2
     - The trim step fell by 11 to 20 % at 125 C, because the gm replica had
       its bulk on its own source and left saturation there.
     - blocks trim_step_spread
     - Replica bulk at vdd, as the input pair's (failure note 1.10).
     - Row trim_step_spread: 6.46 % (tt sample 12) in
       the sign-off run of commit d2a3236.
   * - C-3
     - The held operating point of the noise bench did not converge at
       ss_cold at -40 C.
     - blocks the DR-3 case there
     - Starting guesses from the end of the transient, as the loop bench
       takes them.
     - Sim noise ss_cold at -40 C converged 0.48 mV from the transient and
       read 127 uV, on the schematic before the core was drawn. The run was
       not repeated on the extracted core.
   * - C-4
     - The first-stage CMFB loop read about 33 dB of return ratio at 180
       degrees from 10 to 300 kHz in the loop bench, with a hold servo on
       its control node.
     - could hide a conditionally stable loop
     - A transient kick decides it: 0.5 V through 150 fF onto both
       first-stage outputs 25 ns into p2, with no servo (bench kick).
     - Rows cmfb1_kick and cmfb1_kick_later: 0.943 % and 0.511 % at
       ss_cold in the sign-off run of commit d2a3236, with no growth one and two
       periods on.
   * - C-5
     - The crossings of the ranges were not run.
     - can hide a miss
     - ``make crossings`` runs ramp, settle, loop and startup at ss -40 C
       1.32 V, ff 125 C 1.08 V with slow passives, ff -40 C 1.32 V, and ss
       125 C 1.32 V with fast passives, and writes doc/crossings.rst.
     - The first run missed startup at ff -40 C 1.32 V (-24.4 mV), which led
       to failure note 1.12 and the project row startup_cold_high. The
       recorded run (commit 2ddfe25, whose circuits are those of
       0a40a35) meets every row, pm_diff being closest at 59.0 degrees
       (ss 125 C 1.32 V).
   * - C-6
     - The sign-off took up to 206 CPU minutes and 27 minutes on 8 cores.
     - risks the CI time
     - Warm-up periods of gain and settle cut, settle split by code, merged
       extracted OTA, and reltol 3e-4 with 2 ns steps in the transient
       benches and the trim run, each against its long form once (section 9).
     - The whole CI on a clean clone of commit d2a3236 took 16 minutes on 8
       cores and 119 minutes of CPU (7,127 s), of which the macro's bench
       runs take 116 minutes (section 9, after the tolerance change of
       failure note 2.12).
   * - C-7
     - The output common mode had no row and read up to +19.9 mV at ss_hot.
     - costs output headroom
     - Project row output_cm, at most 20 mV (mean plus 3 sigma of the gain
       bench's 10 samples), and the replicas of failure notes 1.8, 1.12 and
       1.14.
     - Row output_cm: 16.3 mV at ss_cold (3 sigma of 10 samples) in
       the sign-off run of commit d2a3236.
   * - C-8
     - Undrawn blocks carried no load on their long wires.
     - costs margin unseen
     - Estimated loads at the top level for each clock phase, the bottom
       plates and the outputs, marked as estimates.
     - Carried by every macro bench.
   * - C-9
     - ``make sim`` printed every internal measure.
     - usability
     - It prints the rows' figures with names and units, each marked
       schematic or extracted.
     - pytest case on a recorded run.
   * - C-10
     - A slip in a circuit file must be caught.
     - test coverage
     - Fault replica_width (a first-stage target replica ten times too
       wide) and layout fault cmfb_vnom_strap (the vnom strap of the CMFB
       cell drawn to vref).
     - In the sign-off run of commit d2a3236 replica_width is caught by chord_gain_pos
       (44.7 dB at ff_hot) and cmfb_vnom_strap by the CMFB cell's LVS.

7 Model and logic
=================

The cases of the model and the trim controller are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - M-1
     - A fit that is wrong by a factor of 2 or a sign must fail.
     - test coverage
     - pytest cases fit a synthetic macro with a set gain error, offset,
       cubic term and time constant back, and garbled or missing bench
       output fails.
     - 39 cases pass in the sign-off run of commit 0a40a35.
   * - M-2
     - A slip that slows the loop leaves the 5 MS/s rows met.
     - test coverage
     - Fault tail_mirror (the NMOS mirror that feeds the PMOS bias diode at
       half its width), aimed at the project row model_settle10.
     - tail_mirror: pass, caught by spec:model_settle10: 1.76103 % (at most 0.05) at ss_hot; 4 values from 0.1169 to 1.761, 4 outside
   * - L-1
     - A search that stops below the zero crossing, or an unknown output
       after reset, must fail.
     - test coverage
     - Self-checking testbench over 102 dies in both transfer senses, Icarus
       reset test, and fault trim_sar_neighbour (the neighbour compare
       keeping the larger residual).
     - trim_sar_neighbour: pass, caught by spec:logic_bench: 74 (at most 0) at tt

8 Findings of the review of the hard macro
==========================================

A designer's review of the signed-off design and a reading of the plan for
the hard macro found the cases below. The runs named here were made on the
commit that carries the fix, and the sign-off figures come from
the sign-off run of commit 8200ff7.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - DR-13
     - p2 opened 0.36 to 0.70 ns after the rising clk edge, and the output
       had moved 9.2 mV 0.25 ns after it at ff_hot, while row output_hold
       timed p1 and p1b and read 1.66 ns.
     - blocks the output's use by the ADC
     - clkgen ends p2 from ckd, the clock delayed by about 3.5 ns of RC on
       its rising edge only. The row now reads voutp - voutn at both
       full-scale samples, to the first move of 0.49 mV, at least 1.5 ns,
       with time points every 25 ps for 4 ns after each edge.
     - output_hold 1.93 ns at ff_hot. The 25 ps points against the bench's plain 2 ns
       step read 3.716 and 3.716 ns at ss_cold (sim ramp ss_cold, 88.6 and
       82.0 s of CPU on a 20-period cut of the ramp).
   * - DR-14
     - A full-scale sine at 2.34 MHz gave an SFDR of 40 dB at ss_cold, the
       input gates barely conducting at mid-supply.
     - blocks use with an AC input
     - Bootstrapped NMOS input gates (switches.spice) with a boost of
       0.82 V at ss_cold, and project row sfdr_nyquist on a sine bench of
       the whole macro.
     - sfdr_nyquist worst 95.8 dB at ss_hot. The tolerances (reltol 1.5e-4, 1 ns)
       against half of them read 100.3 dB at ss_cold against 99.5 dB at the stated tolerances, with the largest harmonic of orders 2 to 9 at 1.32 against 1.25 uV (sim sfdr ss_cold with and without --halved on the circuits of commit d372e4d).
       The bench now runs at a truncation tolerance of 15, compared once
       with the default (section Run times).
   * - DR-20
     - The finger merge folded every MOS with the same terminals, so 63
       unit sources of a drawn trim DAC would have become 6 devices.
     - costs mismatch truth
     - The merge reads the schematic and keeps its instance count for every
       group of parallel devices, with equal shares of fingers, width and
       junction areas.
     - pytest: two instances of two fingers each give two devices of ng=2,
       and a group on one side only or an uneven split fails. The merged
       OTA is unchanged at 16 devices.
   * - DR-21
     - At 0.31 MHz the macro's third harmonic stood about 5 dB above that of
       the input network alone.
     - blocked sfdr_nyquist at ss_cold
     - No second mechanism exists (failure note 1.17). The 250 um amplify
       gates add about 270 fF of linear load per bottom plate and raise the
       tracking term by 1.7 dB at every frequency, and the remaining 3.5 dB
       came from comparing 0.3125 MHz with 0.469 MHz. The model's network
       bench carries the amplify gates' load.
     - Short benches at ss_cold on the signed-off design, 3 cycles in 32: the
       macro -53.8 dBc, the network -55.5 dBc, the macro with the input
       held during p1 -119 dBc, with an ideal OTA -53.8 dBc, with ideal
       amplify switches -55.5 dBc, and with 268 fF in their place -53.8 dBc.
   * - DR-22
     - A boost of 0.64 V at ss_cold puts the gate 1.6 to 1.9 V above vss at
       ff_hot, and a release from p1a races the top-plate switch.
     - blocks reliability and the sampling instant
     - The boost is joined to the gate and released in a fixed sequence
       from p1 and p1b (failure note 1.18), and released from p1 one gate
       after pairup falls. Row clock_lead times the boosted gates against
       p1a, row input_release holds them off before p2 rises, and the stress
       bench prints the worst terminal pairs of the 46 devices of the
       switches block over a period with both inputs at the extremes.
     - clock_lead 1.00 ns at ff_hot, input_release 0.927 ns at ff_hot. Stress:
       boost_oxide 0 mV at tt, boost_pairs 79.2 mV at ss_hot and boost_junctions
       74.6 mV at ss_cold, both listed after the attempts in the table below.
   * - DR-23
     - A 3 dB agreement near fs/2 compares numerics, the bootstrapped
       harmonics lying near 1 uV.
     - costs the model's credibility
     - The model gains a tracking stage whose Ron(v) is fitted on the
       bootstrapped gate (bench sampling_gate), and it is checked on the
       network built with transmission gates, where the term is large. The
       agreement is a harmonic amplitude, within 3 dB or 5 uV.
     - tracking_plain 0.706 dB at ss_cold, model_harmonic 0 dB at tt.

The minor findings of the review were closed as follows. The noise row runs
at codes 0 and 63 at 125 C as well (row noise_codes, worst 153.0 uV at ff_hot code=63 temp=125). The model's
DAC bench uses the macro's 160/0.25 um pair with its bulk at vdd. The trim
step over temperature is held at every corner by a bench of the DAC with a
copy of the input pair (row trim_step_temp, worst 6.64 % at ss_cold). The top-plate switch
is a plain NMOS in the new top-plate cell.

The device voltages of the switches block were brought down in the
following recorded attempts, each a stress run at ff_hot (and at ss_cold from
the fifth on); the figures are the worst pair voltage, the worst junction
forward bias and the worst gate-to-bulk voltage beyond vdd without a channel.
The first four attempts counted a channel as formed from 0.2 V of gate drive,
which passes a gate moving between vdd and vdd + 0.2 V, and the later ones
from any positive drive.

.. list-table::
   :header-rows: 1
   :widths: 6 44 20 20

   * - Attempt
     - Change
     - ff_hot
     - ss_cold
   * - 1
     - PMOS recharge of the boost node, every device switched from p1 and p1b
     - 1.835 V, 531 mV, 177 mV
     - not run
   * - 2
     - transmission gate lifting the low plate at the start of p1
     - 1.949 V, 256 mV, 197 mV
     - not run
   * - 3
     - NMOS recharge pumped to 2 vdd, low plate released 0.5 ns late
     - 1.404 V, 101 mV, 181 mV
     - not run
   * - 4
     - pump and pair capacitors driven in sequence by NAND gates
     - 1.458 V, 134 mV, 115 mV
     - not run
   * - 5
     - delays made of inverters into capacitors, pump at 0.65 vdd, release
       from p1
     - 1.352 V, 64 mV, 0
     - 1.474 V, 413 mV, 0
   * - 6
     - low plate released 1.2 ns after p1b falls and 0.2 ns after it rises
     - 1.349 V, 95 mV, 0
     - 1.204 V, 79 mV, 0
   * - 7
     - PMOS holding the cascode of the gate pull-down at vdd, short
       channels on the slow side of the late delay, stronger late driver
     - 1.350 V, 40 mV, 0
     - 1.154 V, 74 mV, 0

9 Findings of the review of the built front end
===============================================

The review of commit a359c81 found the cases below, and the drawing of the
switching leaves answers the third. The figures come from the sign-off run of commit e80de73 unless they
name another.

.. list-table::
   :header-rows: 1
   :widths: 8 30 12 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test and result
   * - DR-15
     - A switches block holding every gate on the bottom-plate side would
       take the top plates across the array, where a coupling of a top plate
       to its own output moves the gain by about -0.1 % per fF against about
       1.5 fF of room.
     - blocks gain error
     - The two top-plate switches and the first-stage reset are a cell of
       their own (topplate) at the OTA's input edge. The top plates leave on
       the array edge, each between two vcmi strips, and p1a runs on Metal2
       between two vss lines.
     - Wiring coupling of each top plate inside the drawn cell, read from its
       extracted netlist (commit 77c7336): 0.081 fF to p1a, 0.013 fF between
       the top plates, none to o1p, o1n, p1 and p1b, against 0.3 fF. The
       wires between the blocks are drawn with the top level, and the
       electrical measurement of each top plate's coupling to the outputs,
       the bottom plates and the clocks across the macro is not made yet.
   * - DR-24
     - ``make model CORNER=tt`` stopped on an unreadable figure, because it
       read the summary line of ``signoff sim``, and no CI step ran the
       command.
     - blocks a user's ``make model``
     - ``make model`` and ``make sim`` read every figure from the bench's own
       logs in the run folder (failure note 2.18).
     - CI runs ``make sim`` at tt, ``make trim`` for die mc01, ``make model``
       at tt, ``make logic`` and ``make flow`` beside the sign-off, each
       failing CI if it fails. All five passed in the CI of commit e80de73.
   * - DR-25
     - The fault boost_plate was caught only by sfdr_nyquist, so the fault
       stage reran the 4-minute sine at every corner.
     - risks the CI budget
     - Project row boost_level on the stress bench, the smallest
       gate-to-input voltage of the boosted gates at the end of the sample
       phase, at least 0.65 V at every corner. The fault is aimed at it and
       now types the boost capacitor onto vss in the schematic and the
       layout alike, because the macro simulates the drawn switches.
     - boost_level at least 0.816 V at ss_hot (0.820 V at ss_cold,
       0.906 V at ff_hot) with the drawn switches. The fault was caught at
       every corner, with 0.262 to 0.332 V of boost, and the fault stage took
       154 s against 575 s.

The switching leaves are drawn as listed in the datasheet (section Layout),
and every row of the macro now runs with them extracted. The bottom-plate
pins of the capacitor array lie two on each side of it (botp1 and botn2 on
the left, botp2 and botn1 on the right), so the switches block on one side
faces only two of them. The top level must bring the other two around or
under the array.

10 Run times
============

The wall time of each bench run in the sign-off run of commit e80de73 is
listed in the following table, taken from the times of the first and last
file that each run wrote. Each run is one ngspice process, but for the first
seven minutes the block configurations and the commands of the README ran
beside the macro's eight runs on the eight cores, so the runs of that time
(the gain runs, the first ramp and settle runs) took longer than their CPU
time. Faults and the block configurations are not in the table.

.. list-table::
   :header-rows: 1
   :widths: 20 15 10 15

   * - Bench
     - Per run (s)
     - Runs
     - In all (min)
   * - flow
     - 153
     - 1
     - 2.6
   * - gain
     - 72
     - 40
     - 48.0
   * - kick
     - 39
     - 4
     - 2.6
   * - logic
     - 2
     - 1
     - 0.0
   * - loop
     - 42
     - 4
     - 2.8
   * - model
     - 125
     - 4
     - 8.3
   * - model_rate
     - 51
     - 4
     - 3.4
   * - noise
     - 86
     - 9
     - 12.9
   * - ota_dc
     - 1
     - 4
     - 0.0
   * - ramp
     - 167
     - 4
     - 11.1
   * - settle
     - 62
     - 4
     - 4.1
   * - settle10
     - 34
     - 1
     - 0.6
   * - settle_codes
     - 40
     - 16
     - 10.6
   * - sfdr
     - 274
     - 4
     - 18.3
   * - startup
     - 47
     - 5
     - 3.9
   * - stress
     - 77
     - 4
     - 5.2
   * - switches_ron
     - 1
     - 4
     - 0.0
   * - tracking
     - 421
     - 1
     - 7.0
   * - trim
     - 150
     - 12
     - 30.1
   * - trimdac_temp
     - 1
     - 4
     - 0.1

The runs of the macro's configuration sum to 172 minutes of wall time. The
whole CI, ``bash .ci/run`` on a clean clone of commit e80de73 with an empty
HOME, took 25.0 minutes on 8 cores and 176 minutes of CPU (10,500 s user and
84 s system), against the budget of 30 and 200 minutes. The fault stage took
154 s, where the sine bench under the fault boost_plate had made it 575 s
on commit a359c81. The macro's spec stage took 1,318 s, and the block
configurations and the commands of the README finished within it. The same
CI on commit 3447c6c failed after 25.7 minutes and 187 minutes of CPU,
because the switches' on-resistance sweep ran past its 5 minutes (failure
note 2.20), and on commit c65188d, which gives that bench 20 minutes, it
passed in 25.3 minutes and 184 minutes of CPU (10,927 s user and 84 s
system), with the same verdicts and all faults caught. The CPU time has
about 16 minutes of margin.

One extracted whole-macro ramp at tt took 93.6 s of CPU with the OTA, CMFB
cells and array extracted (commit 87bc6ec) and 96.0 s with clkgen, the switches and the top-plate cell
extracted as well (commit 570be62), both runs of the same deck side by side on
one machine. Before the merged netlists folded the couplings under 0.1 fF
between inner nets (fingers.py), the same ramp took 117 s against 93 s with
them folded, in runs made beside two or three other simulations. The folding
moved output_hold, clock_lead and input_release by at most 0.002 ns at tt.

The CI of commit 8200ff7, before the switching leaves were drawn, took 25.4
minutes and 151 minutes of CPU, and its runs of the macro summed to 130
minutes (the same table on that run: gain 40 s a run, ramp 91 s, trim 108 s).
Before the truncation tolerance and the time points of failure notes 2.16
and 2.17, the runs of the sign-off run of commit 44a81cf summed to 214
minutes, and its whole CI took 40 minutes on 8 cores and 237 minutes of CPU.

The table of the sign-off run of commit d2a3236, before the boosted gates,
summed to 116 minutes for the macro's configuration, and its whole CI took 16
minutes on 8 cores and 119 minutes of CPU.

Each shortened bench was compared once with its long form at one corner. The
gain bench with 21 warm-up periods read -0.0540 to -0.0406 % of gain error
and -2.9 to 11.4 mV of output common mode on two samples at ss_cold, against
-0.0537 to -0.0405 % and -5.0 to 9.3 mV with 31 periods, at 193 s of CPU
against 277 s. The settle bench with 19 warm-up periods read 0.00292 %
against 0.00304 % with 31 at ss_cold, at 90 s against 139 s. The trim run
with two settling periods after each code change read the same code and
residuals within 0.002 mV on a tt die as with three, and its step spread
2.17 % against 2.06 %, at 188 s of CPU against 226 s.

The transient benches and the trim run were then moved from reltol 1e-4 and
1 ns steps to reltol 3e-4 and steps of at most 2 ns (the noise bench keeps a
1 ns output grid). Each was run once in both forms on one machine, one ngspice
process per core, on the extracted OTA; the following table lists the figures
of the long form, then of the short form, and the CPU time of each.

.. list-table::
   :header-rows: 1
   :widths: 16 18 40 18

   * - Bench
     - Corner
     - Figures, long and short
     - CPU (s), long and short
   * - gain
     - tt, ss_cold, ss_hot, ff_hot, 2 samples each
     - gain error within 0.0001 % and output common mode within 0.3 mV on
       all eight samples (largest move ff_hot sample 1, -5.689 to -5.959 mV)
     - 528.7, 329.1 (all eight)
   * - settle
     - ss_cold
     - error 0.00363 %, 0.00363 %
     - 76.6, 52.2
   * - settle_codes
     - ss_cold, code 63
     - error 0.00401 %, 0.00403 %
     - 77.2, 52.3
   * - settle10
     - tt
     - error 0.00048 %, 0.00067 %
     - 66.4, 49.7
   * - ramp
     - ss_hot
     - largest error 0.3855 mV, 0.3864 mV; output hold 3.08 ns, 3.07 ns;
       clock lead 1.101 ns, 1.104 ns; power 0.70301 mW, 0.70300 mW
     - 129.8, 95.3
   * - noise
     - ff_hot at 125 C
     - input-referred noise 151.1 uV, 151.1 uV
     - 108.4, 78.7
   * - model
     - ss_hot
     - model against transistors 0.2106 mV, 0.2116 mV; ratio to the ideal
       stage 0.2858, 0.2872; SFDR 97.06 dB, 97.06 dB
     - 89.1, 67.9
   * - kick
     - ss_cold
     - recovery 0.936 %, 0.943 %; later 0.522 %, 0.511 %
     - 68.1, 47.3
   * - loop
     - ff_hot
     - differential phase margin 60.973 deg, 60.969 deg; common-mode
       121.30 deg, 121.30 deg
     - 56.9, 40.5
   * - startup
     - ff_hot at -40 C
     - common-mode error 2.246 mV, 2.236 mV
     - 80.6, 58.4
   * - trim
     - tt, 2 dice
     - codes 27 and 28 in both; trimmed residuals, cold, hot and supply
       offsets within 0.0002 mV; step spread 2.5618 to 4.2455 %, 2.5619 to
       4.2455 %
     - 395.4, 274.0

The largest move is the settling error at 10 MS/s, 0.0002 % against a limit
of 0.05 %. The short forms took 32 % less CPU in all.

With the boosted gates the transient decks of the macro moved from the sparse
solver to KLU, and a charge tolerance of 30 fC in place of 10 fC was tried and
dropped again (failure note 2.14). Each was compared once with the long form. A 20-period cut of
the ramp at ss_cold read the same samples within 1 uV with 30 fC (82.0 and
64.5 s of CPU), an output hold of 3.716 and 3.623 ns, a clock lead of 1.571
and 1.572 ns and an input release of 1.774 and 1.766 ns, and KLU read the
same samples to the printed digit (60.1 s). A gain run at ss_hot (sample 2)
read -0.07599 % with both tolerances (94 and 71 s). The trim run on two dice
at tt read residuals and supply offsets within 0.0003 mV (544 and about 440 s
for both dice). The sine bench runs at reltol 1.5e-4 and a 1 ns step, and
half of that read 100.3 dB against 99.5 dB at ss_cold, with the largest
harmonic of orders 2 to 9 at 1.32 against 1.25 uV (321 and 253 s). The
settle, kick, loop, startup, stress and noise benches were not run in both
forms.

The transient decks then gained the time points of failure note 2.16 and a
truncation tolerance (trtol) of 60 in place of 7, the ramp bench 30 and the
sine bench 15 (failure note 2.17); the stress bench keeps 7. Each bench was
run once at tt in the new form, on the extracted core (extracted OTA, CMFB
cells and capacitor array, the other blocks from their schematics), with
``signoff sim --corner tt --samples 2``
on commit df36014 with the shunt of 10 GOhm, which has the circuits of commit
44a81cf, and is compared with the sign-off run of commit 44a81cf in the
following table. The CPU times are wall times of single runs, eight at a
time in the sign-off run and seven at a time in the new form.

.. list-table::
   :header-rows: 1
   :widths: 16 18 40 18

   * - Bench
     - Corner
     - Figures, long and short
     - CPU (s), long and short
   * - gain
     - tt, samples 1 and 2
     - gain error -0.042745 and -0.04249 %, -0.04278 and -0.042575 %;
       output common mode -3.234 and -4.188 mV, -3.288 and -4.134 mV
     - 82, 37
   * - ramp (trtol 30)
     - tt
     - largest error 0.2282 mV, 0.2284 mV; output hold 2.51 ns, 2.504 ns;
       clock lead 1.151 ns, 1.157 ns; input release 1.193 ns, 1.176 ns
       (1.107 ns at 60); power 0.82563 mW, 0.825758 mW
     - 142, 88
   * - settle, settle10
     - tt
     - error 0.0001 %, 0.00011 %; at 10 MS/s 0.00074 %, 0.00089 %
     - 72 and 68, 34 and 30
   * - settle_codes
     - tt, codes 0 to 63
     - 0.00067 to 0.00073 % at 60 (not in the sign-off table at tt)
     - 70 to 85, 34 to 35
   * - noise
     - tt at 125 C
     - code 32 145.209 uV, 145.22 uV; codes 0 and 63 146.544 and 146.729
       uV, 146.544 and 146.741 uV
     - 114 to 128, 66 to 82
   * - kick
     - tt
     - recovery 0.0228 %, 0.0241 %; later 0.2199 %, 0.2277 %
     - 68, 32
   * - loop
     - tt
     - differential phase margin 69.663 deg, 69.676 deg; common-mode
       123.767 deg, 123.766 deg
     - 63, 37
   * - startup
     - tt
     - common-mode error 1.302 mV, 1.411 mV
     - 84, 39
   * - trim
     - tt, samples 1 and 2
     - cold offsets -0.0661 and -0.1705 mV, -0.0649 and -0.1709 mV; hot
       -0.3368 and -0.1178 mV, -0.3360 and -0.1186 mV; step spread 5.853 and
       4.252 %, 5.865 and 4.249 %
     - 208, 102
   * - model
     - tt
     - model against transistors 0.0710 mV, 0.0710 mV; ratio 0.1206, 0.1208
     - 150, 93
   * - sfdr (trtol 15)
     - ss_cold, ff_hot
     - 99.8 and 102.3 dB, 101.0 and 101.5 dB; largest harmonic of orders 2
       to 9 at ss_cold 1.43 uV, 1.45 uV (trtol 30: 98.0 and 101.3 dB, fit
       residual 25.8 uV against 11.7 uV)
     - 242 and 228, 198 and 190 (sine only, six at a time)

These runs had the first time points of failure note 2.16, two pulse
sources; the PWL source that replaced them read a gain error of -0.042815 %
and an output common mode of -3.150 mV on sample 1 at tt, against -0.04278 %
and -3.288 mV. The long form of the sine bench is a run of the same commit
with the time points at the default tolerance, because the sign-off run of commit 44a81cf
printed 99.86 and 102.01 dB there. The largest move is the common-mode error
after start-up, 0.11 mV against a limit of 20 mV.
