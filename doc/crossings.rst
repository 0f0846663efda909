..  written by moorgainstage.crossings (make crossings); do not edit

Rows at the crossings
=====================

Run of ``make crossings`` on commit bb7a77c with uncommitted changes, 2026-12-25, exit status 1. Each line is the verdict that signoff sim printed.

Netlists: Not a sign-off. Schematic of clkgen, refgen, bias, tgate, trimdac; runs in build/crossings/runs/spec

::

   row function, met on the schematic: 0.433 mV (at most 2) at ff_hot_low; 4 values from 0.1377 to 0.433
   row settling, met on the schematic: 0.00026 % (at most 0.05) at ff_hot_low; 4 values from 4e-05 to 0.00026
   row pm_diff, met on the schematic: 56.9809 deg (at least 55) at ss_hot_high_fast; 4 values from 56.981 to 65.468
   row pm_cm, met on the schematic: 114.162 deg (at least 55) at ff_cold_high; 4 values from 114.16 to 124.42
   row startup, missed on the schematic: -24.4005 mV (at least -20, at most 20) at ff_cold_high; 4 values from -24.401 to -10.23, 1 outside
   row clock_lead, met on the schematic: 0.478 ns (at least 0) at ff_cold_high; 4 values from 0.478 to 0.86
   row output_hold, met on the schematic: 1.572 ns (at least 1) at ff_cold_high; 4 values from 1.572 to 2.406
