.. written by doc/results.py from the sign-off run of commit d2a3236; do not edit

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
     - 0.2266 mV
     - tt
     - extracted core
     - met
   * - function
     - specification
     - at most 2 mV
     - 0.3864 mV
     - ss_hot
     - extracted core
     - met
   * - settling
     - specification
     - at most 0.05 %
     - 0.00363 %
     - ss_cold
     - extracted core
     - met
   * - gain_error
     - specification
     - at least -0.3, at most 0.3 %
     - -0.1438 %
     - ss_hot, 3 sigma of 10 samples
     - extracted core
     - met
   * - noise
     - specification
     - at most 180 uV
     - 151.1 uV
     - ff_hot at 125
     - extracted core
     - met
   * - offset_trimmed
     - specification
     - at least -0.5, at most 0.5 mV
     - 0.3241 mV
     - tt, 3 sigma of 12 samples
     - extracted core
     - met
   * - offset_untrimmed
     - specification
     - no limit
     - -2.741 mV
     - tt, 3 sigma of 12 samples
     - extracted core
     - reported
   * - offset_cold
     - specification
     - at least -1.5, at most 1.5 mV
     - 0.2783 mV
     - tt sample 9
     - extracted core
     - met
   * - offset_hot
     - specification
     - at least -1.5, at most 1.5 mV
     - 0.4932 mV
     - tt sample 1
     - extracted core
     - met
   * - pm_diff
     - specification
     - at least 55 deg
     - 61.0 deg
     - ff_hot
     - extracted core
     - met
   * - pm_cm
     - specification
     - at least 55 deg
     - 120.5 deg
     - ss_hot
     - extracted core
     - met
   * - power
     - specification
     - at most 1.5 mW
     - 0.8202 mW
     - tt
     - extracted core
     - met
   * - startup
     - specification
     - at least -20, at most 20 mV
     - 6.161 mV
     - ss_cold
     - extracted core
     - met
   * - model_match
     - specification
     - at most 1 mV
     - 0.2322 mV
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
     - 0.00067 %
     - tt
     - extracted core
     - reported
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
     - 16.3 mV
     - ss_cold, 3 sigma of 10 samples
     - extracted core
     - met
   * - settling_codes
     - project
     - at most 0.05 %
     - 0.00408 %
     - ss_cold code 0
     - extracted core
     - met
   * - cmfb1_kick
     - project
     - at most 10 %
     - 0.9431 %
     - ss_cold
     - extracted core
     - met
   * - cmfb1_kick_later
     - project
     - at most 10 %
     - 0.5105 %
     - ss_cold
     - extracted core
     - met
   * - startup_cold_high
     - project
     - at least -20, at most 20 mV
     - 2.236 mV
     - ff_hot at -40
     - extracted core
     - met
   * - clock_lead
     - project
     - at least 0 ns
     - 0.682 ns
     - ff_hot
     - extracted core
     - met
   * - output_hold
     - project
     - at least 1 ns
     - 1.657 ns
     - ff_hot
     - extracted core
     - met
   * - offset_supply
     - project
     - at least -0.5, at most 0.5 mV
     - 0.4019 mV
     - tt, 3 sigma of 12 samples
     - extracted core
     - met
   * - trim_step_spread
     - project
     - at most 10 %
     - 6.461 %
     - tt sample 12
     - extracted core
     - met
   * - model_match_ratio
     - project
     - at most 0.5
     - 0.3336
     - ff_hot
     - model
     - met
   * - model_settle10
     - project
     - at most 0.05 %
     - 0.00435 %
     - ff_hot
     - extracted core
     - met
   * - pm_ota
     - block
     - at least 55 deg
     - 63.1 deg
     - ff_hot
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
