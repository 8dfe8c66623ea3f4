Crossing runs
=============

The shortest bench of each block was run once at the crossings of the specification's
ranges, by ``make crossings`` on 2026-12-24.
The tuned stage is the extracted layout, the other blocks are schematics. Each line is
the verdict that ``signoff sim`` printed for one row at that crossing.

Crossings:

- ``x_ss_cold``: ss, 1.08 V, -40 C, wcs passives (slow and cold)
- ``x_ff_hot_low``: ff, 1.08 V, 105 C, bcs passives (fast and hot at low supply)
- ``x_ss_bcs_low_cold``: ss, 1.08 V, -40 C, bcs passives
- ``x_ss_bcs_low_hot``: ss, 1.08 V, 105 C, bcs passives
- ``x_ss_bcs_high_cold``: ss, 1.32 V, -40 C, bcs passives
- ``x_ss_bcs_high_hot``: ss, 1.32 V, 105 C, bcs passives
- ``x_ff_wcs_low_cold``: ff, 1.08 V, -40 C, wcs passives
- ``x_ff_wcs_low_hot``: ff, 1.08 V, 105 C, wcs passives
- ``x_ff_wcs_high_cold``: ff, 1.32 V, -40 C, wcs passives
- ``x_ff_wcs_high_hot``: ff, 1.32 V, 105 C, wcs passives

Blocks and benches:

- ``tuning``: tuned stages and DAC
- ``headroom``: bias block and stack
- ``core_start``: bias block
- ``swing``: CML buffer with the whole chain

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Row and figure
   * - x_ss_cold
     - tuning
     - tuning_low met: 0.4048 GHz (at most 1) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_high met: 1.5581 GHz (at least 1.5) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - gain met: 12.7286 dB (at least 12) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - rejection met: 23.3196 dB (at least 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_low_stretch met: 0.4048 GHz (at most 0.9) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_high_stretch missed: 1.5581 GHz (at least 1.7) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_low_fast_hot met: 0.4048 GHz (at most 1) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_high_fast_hot met: 1.5581 GHz (at least 1.5) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - gain_fast_hot met: 12.7286 dB (at least 12) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - centring met: 8.4275 % (at most 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - code_room met: 7 code (at least 2, at most 13) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - centring_fast_hot met: 8.4275 % (at most 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - code_room_fast_hot met: 7 code (at least 2, at most 13) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - headroom
     - headroom met: 70.0987 mV (at least 50) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - headroom
     - headroom_fast_hot met: 70.0987 mV (at least 50) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - core_start
     - core_start met: 135.936 ns (at most 1000) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - swing met: 333.191 mVpp (at least 300) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - swing_fast_hot met: 333.191 mVpp (at least 300) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_low met: 0.6358 GHz (at most 1) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_high met: 2.1449 GHz (at least 1.5) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - gain met: 12.2735 dB (at least 12) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - rejection met: 16.3687 dB (at least 10) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_low_stretch met: 0.6358 GHz (at most 0.9) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_high_stretch met: 2.1449 GHz (at least 1.7) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_low_fast_hot met: 0.6358 GHz (at most 1) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_high_fast_hot met: 2.1449 GHz (at least 1.5) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - gain_fast_hot met: 12.2735 dB (at least 12) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - centring met: 3.1148 % (at most 10) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - code_room met: 3 code (at least 2, at most 13) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - centring_fast_hot met: 3.1148 % (at most 10) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - code_room_fast_hot met: 3 code (at least 2, at most 13) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - headroom
     - headroom met: 53.8314 mV (at least 50) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - headroom
     - headroom_fast_hot met: 53.8314 mV (at least 50) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - core_start
     - core_start met: 62.1386 ns (at most 1000) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - swing met: 437.0165 mVpp (at least 300) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - function met: 0 cycles (at most 0) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - swing_fast_hot met: 437.0165 mVpp (at least 300) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_low met: 0.4724 GHz (at most 1) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_high met: 1.7722 GHz (at least 1.5) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - gain missed: 11.7361 dB (at least 12) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - rejection met: 20.5281 dB (at least 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_low_stretch met: 0.4724 GHz (at most 0.9) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_high_stretch met: 1.7722 GHz (at least 1.7) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_low_fast_hot met: 0.4724 GHz (at most 1) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_high_fast_hot met: 1.7722 GHz (at least 1.5) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - gain_fast_hot missed: 11.7361 dB (at least 12) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - centring met: 7.9974 % (at most 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - code_room met: 5 code (at least 2, at most 13) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - centring_fast_hot met: 7.9974 % (at most 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - code_room_fast_hot met: 5 code (at least 2, at most 13) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - headroom
     - headroom met: 60.7707 mV (at least 50) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - headroom
     - headroom_fast_hot met: 60.7707 mV (at least 50) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - core_start
     - core_start met: 136.448 ns (at most 1000) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - swing met: 325.3518 mVpp (at least 300) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - swing_fast_hot met: 325.3518 mVpp (at least 300) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_low met: 0.522 GHz (at most 1) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_high met: 1.8353 GHz (at least 1.5) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - gain met: 12.0946 dB (at least 12) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - rejection met: 17.8145 dB (at least 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_low_stretch met: 0.522 GHz (at most 0.9) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_high_stretch met: 1.8353 GHz (at least 1.7) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_low_fast_hot met: 0.522 GHz (at most 1) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_high_fast_hot met: 1.8353 GHz (at least 1.5) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - gain_fast_hot met: 12.0946 dB (at least 12) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - centring missed: 10.695 % (at most 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - code_room met: 4 code (at least 2, at most 13) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - centring_fast_hot missed: 10.695 % (at most 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - code_room_fast_hot met: 4 code (at least 2, at most 13) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - headroom
     - headroom missed: 37.3187 mV (at least 50) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - headroom
     - headroom_fast_hot missed: 37.3187 mV (at least 50) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - core_start
     - core_start met: 112.584 ns (at most 1000) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - swing met: 408.2377 mVpp (at least 300) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - swing_fast_hot met: 408.2377 mVpp (at least 300) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_low met: 0.6048 GHz (at most 1) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_high met: 2.1293 GHz (at least 1.5) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - gain met: 14.0981 dB (at least 12) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - rejection met: 20.1844 dB (at least 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_low_stretch met: 0.6048 GHz (at most 0.9) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_high_stretch met: 2.1293 GHz (at least 1.7) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_low_fast_hot met: 0.6048 GHz (at most 1) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_high_fast_hot met: 2.1293 GHz (at least 1.5) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - gain_fast_hot met: 14.0981 dB (at least 12) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - centring met: 3.8598 % (at most 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - code_room met: 3 code (at least 2, at most 13) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - centring_fast_hot met: 3.8598 % (at most 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - code_room_fast_hot met: 3 code (at least 2, at most 13) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - headroom
     - headroom met: 91.2642 mV (at least 50) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - headroom
     - headroom_fast_hot met: 91.2642 mV (at least 50) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - core_start
     - core_start met: 128.931 ns (at most 1000) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - swing met: 410.8769 mVpp (at least 300) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - swing_fast_hot met: 410.8769 mVpp (at least 300) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_low met: 0.6455 GHz (at most 1) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_high met: 2.1483 GHz (at least 1.5) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - gain met: 14.0658 dB (at least 12) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - rejection met: 17.3451 dB (at least 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_low_stretch met: 0.6455 GHz (at most 0.9) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_high_stretch met: 2.1483 GHz (at least 1.7) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_low_fast_hot met: 0.6455 GHz (at most 1) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_high_fast_hot met: 2.1483 GHz (at least 1.5) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - gain_fast_hot met: 14.0658 dB (at least 12) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - centring met: 1.3613 % (at most 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - code_room met: 3 code (at least 2, at most 13) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - centring_fast_hot met: 1.3613 % (at most 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - code_room_fast_hot met: 3 code (at least 2, at most 13) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - headroom
     - headroom met: 64.3708 mV (at least 50) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - headroom
     - headroom_fast_hot met: 64.3708 mV (at least 50) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - core_start
     - core_start met: 106.961 ns (at most 1000) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - swing met: 513.7954 mVpp (at least 300) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - swing_fast_hot met: 513.7954 mVpp (at least 300) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_low met: 0.4896 GHz (at most 1) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_high met: 1.7983 GHz (at least 1.5) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - gain met: 13.4029 dB (at least 12) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - rejection met: 21.9096 dB (at least 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_low_stretch met: 0.4896 GHz (at most 0.9) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_high_stretch met: 1.7983 GHz (at least 1.7) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_low_fast_hot met: 0.4896 GHz (at most 1) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_high_fast_hot met: 1.7983 GHz (at least 1.5) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - gain_fast_hot met: 13.4029 dB (at least 12) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - centring met: 5.6542 % (at most 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - code_room met: 5 code (at least 2, at most 13) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - centring_fast_hot met: 5.6542 % (at most 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - code_room_fast_hot met: 5 code (at least 2, at most 13) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - headroom
     - headroom met: 87.0834 mV (at least 50) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - headroom
     - headroom_fast_hot met: 87.0834 mV (at least 50) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - core_start
     - core_start met: 108.43 ns (at most 1000) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - swing met: 389.9601 mVpp (at least 300) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - swing_fast_hot met: 389.9601 mVpp (at least 300) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_low met: 0.5518 GHz (at most 1) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_high met: 1.8941 GHz (at least 1.5) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - gain met: 13.2918 dB (at least 12) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - rejection met: 19.0362 dB (at least 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_low_stretch met: 0.5518 GHz (at most 0.9) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_high_stretch met: 1.8941 GHz (at least 1.7) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_low_fast_hot met: 0.5518 GHz (at most 1) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_high_fast_hot met: 1.8941 GHz (at least 1.5) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - gain_fast_hot met: 13.2918 dB (at least 12) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - centring met: 6.4314 % (at most 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - code_room met: 4 code (at least 2, at most 13) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - centring_fast_hot met: 6.4314 % (at most 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - code_room_fast_hot met: 4 code (at least 2, at most 13) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - headroom
     - headroom missed: 48.4934 mV (at least 50) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - headroom
     - headroom_fast_hot missed: 48.4934 mV (at least 50) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - core_start
     - core_start met: 62.9576 ns (at most 1000) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - swing met: 456.4311 mVpp (at least 300) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - swing_fast_hot met: 456.4311 mVpp (at least 300) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_low met: 0.6023 GHz (at most 1) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_high met: 2.1013 GHz (at least 1.5) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - gain met: 15.3526 dB (at least 12) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - rejection met: 21.8372 dB (at least 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_low_stretch met: 0.6023 GHz (at most 0.9) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_high_stretch met: 2.1013 GHz (at least 1.7) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_low_fast_hot met: 0.6023 GHz (at most 1) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_high_fast_hot met: 2.1013 GHz (at least 1.5) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - gain_fast_hot met: 15.3526 dB (at least 12) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - centring met: 4.9627 % (at most 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - code_room met: 3 code (at least 2, at most 13) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - centring_fast_hot met: 4.9627 % (at most 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - code_room_fast_hot met: 3 code (at least 2, at most 13) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - headroom
     - headroom met: 115.24 mV (at least 50) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - headroom
     - headroom_fast_hot met: 115.24 mV (at least 50) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - core_start
     - core_start met: 103.006 ns (at most 1000) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - swing met: 468.0834 mVpp (at least 300) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - swing_fast_hot met: 468.0834 mVpp (at least 300) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_low met: 0.6586 GHz (at most 1) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_high met: 2.1639 GHz (at least 1.5) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - gain met: 15.1547 dB (at least 12) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - rejection met: 19.2358 dB (at least 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_low_stretch met: 0.6586 GHz (at most 0.9) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_high_stretch met: 2.1639 GHz (at least 1.7) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_low_fast_hot met: 0.6586 GHz (at most 1) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_high_fast_hot met: 2.1639 GHz (at least 1.5) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - gain_fast_hot met: 15.1547 dB (at least 12) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - centring missed: 11.5095 % (at most 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - code_room met: 2 code (at least 2, at most 13) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - centring_fast_hot missed: 11.5095 % (at most 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - code_room_fast_hot met: 2 code (at least 2, at most 13) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - headroom
     - headroom missed: 23.1723 mV (at least 50) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - headroom
     - headroom_fast_hot missed: 23.1723 mV (at least 50) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - core_start
     - core_start met: 57.5162 ns (at most 1000) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - swing met: 553.7507 mVpp (at least 300) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - swing_fast_hot met: 553.7507 mVpp (at least 300) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_high_hot temp=105.0 vdd=1.32

13 rows missed or runs failed.
