Crossing runs
=============

This document is written by ``make crossings``. The run of 2026-12-24 took 28 minutes.

Each block's shortest bench was run once at the crossings that the specification's
ranges allow and the locked corners leave out: slow and cold, fast and hot at low
supply, and passives against transistors, that is slow transistors with best-case
passives and fast transistors with worst-case passives, each at both supply ends and
both temperature ends. The slow and cold crossing is the locked corner ss_cold again,
run so that the table is complete. Mismatch samples are left out.

The benches are tuning for the tuned stages and DAC, headroom and core_start for the
bias block and swing for the CML buffer with the whole chain. Each row below is judged
against the rows of the sign-off configuration that hold at every corner: tuning_low
(fpeak_min_ghz at most 1.0 GHz), tuning_high (fpeak_max_ghz at least 1.5 GHz), gain
(gain_best_db at least 12 dB), rejection (rejection_db at least 10 dB), swing
(swing_min_mvpp at least 300 mVpp), function (cycles_missed at most 0 cycles), headroom
(headroom_mv at least 50 mV), core_start (core_start_ns at most 1000 ns), centring
(centring_pct at most 10 %), code_room (best_code from 2 to 13 code). The runs used
kobclk_stage as extracted from the layout and the other cells as drawn in their
schematics. The circuits, benches or sign-off files changed 5 times while the runs went
on. The column Inputs numbers each state of them, 1 being the state at the start, and a
run that spans a change shows both. A run that stopped with an error is listed as an
error.

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Bench
     - Figures
     - Verdict
     - Inputs
   * - x_ss_cold
     - ss, 1.08 V, -40 C, wcs passives
     - tuning
     - fpeak_min_ghz = 0.4522, fpeak_max_ghz = 1.7396, gain_best_db = 11.239, rejection_db = 22.534, centring_pct = 4.1844, best_code = 6
     - missed: gain (at least 12 dB)
     - 5
   * - x_ss_cold
     - ss, 1.08 V, -40 C, wcs passives
     - headroom
     - headroom_mv = 40.291
     - missed: headroom (at least 50 mV)
     - 5
   * - x_ss_cold
     - ss, 1.08 V, -40 C, wcs passives
     - core_start
     - core_start_ns = 134.31
     - met
     - 6
   * - x_ss_cold
     - ss, 1.08 V, -40 C, wcs passives
     - swing
     - swing_min_mvpp = 294.25, cycles_missed = 0
     - missed: swing (at least 300 mVpp)
     - 1 to 2
   * - x_ff_hot_low
     - ff, 1.08 V, 105 C, bcs passives
     - tuning
     - fpeak_min_ghz = 0.6906, fpeak_max_ghz = 2.3316, gain_best_db = 10.82, rejection_db = 15.934, centring_pct = 7.401, best_code = 2
     - missed: gain (at least 12 dB)
     - 5
   * - x_ff_hot_low
     - ff, 1.08 V, 105 C, bcs passives
     - headroom
     - headroom_mv = 63.427
     - met
     - 5
   * - x_ff_hot_low
     - ff, 1.08 V, 105 C, bcs passives
     - core_start
     - core_start_ns = 62.815
     - met
     - 6
   * - x_ff_hot_low
     - ff, 1.08 V, 105 C, bcs passives
     - swing
     - swing_min_mvpp = 370.83, cycles_missed = 0
     - met
     - 1 to 2
   * - x_ss_bcs_low_cold
     - ss, 1.08 V, -40 C, bcs passives
     - tuning
     - fpeak_min_ghz = 0.5182, fpeak_max_ghz = 1.9448, gain_best_db = 10.209, rejection_db = 19.857, centring_pct = 7.6085, best_code = 4
     - missed: gain (at least 12 dB)
     - 5
   * - x_ss_bcs_low_cold
     - ss, 1.08 V, -40 C, bcs passives
     - headroom
     - headroom_mv = 52.009
     - met
     - 5 to 6
   * - x_ss_bcs_low_cold
     - ss, 1.08 V, -40 C, bcs passives
     - core_start
     - core_start_ns = 134.87
     - met
     - 6
   * - x_ss_bcs_low_cold
     - ss, 1.08 V, -40 C, bcs passives
     - swing
     - swing_min_mvpp = 282.61, cycles_missed = 0
     - missed: swing (at least 300 mVpp)
     - 1 to 2
   * - x_ss_bcs_low_hot
     - ss, 1.08 V, 105 C, bcs passives
     - tuning
     - fpeak_min_ghz = 0.5661, fpeak_max_ghz = 1.9911, gain_best_db = 10.695, rejection_db = 17.052, centring_pct = 3.3841, best_code = 4
     - missed: gain (at least 12 dB)
     - 5
   * - x_ss_bcs_low_hot
     - ss, 1.08 V, 105 C, bcs passives
     - headroom
     - headroom_mv = 20.845
     - missed: headroom (at least 50 mV)
     - 5 to 6
   * - x_ss_bcs_low_hot
     - ss, 1.08 V, 105 C, bcs passives
     - core_start
     - core_start_ns = 113.64
     - met
     - 6
   * - x_ss_bcs_low_hot
     - ss, 1.08 V, 105 C, bcs passives
     - swing
     - swing_min_mvpp = 361.51, cycles_missed = 0
     - met
     - 2 to 3
   * - x_ss_bcs_high_cold
     - ss, 1.32 V, -40 C, bcs passives
     - tuning
     - fpeak_min_ghz = 0.6643, fpeak_max_ghz = 2.3418, gain_best_db = 12.44, rejection_db = 19.543, centring_pct = 7.7847, best_code = 2
     - met
     - 5
   * - x_ss_bcs_high_cold
     - ss, 1.32 V, -40 C, bcs passives
     - headroom
     - headroom_mv = 95.77
     - met
     - 6
   * - x_ss_bcs_high_cold
     - ss, 1.32 V, -40 C, bcs passives
     - core_start
     - core_start_ns = 127.44
     - met
     - 6
   * - x_ss_bcs_high_cold
     - ss, 1.32 V, -40 C, bcs passives
     - swing
     - swing_min_mvpp = 348.68, cycles_missed = 0
     - met
     - 2 to 3
   * - x_ss_bcs_high_hot
     - ss, 1.32 V, 105 C, bcs passives
     - tuning
     - fpeak_min_ghz = 0.7036, fpeak_max_ghz = 2.3441, gain_best_db = 12.712, rejection_db = 16.948, centring_pct = 5.2706, best_code = 2
     - met
     - 5
   * - x_ss_bcs_high_hot
     - ss, 1.32 V, 105 C, bcs passives
     - headroom
     - headroom_mv = 88.061
     - met
     - 6
   * - x_ss_bcs_high_hot
     - ss, 1.32 V, 105 C, bcs passives
     - core_start
     - core_start_ns = 108.23
     - met
     - 6
   * - x_ss_bcs_high_hot
     - ss, 1.32 V, 105 C, bcs passives
     - swing
     - swing_min_mvpp = 437.52, cycles_missed = 0
     - met
     - 2 to 3
   * - x_ff_wcs_low_cold
     - ff, 1.08 V, -40 C, wcs passives
     - tuning
     - fpeak_min_ghz = 0.5464, fpeak_max_ghz = 2.0083, gain_best_db = 11.835, rejection_db = 21.135, centring_pct = 3.36, best_code = 4
     - missed: gain (at least 12 dB)
     - 5
   * - x_ff_wcs_low_cold
     - ff, 1.08 V, -40 C, wcs passives
     - headroom
     - headroom_mv = 89.796
     - met
     - 6
   * - x_ff_wcs_low_cold
     - ff, 1.08 V, -40 C, wcs passives
     - core_start
     - core_start_ns = 107.66
     - met
     - 6
   * - x_ff_wcs_low_cold
     - ff, 1.08 V, -40 C, wcs passives
     - swing
     - swing_min_mvpp = 324.2, cycles_missed = 0
     - met
     - 3 to 4
   * - x_ff_wcs_low_hot
     - ff, 1.08 V, 105 C, wcs passives
     - tuning
     - fpeak_min_ghz = 0.6117, fpeak_max_ghz = 2.1031, gain_best_db = 11.758, rejection_db = 18.367, centring_pct = 6.0051, best_code = 3
     - missed: gain (at least 12 dB)
     - 5
   * - x_ff_wcs_low_hot
     - ff, 1.08 V, 105 C, wcs passives
     - headroom
     - headroom_mv = 50.46
     - met
     - 6
   * - x_ff_wcs_low_hot
     - ff, 1.08 V, 105 C, wcs passives
     - core_start
     - core_start_ns = 63.592
     - met
     - 6
   * - x_ff_wcs_low_hot
     - ff, 1.08 V, 105 C, wcs passives
     - swing
     - swing_min_mvpp = 355.38, cycles_missed = 0
     - met
     - 3 to 5
   * - x_ff_wcs_high_cold
     - ff, 1.32 V, -40 C, wcs passives
     - tuning
     - fpeak_min_ghz = 0.6727, fpeak_max_ghz = 2.3492, gain_best_db = 13.632, rejection_db = 21.088, centring_pct = 7.1436, best_code = 2
     - met
     - 5
   * - x_ff_wcs_high_cold
     - ff, 1.32 V, -40 C, wcs passives
     - headroom
     - headroom_mv = 91.15
     - met
     - 6
   * - x_ff_wcs_high_cold
     - ff, 1.32 V, -40 C, wcs passives
     - core_start
     - core_start_ns = 102.29
     - met
     - 6
   * - x_ff_wcs_high_cold
     - ff, 1.32 V, -40 C, wcs passives
     - swing
     - swing_min_mvpp = 387.53, cycles_missed = 0
     - met
     - 3 to 5
   * - x_ff_wcs_high_hot
     - ff, 1.32 V, 105 C, wcs passives
     - tuning
     - fpeak_min_ghz = 0.7344, fpeak_max_ghz = 2.4139, gain_best_db = 13.502, rejection_db = 18.189, centring_pct = 1.6037, best_code = 2
     - met
     - 5
   * - x_ff_wcs_high_hot
     - ff, 1.32 V, 105 C, wcs passives
     - headroom
     - headroom_mv = 11.792
     - missed: headroom (at least 50 mV)
     - 6
   * - x_ff_wcs_high_hot
     - ff, 1.32 V, 105 C, wcs passives
     - core_start
     - core_start_ns = 57.986
     - met
     - 6
   * - x_ff_wcs_high_hot
     - ff, 1.32 V, 105 C, wcs passives
     - swing
     - swing_min_mvpp = 423.93, cycles_missed = 0
     - met
     - 4 to 6

Of 40 runs, 29 met every row, 11 missed at least one and 0 ended in an error.
