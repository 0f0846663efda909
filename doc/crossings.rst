..  written by moorgainstage.crossings (make crossings); do not edit

Rows at the crossings
=====================

Run of ``make crossings`` on commit 75a4bb2, 2026-12-25, exit status 0. Each line is the verdict that signoff sim printed.

Netlists: Not a sign-off. Schematic of clkgen, refgen, bias, tgate, trimdac; runs in build/crossings/runs/spec

::

   row function, met on the schematic: 0.4312 mV (at most 2) at ff_hot_low; 4 values from 0.1363 to 0.4312
   row settling, met on the schematic: 0.00032 % (at most 0.05) at ff_hot_low; 4 values from 7e-05 to 0.00032
   row pm_diff, met on the schematic: 58.6151 deg (at least 55) at ss_hot_high_fast; 4 values from 58.615 to 68.384
   row pm_cm, met on the schematic: 117.707 deg (at least 55) at ff_cold_high; 4 values from 117.71 to 125.47
   row startup, met on the schematic: 12.0469 mV (at least -20, at most 20) at ss_cold_high; 4 values from -1.2465 to 12.047
   row clock_lead, met on the schematic: 0.478 ns (at least 0) at ff_cold_high; 4 values from 0.478 to 0.86
   row output_hold, met on the schematic: 1.571 ns (at least 1) at ff_cold_high; 4 values from 1.571 to 2.406
