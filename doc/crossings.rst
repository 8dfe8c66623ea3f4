Crossing runs
=============

The shortest bench of each block was run once at the crossings of the specification's
ranges, by ``make crossings`` on 2026-12-25.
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
     - tuning_low met: 0.57 GHz (at most 1) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_high met: 1.6026 GHz (at least 1.5) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - gain met: 14.4687 dB (at least 12) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - rejection met: 26.4393 dB (at least 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_low_stretch met: 0.57 GHz (at most 0.9) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_high_stretch missed: 1.6026 GHz (at least 1.7) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_low_fast_hot met: 0.57 GHz (at most 1) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_high_fast_hot met: 1.6026 GHz (at least 1.5) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - gain_fast_hot met: 14.4687 dB (at least 12) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - centring met: 4.1626 % (at most 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - code_room met: 7 code (at least 2, at most 13) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - centring_fast_hot met: 4.1626 % (at most 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - centring_typical_hot met: 4.1626 % (at most 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - code_room_fast_hot met: 7 code (at least 2, at most 13) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - headroom
     - headroom met: 50.2294 mV (at least 50) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - headroom
     - headroom_fast_hot met: 50.2294 mV (at least 50) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - core_start
     - core_start met: 226.776 ns (at most 1000) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - swing met: 341.5432 mVpp (at least 300) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - swing_fast_hot met: 341.5432 mVpp (at least 300) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_low met: 0.7118 GHz (at most 1) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_high met: 1.9135 GHz (at least 1.5) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - gain met: 12.0185 dB (at least 12) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - rejection met: 18.1928 dB (at least 10) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_low_stretch met: 0.7118 GHz (at most 0.9) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_high_stretch met: 1.9135 GHz (at least 1.7) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_low_fast_hot met: 0.7118 GHz (at most 1) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_high_fast_hot met: 1.9135 GHz (at least 1.5) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - gain_fast_hot met: 12.0185 dB (at least 12) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - centring met: 4.7112 % (at most 10) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - code_room met: 4 code (at least 2, at most 13) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - centring_fast_hot met: 4.7112 % (at most 10) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - centring_typical_hot met: 4.7112 % (at most 10) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - code_room_fast_hot met: 4 code (at least 2, at most 13) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - headroom
     - headroom missed: 44.9653 mV (at least 50) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - headroom
     - headroom_fast_hot missed: 44.9653 mV (at least 50) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - core_start
     - core_start met: 134.883 ns (at most 1000) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - swing met: 416.5429 mVpp (at least 300) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - function met: 0 cycles (at most 0) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - swing_fast_hot met: 416.5429 mVpp (at least 300) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_low met: 0.6749 GHz (at most 1) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_high met: 1.8443 GHz (at least 1.5) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - gain met: 13.2704 dB (at least 12) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - rejection met: 23.0264 dB (at least 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_low_stretch met: 0.6749 GHz (at most 0.9) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_high_stretch met: 1.8443 GHz (at least 1.7) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_low_fast_hot met: 0.6749 GHz (at most 1) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_high_fast_hot met: 1.8443 GHz (at least 1.5) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - gain_fast_hot met: 13.2704 dB (at least 12) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - centring met: 0.6781 % (at most 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - code_room met: 5 code (at least 2, at most 13) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - centring_fast_hot met: 0.6781 % (at most 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - centring_typical_hot met: 0.6781 % (at most 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - code_room_fast_hot met: 5 code (at least 2, at most 13) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - headroom
     - headroom missed: 45.8045 mV (at least 50) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - headroom
     - headroom_fast_hot missed: 45.8045 mV (at least 50) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - core_start
     - core_start met: 216.949 ns (at most 1000) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - swing met: 341.3836 mVpp (at least 300) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - swing_fast_hot met: 341.3836 mVpp (at least 300) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_low met: 0.6952 GHz (at most 1) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_high met: 1.8674 GHz (at least 1.5) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - gain met: 12.9439 dB (at least 12) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - rejection met: 19.1891 dB (at least 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_low_stretch met: 0.6952 GHz (at most 0.9) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_high_stretch met: 1.8674 GHz (at least 1.7) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_low_fast_hot met: 0.6952 GHz (at most 1) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_high_fast_hot met: 1.8674 GHz (at least 1.5) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - gain_fast_hot met: 12.9439 dB (at least 12) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - centring met: 0.9621 % (at most 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - code_room met: 5 code (at least 2, at most 13) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - centring_fast_hot met: 0.9621 % (at most 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - centring_typical_hot met: 0.9621 % (at most 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - code_room_fast_hot met: 5 code (at least 2, at most 13) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - headroom
     - headroom missed: 19.5391 mV (at least 50) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - headroom
     - headroom_fast_hot missed: 19.5391 mV (at least 50) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - core_start
     - core_start met: 172.829 ns (at most 1000) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - swing met: 437.8688 mVpp (at least 300) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - swing_fast_hot met: 437.8688 mVpp (at least 300) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_low met: 0.6954 GHz (at most 1) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_high met: 1.9005 GHz (at least 1.5) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - gain met: 14.3737 dB (at least 12) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - rejection met: 23.5263 dB (at least 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_low_stretch met: 0.6954 GHz (at most 0.9) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_high_stretch met: 1.9005 GHz (at least 1.7) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_low_fast_hot met: 0.6954 GHz (at most 1) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_high_fast_hot met: 1.9005 GHz (at least 1.5) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - gain_fast_hot met: 14.3737 dB (at least 12) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - centring met: 2.3534 % (at most 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - code_room met: 5 code (at least 2, at most 13) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - centring_fast_hot met: 2.3534 % (at most 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - centring_typical_hot met: 2.3534 % (at most 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - code_room_fast_hot met: 5 code (at least 2, at most 13) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - headroom
     - headroom met: 57.4642 mV (at least 50) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - headroom
     - headroom_fast_hot met: 57.4642 mV (at least 50) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - core_start
     - core_start met: 214.681 ns (at most 1000) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - swing met: 369.6147 mVpp (at least 300) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - swing_fast_hot met: 369.6147 mVpp (at least 300) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_low met: 0.7221 GHz (at most 1) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_high met: 1.9444 GHz (at least 1.5) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - gain met: 14.2712 dB (at least 12) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - rejection met: 19.9385 dB (at least 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_low_stretch met: 0.7221 GHz (at most 0.9) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_high_stretch met: 1.9444 GHz (at least 1.7) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_low_fast_hot met: 0.7221 GHz (at most 1) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_high_fast_hot met: 1.9444 GHz (at least 1.5) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - gain_fast_hot met: 14.2712 dB (at least 12) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - centring met: 2.2518 % (at most 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - code_room met: 4 code (at least 2, at most 13) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - centring_fast_hot met: 2.2518 % (at most 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - centring_typical_hot met: 2.2518 % (at most 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - code_room_fast_hot met: 4 code (at least 2, at most 13) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - headroom
     - headroom met: 66.7971 mV (at least 50) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - headroom
     - headroom_fast_hot met: 66.7971 mV (at least 50) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - core_start
     - core_start met: 170.476 ns (at most 1000) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - swing met: 478.1795 mVpp (at least 300) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - swing_fast_hot met: 478.1795 mVpp (at least 300) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_low met: 0.5518 GHz (at most 1) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_high met: 1.5815 GHz (at least 1.5) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - gain met: 13.3441 dB (at least 12) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - rejection met: 24.8628 dB (at least 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_low_stretch met: 0.5518 GHz (at most 0.9) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_high_stretch missed: 1.5815 GHz (at least 1.7) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_low_fast_hot met: 0.5518 GHz (at most 1) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_high_fast_hot met: 1.5815 GHz (at least 1.5) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - gain_fast_hot met: 13.3441 dB (at least 12) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - centring met: 1.5498 % (at most 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - code_room met: 8 code (at least 2, at most 13) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - centring_fast_hot met: 1.5498 % (at most 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - centring_typical_hot met: 1.5498 % (at most 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - code_room_fast_hot met: 8 code (at least 2, at most 13) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - headroom
     - headroom met: 52.6195 mV (at least 50) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - headroom
     - headroom_fast_hot met: 52.6195 mV (at least 50) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - core_start
     - core_start met: 180.238 ns (at most 1000) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - swing met: 350.7947 mVpp (at least 300) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - swing_fast_hot met: 350.7947 mVpp (at least 300) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_low met: 0.5973 GHz (at most 1) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_high met: 1.6384 GHz (at least 1.5) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - gain met: 12.827 dB (at least 12) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - rejection met: 20.8653 dB (at least 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_low_stretch met: 0.5973 GHz (at most 0.9) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_high_stretch missed: 1.6384 GHz (at least 1.7) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_low_fast_hot met: 0.5973 GHz (at most 1) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_high_fast_hot met: 1.6384 GHz (at least 1.5) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - gain_fast_hot met: 12.827 dB (at least 12) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - centring met: 2.5054 % (at most 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - code_room met: 7 code (at least 2, at most 13) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - centring_fast_hot met: 2.5054 % (at most 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - centring_typical_hot met: 2.5054 % (at most 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - code_room_fast_hot met: 7 code (at least 2, at most 13) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - headroom
     - headroom missed: 34.2167 mV (at least 50) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - headroom
     - headroom_fast_hot missed: 34.2167 mV (at least 50) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - core_start
     - core_start met: 135.563 ns (at most 1000) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - swing met: 431.7551 mVpp (at least 300) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - swing_fast_hot met: 431.7551 mVpp (at least 300) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_low met: 0.5668 GHz (at most 1) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_high met: 1.6265 GHz (at least 1.5) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - gain met: 14.4353 dB (at least 12) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - rejection met: 25.6195 dB (at least 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_low_stretch met: 0.5668 GHz (at most 0.9) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_high_stretch missed: 1.6265 GHz (at least 1.7) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_low_fast_hot met: 0.5668 GHz (at most 1) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_high_fast_hot met: 1.6265 GHz (at least 1.5) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - gain_fast_hot met: 14.4353 dB (at least 12) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - centring met: 3.7575 % (at most 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - code_room met: 7 code (at least 2, at most 13) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - centring_fast_hot met: 3.7575 % (at most 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - centring_typical_hot met: 3.7575 % (at most 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - code_room_fast_hot met: 7 code (at least 2, at most 13) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - headroom
     - headroom met: 62.6806 mV (at least 50) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - headroom
     - headroom_fast_hot met: 62.6806 mV (at least 50) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - core_start
     - core_start met: 176.99 ns (at most 1000) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - swing met: 371.8159 mVpp (at least 300) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - swing_fast_hot met: 371.8159 mVpp (at least 300) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_low met: 0.6164 GHz (at most 1) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_high met: 1.692 GHz (at least 1.5) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - gain met: 14.0454 dB (at least 12) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - rejection met: 21.6205 dB (at least 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_low_stretch met: 0.6164 GHz (at most 0.9) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_high_stretch missed: 1.692 GHz (at least 1.7) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_low_fast_hot met: 0.6164 GHz (at most 1) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_high_fast_hot met: 1.692 GHz (at least 1.5) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - gain_fast_hot met: 14.0454 dB (at least 12) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - centring met: 4.7079 % (at most 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - code_room met: 6 code (at least 2, at most 13) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - centring_fast_hot met: 4.7079 % (at most 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - centring_typical_hot met: 4.7079 % (at most 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - code_room_fast_hot met: 6 code (at least 2, at most 13) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - headroom
     - headroom missed: 34.5646 mV (at least 50) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - headroom
     - headroom_fast_hot missed: 34.5646 mV (at least 50) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - core_start
     - core_start met: 133.844 ns (at most 1000) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - swing met: 471.6716 mVpp (at least 300) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - swing_fast_hot met: 471.6716 mVpp (at least 300) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_high_hot temp=105.0 vdd=1.32

15 rows missed or runs failed.
