..  written by moorgainstage.crossings (make crossings); do not edit

Rows at the crossings
=====================

Run of ``make crossings`` on commit 2ddfe25 with uncommitted changes, 2026-12-25, exit status 0. Each line is the verdict that signoff sim printed.

Netlists: Not a sign-off. Schematic of clkgen, refgen, bias, tgate, trimdac; runs in build/crossings/runs/spec

::

   row function, met on the schematic: 0.4332 mV (at most 2) at ff_hot_low; 4 values from 0.1366 to 0.4332
   row settling, met on the schematic: 0.00033 % (at most 0.05) at ff_hot_low; 4 values from 6e-05 to 0.00033
   row pm_diff, met on the schematic: 59.0005 deg (at least 55) at ss_hot_high_fast; 4 values from 59.001 to 68.507
   row pm_cm, met on the schematic: 118.19 deg (at least 55) at ff_cold_high; 4 values from 118.19 to 125.62
   row startup, met on the schematic: 9.61715 mV (at least -20, at most 20) at ss_cold_high; 4 values from -4.4733 to 9.6172
   row clock_lead, met on the schematic: 0.478 ns (at least 0) at ff_cold_high; 4 values from 0.478 to 0.86
   row output_hold, met on the schematic: 1.571 ns (at least 1) at ff_cold_high; 4 values from 1.571 to 2.406
