.. written by doc/results.py from the sign-off run of commit e80de73; do not edit

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 14 18 14 10

   * - Row
     - Kind
     - Limit
     - Worst figure
     - Where
     - Netlist
     - Status
   * - function_tt
     - specification
     - at most 2 mV
     - 0.2276 mV
     - tt
     - 6 of 9 leaves extracted
     - met
   * - function
     - specification
     - at most 2 mV
     - 0.3881 mV
     - ss_hot
     - 6 of 9 leaves extracted
     - met
   * - settling
     - specification
     - at most 0.05 %
     - 0.0037 %
     - ss_cold
     - 6 of 9 leaves extracted
     - met
   * - gain_error
     - specification
     - at least -0.3, at most 0.3 %
     - -0.1131 %
     - ss_hot, 3 sigma of 10 samples
     - 6 of 9 leaves extracted
     - met
   * - noise
     - specification
     - at most 180 uV
     - 152.3 uV
     - ff_hot at 125
     - 6 of 9 leaves extracted
     - met
   * - offset_trimmed
     - specification
     - at least -0.5, at most 0.5 mV
     - -0.3711 mV
     - tt, 3 sigma of 12 samples
     - 6 of 9 leaves extracted
     - met
   * - offset_untrimmed
     - specification
     - no limit
     - -2.542 mV
     - tt, 3 sigma of 12 samples
     - 6 of 9 leaves extracted
     - reported
   * - offset_cold
     - specification
     - at least -1.5, at most 1.5 mV
     - 0.3351 mV
     - tt sample 7
     - 6 of 9 leaves extracted
     - met
   * - offset_hot
     - specification
     - at least -1.5, at most 1.5 mV
     - -0.5662 mV
     - tt sample 3
     - 6 of 9 leaves extracted
     - met
   * - pm_diff
     - specification
     - at least 55 deg
     - 61.5 deg
     - ff_hot
     - 6 of 9 leaves extracted
     - met
   * - pm_cm
     - specification
     - at least 55 deg
     - 120.5 deg
     - ff_hot
     - 6 of 9 leaves extracted
     - met
   * - power
     - specification
     - at most 1.5 mW
     - 0.8282 mW
     - tt
     - 6 of 9 leaves extracted
     - met
   * - startup
     - specification
     - at least -20, at most 20 mV
     - 6.157 mV
     - ss_cold
     - 6 of 9 leaves extracted
     - met
   * - model_match
     - specification
     - at most 1 mV
     - 0.09186 mV
     - ff_hot
     - model
     - met
   * - logic_bench
     - specification
     - at most 0
     - 0
     - tt
     - logic (Icarus)
     - met
   * - logic_reset
     - specification
     - at most 0
     - 0
     - tt
     - logic (Icarus)
     - met
   * - flow_setup_slack
     - specification
     - at least 0 ns
     - 12.9 ns
     - tt
     - routed trim_sar
     - met
   * - flow_hold_slack
     - specification
     - at least 0 ns
     - 0.1146 ns
     - tt
     - routed trim_sar
     - met
   * - flow_violations
     - specification
     - at most 0
     - 0
     - tt
     - routed trim_sar
     - met
   * - sfdr
     - specification
     - at least 70 dB
     - 97.1 dB
     - ss_hot
     - model
     - reported
   * - settling_10msps
     - specification
     - at most 0.05 %
     - 0.00346 %
     - tt
     - 6 of 9 leaves extracted
     - reported
   * - tracking_plain
     - project
     - at most 3 dB
     - 0.7262 dB
     - ss_cold
     - 6 of 9 leaves extracted
     - met
   * - sfdr_nyquist
     - project
     - at least 70 dB
     - 95.2 dB
     - ss_hot
     - 6 of 9 leaves extracted
     - met
   * - model_harmonic
     - project
     - at most 3 dB
     - 0 dB
     - tt
     - 6 of 9 leaves extracted
     - met
   * - switch_ron
     - project
     - at most 500 Ohm
     - 486.5 Ohm
     - ss_cold
     - 6 of 9 leaves extracted
     - met
   * - chord_gain_pos
     - project
     - at least 70 dB
     - 70.6 dB
     - ss_hot
     - 6 of 9 leaves extracted
     - met
   * - chord_gain_neg
     - project
     - at least 70 dB
     - 70.6 dB
     - ss_hot
     - 6 of 9 leaves extracted
     - met
   * - output_cm
     - project
     - at least -20, at most 20 mV
     - 19.0 mV
     - ss_cold, 3 sigma of 10 samples
     - 6 of 9 leaves extracted
     - met
   * - settling_codes
     - project
     - at most 0.05 %
     - 0.0041 %
     - ss_cold code 0
     - 6 of 9 leaves extracted
     - met
   * - cmfb1_kick
     - project
     - at most 10 %
     - 1.024 %
     - ss_cold
     - 6 of 9 leaves extracted
     - met
   * - cmfb1_kick_later
     - project
     - at most 10 %
     - 0.5096 %
     - ss_cold
     - 6 of 9 leaves extracted
     - met
   * - startup_cold_high
     - project
     - at least -20, at most 20 mV
     - 1.486 mV
     - ff_hot at -40
     - 6 of 9 leaves extracted
     - met
   * - clock_lead
     - project
     - at least 0 ns
     - 1.508 ns
     - ff_hot
     - 6 of 9 leaves extracted
     - met
   * - input_release
     - project
     - at least 0 ns
     - 0.877 ns
     - ff_hot
     - 6 of 9 leaves extracted
     - met
   * - output_hold
     - project
     - at least 1.5 ns
     - 2.347 ns
     - ff_hot
     - 6 of 9 leaves extracted
     - met
   * - boost_level
     - project
     - at least 0.65 V
     - 0.816 V
     - ss_hot
     - 6 of 9 leaves extracted
     - met
   * - boost_pairs
     - project
     - at most 0 mV
     - 104.2 mV
     - ss_cold
     - 6 of 9 leaves extracted
     - missed, listed
   * - boost_junctions
     - project
     - at most 0 mV
     - 99.5 mV
     - ss_hot
     - 6 of 9 leaves extracted
     - missed, listed
   * - boost_oxide
     - project
     - at most 0 mV
     - 0 mV
     - tt
     - 6 of 9 leaves extracted
     - met
   * - trim_step_temp
     - project
     - at most 10 %
     - 6.637 %
     - ss_cold
     - 6 of 9 leaves extracted
     - met
   * - noise_codes
     - project
     - at most 180 uV
     - 153.8 uV
     - ff_hot code 63 at 125
     - 6 of 9 leaves extracted
     - met
   * - offset_supply
     - project
     - at least -0.5, at most 0.5 mV
     - -0.5093 mV
     - tt, 3 sigma of 12 samples
     - 6 of 9 leaves extracted
     - missed, listed
   * - trim_step_spread
     - project
     - at most 10 %
     - 8.931 %
     - tt sample 7
     - 6 of 9 leaves extracted
     - met
   * - model_match_ratio
     - project
     - at most 0.5
     - 0.1305
     - ff_hot
     - model
     - met
   * - model_settle10
     - project
     - at most 0.05 %
     - 0.00303 %
     - ff_hot
     - 6 of 9 leaves extracted
     - met
   * - pm_ota
     - block
     - at least 55 deg
     - 61.0 deg
     - ss_cold
     - extracted block
     - met
   * - cm_error
     - block
     - at least -20, at most 20 mV
     - -2.453 mV
     - ss_cold
     - extracted block
     - met
   * - cap_ratio
     - block
     - at least -0.3, at most 0.3 %
     - 0.1224 %
     - ss_hot, 3 sigma of 10 samples
     - extracted block
     - met
   * - nonoverlap
     - block
     - at least 0.5 ns
     - 1.292 ns
     - ff_hot
     - extracted block
     - met
   * - ron_amp
     - block
     - at most 500 Ohm
     - 487.6 Ohm
     - ss_cold
     - extracted block
     - met
   * - ron_top
     - block
     - at most 1000 Ohm
     - 596.8 Ohm
     - ss_cold
     - extracted block
     - met
