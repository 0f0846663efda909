.. written by doc/results.py from the sign-off run of commit 8200ff7; do not edit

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
     - 0.2284 mV
     - tt
     - extracted core
     - met
   * - function
     - specification
     - at most 2 mV
     - 0.3888 mV
     - ss_hot
     - extracted core
     - met
   * - settling
     - specification
     - at most 0.05 %
     - 0.00343 %
     - ss_cold
     - extracted core
     - met
   * - gain_error
     - specification
     - at least -0.3, at most 0.3 %
     - -0.1132 %
     - ss_hot, 3 sigma of 10 samples
     - extracted core
     - met
   * - noise
     - specification
     - at most 180 uV
     - 151.4 uV
     - ff_hot at 125
     - extracted core
     - met
   * - offset_trimmed
     - specification
     - at least -0.5, at most 0.5 mV
     - -0.3678 mV
     - tt, 3 sigma of 12 samples
     - extracted core
     - met
   * - offset_untrimmed
     - specification
     - no limit
     - -2.537 mV
     - tt, 3 sigma of 12 samples
     - extracted core
     - reported
   * - offset_cold
     - specification
     - at least -1.5, at most 1.5 mV
     - 0.3472 mV
     - tt sample 7
     - extracted core
     - met
   * - offset_hot
     - specification
     - at least -1.5, at most 1.5 mV
     - 0.532 mV
     - tt sample 12
     - extracted core
     - met
   * - pm_diff
     - specification
     - at least 55 deg
     - 61.3 deg
     - ff_hot
     - extracted core
     - met
   * - pm_cm
     - specification
     - at least 55 deg
     - 120.8 deg
     - ss_hot
     - extracted core
     - met
   * - power
     - specification
     - at most 1.5 mW
     - 0.8256 mW
     - tt
     - extracted core
     - met
   * - startup
     - specification
     - at least -20, at most 20 mV
     - 6.04 mV
     - ss_cold
     - extracted core
     - met
   * - model_match
     - specification
     - at most 1 mV
     - 0.09183 mV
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
     - 0.0009 %
     - tt
     - extracted core
     - reported
   * - tracking_plain
     - project
     - at most 3 dB
     - 0.7062 dB
     - ss_cold
     - extracted core
     - met
   * - sfdr_nyquist
     - project
     - at least 70 dB
     - 95.8 dB
     - ss_hot
     - extracted core
     - met
   * - model_harmonic
     - project
     - at most 3 dB
     - 0 dB
     - tt
     - extracted core
     - met
   * - switch_ron
     - project
     - at most 500 Ohm
     - 488.4 Ohm
     - ss_cold
     - extracted core
     - met
   * - chord_gain_pos
     - project
     - at least 70 dB
     - 70.6 dB
     - ss_hot
     - extracted core
     - met
   * - chord_gain_neg
     - project
     - at least 70 dB
     - 70.6 dB
     - ss_hot
     - extracted core
     - met
   * - output_cm
     - project
     - at least -20, at most 20 mV
     - 18.8 mV
     - ss_cold, 3 sigma of 10 samples
     - extracted core
     - met
   * - settling_codes
     - project
     - at most 0.05 %
     - 0.00391 %
     - ss_cold code 0
     - extracted core
     - met
   * - cmfb1_kick
     - project
     - at most 10 %
     - 1.002 %
     - ss_cold
     - extracted core
     - met
   * - cmfb1_kick_later
     - project
     - at most 10 %
     - 0.5029 %
     - ss_cold
     - extracted core
     - met
   * - startup_cold_high
     - project
     - at least -20, at most 20 mV
     - 1.643 mV
     - ff_hot at -40
     - extracted core
     - met
   * - clock_lead
     - project
     - at least 0 ns
     - 1.003 ns
     - ff_hot
     - extracted core
     - met
   * - input_release
     - project
     - at least 0 ns
     - 0.927 ns
     - ff_hot
     - extracted core
     - met
   * - output_hold
     - project
     - at least 1.5 ns
     - 1.931 ns
     - ff_hot
     - extracted core
     - met
   * - boost_pairs
     - project
     - at most 0 mV
     - 79.2 mV
     - ss_hot
     - extracted core
     - missed, listed
   * - boost_junctions
     - project
     - at most 0 mV
     - 74.6 mV
     - ss_cold
     - extracted core
     - missed, listed
   * - boost_oxide
     - project
     - at most 0 mV
     - 0 mV
     - tt
     - extracted core
     - met
   * - trim_step_temp
     - project
     - at most 10 %
     - 6.637 %
     - ss_cold
     - extracted core
     - met
   * - noise_codes
     - project
     - at most 180 uV
     - 153.0 uV
     - ff_hot code 63 at 125
     - extracted core
     - met
   * - offset_supply
     - project
     - at least -0.5, at most 0.5 mV
     - -0.5146 mV
     - tt, 3 sigma of 12 samples
     - extracted core
     - missed, listed
   * - trim_step_spread
     - project
     - at most 10 %
     - 8.976 %
     - tt sample 7
     - extracted core
     - met
   * - model_match_ratio
     - project
     - at most 0.5
     - 0.1297
     - ff_hot
     - model
     - met
   * - model_settle10
     - project
     - at most 0.05 %
     - 0.00372 %
     - ff_hot
     - extracted core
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
