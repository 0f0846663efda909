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
timing. Each finding is kept below with its failing case, its severity, the fix
that was adopted or the reason for none, and the test or run that covers it.
Figures name the run that produced them. A run named ``sim BENCH CORNER`` is
``signoff sim signoff/moorgainstage.toml BENCH --corner CORNER`` on the
schematic netlist.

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
       The held operating point of the noise bench does not converge at
       ss_cold at -40 C with code 31 or 32, and that case stands on the
       pending list (noise_op_ss_cold).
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
       of the 12 samples, by 11.0 to 20.4 % against the 10 % target. Still
       open and listed as trim_step_spread. offset_hot is met at 0.44 mV.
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
       70.8 dB at ff_hot. ss_hot misses by 1.1 dB and is listed. In the
       sign-off run of commit c646603 gain_error reads -0.147 % at ss_hot
       against 0.3 %.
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
       offset_supply reads 0.44 mV.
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

5 Run times
===========

The CPU time of each bench was taken from one run at the typical corner on
one core per ngspice process, with other simulations sharing the machine, so
the times are upper bounds. The table below gives the time of one run and the
number of runs in a whole sign-off.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 15 40

   * - Bench
     - CPU per run (s)
     - Runs
     - CPU in all (min)
     - Run that gave the time
   * - ramp
     - 150
     - 4
     - 10
     - sim ramp tt
   * - settle
     - 553
     - 4
     - 37
     - sim settle tt (five trim codes)
   * - settle10
     - 120
     - 1
     - 2
     - sim settle10 tt
   * - gain
     - 118
     - 40
     - 79
     - sim gain tt (10 samples)
   * - noise
     - 130
     - 4
     - 9
     - sim noise tt at 125 C
   * - loop
     - 104 to 218
     - 4
     - 9
     - sim loop, all corners (ss_cold is the slowest)
   * - startup
     - 86
     - 4
     - 6
     - sim startup tt
   * - trim
     - 285
     - 12
     - 57
     - sim trim tt (2 samples)
   * - switches, ota_dc
     - under 5
     - 8
     - under 1
     - sim switches, sim ota_dc

The sum is about 3.5 hours of CPU. The sign-off run of ``make check`` on
commit c646603 took 27 minutes on 8 cores and 206 minutes of CPU, which puts a
2-core machine at about 105 minutes, close to the two-hour limit of CI. The
gain and trim benches take more than half of it.
