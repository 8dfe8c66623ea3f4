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
     - tuning_low met: 0.4075 GHz (at most 1) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_high met: 1.5645 GHz (at least 1.5) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - gain met: 12.8056 dB (at least 12) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - rejection met: 23.3836 dB (at least 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_low_stretch met: 0.4075 GHz (at most 0.9) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_high_stretch missed: 1.5645 GHz (at least 1.7) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_low_fast_hot met: 0.4075 GHz (at most 1) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_high_fast_hot met: 1.5645 GHz (at least 1.5) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - gain_fast_hot met: 12.8056 dB (at least 12) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - centring met: 7.9756 % (at most 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - code_room met: 7 code (at least 2, at most 13) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - centring_fast_hot met: 7.9756 % (at most 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - code_room_fast_hot met: 7 code (at least 2, at most 13) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - headroom
     - headroom met: 52.3501 mV (at least 50) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - headroom
     - headroom_fast_hot met: 52.3501 mV (at least 50) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - core_start
     - core_start met: 135.758 ns (at most 1000) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - swing met: 333.8155 mVpp (at least 300) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - swing_fast_hot met: 333.8155 mVpp (at least 300) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_low met: 0.6358 GHz (at most 1) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_high met: 2.143 GHz (at least 1.5) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - gain met: 12.2705 dB (at least 12) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - rejection met: 16.3666 dB (at least 10) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_low_stretch met: 0.6358 GHz (at most 0.9) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_high_stretch met: 2.143 GHz (at least 1.7) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_low_fast_hot met: 0.6358 GHz (at most 1) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_high_fast_hot met: 2.143 GHz (at least 1.5) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - gain_fast_hot met: 12.2705 dB (at least 12) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - centring met: 3.1319 % (at most 10) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - code_room met: 3 code (at least 2, at most 13) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - centring_fast_hot met: 3.1319 % (at most 10) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - code_room_fast_hot met: 3 code (at least 2, at most 13) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - headroom
     - headroom met: 52.5343 mV (at least 50) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - headroom
     - headroom_fast_hot met: 52.5343 mV (at least 50) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - core_start
     - core_start met: 63.5589 ns (at most 1000) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - swing met: 436.984 mVpp (at least 300) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - function met: 0 cycles (at most 0) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - swing_fast_hot met: 436.984 mVpp (at least 300) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_low met: 0.4764 GHz (at most 1) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_high met: 1.7862 GHz (at least 1.5) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - gain missed: 11.9791 dB (at least 12) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - rejection met: 20.7148 dB (at least 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_low_stretch met: 0.4764 GHz (at most 0.9) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_high_stretch met: 1.7862 GHz (at least 1.7) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_low_fast_hot met: 0.4764 GHz (at most 1) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_high_fast_hot met: 1.7862 GHz (at least 1.5) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - gain_fast_hot missed: 11.9791 dB (at least 12) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - centring met: 7.1799 % (at most 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - code_room met: 5 code (at least 2, at most 13) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - centring_fast_hot met: 7.1799 % (at most 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - code_room_fast_hot met: 5 code (at least 2, at most 13) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - headroom
     - headroom met: 59.2397 mV (at least 50) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - headroom
     - headroom_fast_hot met: 59.2397 mV (at least 50) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - core_start
     - core_start met: 136.223 ns (at most 1000) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - swing met: 328.9507 mVpp (at least 300) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - swing_fast_hot met: 328.9507 mVpp (at least 300) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_low met: 0.5226 GHz (at most 1) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_high met: 1.8358 GHz (at least 1.5) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - gain met: 12.1226 dB (at least 12) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - rejection met: 17.8349 dB (at least 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_low_stretch met: 0.5226 GHz (at most 0.9) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_high_stretch met: 1.8358 GHz (at least 1.7) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_low_fast_hot met: 0.5226 GHz (at most 1) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_high_fast_hot met: 1.8358 GHz (at least 1.5) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - gain_fast_hot met: 12.1226 dB (at least 12) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - centring missed: 10.602 % (at most 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - code_room met: 4 code (at least 2, at most 13) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - centring_fast_hot missed: 10.602 % (at most 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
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
     - core_start met: 114.598 ns (at most 1000) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - swing met: 409.0149 mVpp (at least 300) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - swing_fast_hot met: 409.0149 mVpp (at least 300) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_low met: 0.6105 GHz (at most 1) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_high met: 2.1434 GHz (at least 1.5) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - gain met: 14.3238 dB (at least 12) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - rejection met: 20.3598 dB (at least 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_low_stretch met: 0.6105 GHz (at most 0.9) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_high_stretch met: 2.1434 GHz (at least 1.7) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_low_fast_hot met: 0.6105 GHz (at most 1) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_high_fast_hot met: 2.1434 GHz (at least 1.5) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - gain_fast_hot met: 14.3238 dB (at least 12) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - centring met: 3.0977 % (at most 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - code_room met: 3 code (at least 2, at most 13) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - centring_fast_hot met: 3.0977 % (at most 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - code_room_fast_hot met: 3 code (at least 2, at most 13) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - headroom
     - headroom met: 90.9242 mV (at least 50) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - headroom
     - headroom_fast_hot met: 90.9242 mV (at least 50) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - core_start
     - core_start met: 128.712 ns (at most 1000) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - swing met: 414.6091 mVpp (at least 300) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - swing_fast_hot met: 414.6091 mVpp (at least 300) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_low met: 0.6483 GHz (at most 1) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_high met: 2.1547 GHz (at least 1.5) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - gain met: 14.1694 dB (at least 12) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - rejection met: 17.411 dB (at least 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_low_stretch met: 0.6483 GHz (at most 0.9) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_high_stretch met: 2.1547 GHz (at least 1.7) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_low_fast_hot met: 0.6483 GHz (at most 1) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_high_fast_hot met: 2.1547 GHz (at least 1.5) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - gain_fast_hot met: 14.1694 dB (at least 12) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - centring met: 0.9554 % (at most 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - code_room met: 3 code (at least 2, at most 13) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - centring_fast_hot met: 0.9554 % (at most 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - code_room_fast_hot met: 3 code (at least 2, at most 13) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - headroom
     - headroom met: 78.659 mV (at least 50) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - headroom
     - headroom_fast_hot met: 78.659 mV (at least 50) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - core_start
     - core_start met: 109.173 ns (at most 1000) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - swing met: 517.6217 mVpp (at least 300) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - swing_fast_hot met: 517.6217 mVpp (at least 300) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_low met: 0.4924 GHz (at most 1) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_high met: 1.803 GHz (at least 1.5) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - gain met: 13.4992 dB (at least 12) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - rejection met: 21.9818 dB (at least 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_low_stretch met: 0.4924 GHz (at most 0.9) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_high_stretch met: 1.803 GHz (at least 1.7) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_low_fast_hot met: 0.4924 GHz (at most 1) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_high_fast_hot met: 1.803 GHz (at least 1.5) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - gain_fast_hot met: 13.4992 dB (at least 12) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - centring met: 5.2927 % (at most 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - code_room met: 5 code (at least 2, at most 13) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - centring_fast_hot met: 5.2927 % (at most 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - code_room_fast_hot met: 5 code (at least 2, at most 13) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - headroom
     - headroom met: 85.3536 mV (at least 50) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - headroom
     - headroom_fast_hot met: 85.3536 mV (at least 50) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - core_start
     - core_start met: 108.689 ns (at most 1000) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - swing met: 391.527 mVpp (at least 300) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - swing_fast_hot met: 391.527 mVpp (at least 300) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_low met: 0.5517 GHz (at most 1) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_high met: 1.8925 GHz (at least 1.5) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - gain met: 13.29 dB (at least 12) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - rejection met: 19.0351 dB (at least 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_low_stretch met: 0.5517 GHz (at most 0.9) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_high_stretch met: 1.8925 GHz (at least 1.7) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_low_fast_hot met: 0.5517 GHz (at most 1) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_high_fast_hot met: 1.8925 GHz (at least 1.5) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - gain_fast_hot met: 13.29 dB (at least 12) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - centring met: 6.4731 % (at most 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - code_room met: 4 code (at least 2, at most 13) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - centring_fast_hot met: 6.4731 % (at most 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - code_room_fast_hot met: 4 code (at least 2, at most 13) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - headroom
     - headroom met: 53.4833 mV (at least 50) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - headroom
     - headroom_fast_hot met: 53.4833 mV (at least 50) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - core_start
     - core_start met: 64.4722 ns (at most 1000) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - swing met: 456.5941 mVpp (at least 300) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - swing_fast_hot met: 456.5941 mVpp (at least 300) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_low met: 0.6057 GHz (at most 1) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_high met: 2.1028 GHz (at least 1.5) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - gain met: 15.4401 dB (at least 12) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - rejection met: 21.9131 dB (at least 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_low_stretch met: 0.6057 GHz (at most 0.9) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_high_stretch met: 2.1028 GHz (at least 1.7) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_low_fast_hot met: 0.6057 GHz (at most 1) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_high_fast_hot met: 2.1028 GHz (at least 1.5) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - gain_fast_hot met: 15.4401 dB (at least 12) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - centring met: 4.6995 % (at most 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - code_room met: 3 code (at least 2, at most 13) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - centring_fast_hot met: 4.6995 % (at most 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - code_room_fast_hot met: 3 code (at least 2, at most 13) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - headroom
     - headroom met: 93.4252 mV (at least 50) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - headroom
     - headroom_fast_hot met: 93.4252 mV (at least 50) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - core_start
     - core_start met: 103.262 ns (at most 1000) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - swing met: 469.6253 mVpp (at least 300) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - swing_fast_hot met: 469.6253 mVpp (at least 300) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_low met: 0.661 GHz (at most 1) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_high met: 2.167 GHz (at least 1.5) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - gain met: 15.1768 dB (at least 12) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - rejection met: 19.2473 dB (at least 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_low_stretch met: 0.661 GHz (at most 0.9) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_high_stretch met: 2.167 GHz (at least 1.7) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_low_fast_hot met: 0.661 GHz (at most 1) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_high_fast_hot met: 2.167 GHz (at least 1.5) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - gain_fast_hot met: 15.1768 dB (at least 12) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - centring missed: 11.2429 % (at most 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - code_room met: 2 code (at least 2, at most 13) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - centring_fast_hot missed: 11.2429 % (at most 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - code_room_fast_hot met: 2 code (at least 2, at most 13) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - headroom
     - headroom missed: 14.1477 mV (at least 50) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - headroom
     - headroom_fast_hot missed: 14.1477 mV (at least 50) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - core_start
     - core_start met: 58.6404 ns (at most 1000) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - swing met: 554.2765 mVpp (at least 300) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - swing_fast_hot met: 554.2765 mVpp (at least 300) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_high_hot temp=105.0 vdd=1.32

11 rows missed or runs failed.
