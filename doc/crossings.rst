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
     - tuning_low met: 0.5628 GHz (at most 1) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_high met: 1.5862 GHz (at least 1.5) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - gain met: 14.6642 dB (at least 12) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - rejection met: 25.3842 dB (at least 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_low_stretch met: 0.5628 GHz (at most 0.9) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_high_stretch missed: 1.5862 GHz (at least 1.7) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_low_fast_hot met: 0.5628 GHz (at most 1) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - tuning_high_fast_hot met: 1.5862 GHz (at least 1.5) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - gain_fast_hot met: 14.6642 dB (at least 12) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - gain_fast_cold_low_supply met: 14.6642 dB (at least 12) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - centring met: 0.6033 % (at most 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - code_room met: 8 code (at least 2, at most 13) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - centring_fast_hot met: 0.6033 % (at most 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - centring_typical_hot met: 0.6033 % (at most 10) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - tuning
     - code_room_fast_hot met: 8 code (at least 2, at most 13) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - headroom
     - headroom met: 50.2294 mV (at least 50) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - headroom
     - headroom_fast_hot met: 50.2294 mV (at least 50) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - core_start
     - core_start met: 226.777 ns (at most 1000) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - swing met: 378.9455 mVpp (at least 300) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - swing_fast_hot met: 378.9455 mVpp (at least 300) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ss_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_cold temp=-40.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_low met: 0.7036 GHz (at most 1) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_high met: 1.8959 GHz (at least 1.5) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - gain met: 12.6927 dB (at least 12) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - rejection met: 17.6007 dB (at least 10) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_low_stretch met: 0.7036 GHz (at most 0.9) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_high_stretch met: 1.8959 GHz (at least 1.7) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_low_fast_hot met: 0.7036 GHz (at most 1) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - tuning_high_fast_hot met: 1.8959 GHz (at least 1.5) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - gain_fast_hot met: 12.6927 dB (at least 12) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - gain_fast_cold_low_supply met: 12.6927 dB (at least 12) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - centring met: 5.809 % (at most 10) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - code_room met: 4 code (at least 2, at most 13) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - centring_fast_hot met: 5.809 % (at most 10) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - tuning
     - centring_typical_hot met: 5.809 % (at most 10) at x_ff_hot_low temp=105.0 vdd=1.08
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
     - core_start met: 134.885 ns (at most 1000) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - swing met: 456.1006 mVpp (at least 300) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - function met: 0 cycles (at most 0) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - swing_fast_hot met: 456.1006 mVpp (at least 300) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ff_hot_low
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_hot_low temp=105.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_low met: 0.6668 GHz (at most 1) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_high met: 1.8262 GHz (at least 1.5) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - gain met: 13.6249 dB (at least 12) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - rejection met: 22.3455 dB (at least 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_low_stretch met: 0.6668 GHz (at most 0.9) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_high_stretch met: 1.8262 GHz (at least 1.7) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_low_fast_hot met: 0.6668 GHz (at most 1) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - tuning_high_fast_hot met: 1.8262 GHz (at least 1.5) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - gain_fast_hot met: 13.6249 dB (at least 12) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - gain_fast_cold_low_supply met: 13.6249 dB (at least 12) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - centring met: 1.899 % (at most 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - code_room met: 5 code (at least 2, at most 13) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - centring_fast_hot met: 1.899 % (at most 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - tuning
     - centring_typical_hot met: 1.899 % (at most 10) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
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
     - swing met: 369.6375 mVpp (at least 300) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - swing_fast_hot met: 369.6375 mVpp (at least 300) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_low_cold temp=-40.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_low met: 0.6869 GHz (at most 1) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_high met: 1.849 GHz (at least 1.5) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - gain met: 13.5541 dB (at least 12) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - rejection met: 18.5672 dB (at least 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_low_stretch met: 0.6869 GHz (at most 0.9) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_high_stretch met: 1.849 GHz (at least 1.7) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_low_fast_hot met: 0.6869 GHz (at most 1) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - tuning_high_fast_hot met: 1.849 GHz (at least 1.5) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - gain_fast_hot met: 13.5541 dB (at least 12) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - gain_fast_cold_low_supply met: 13.5541 dB (at least 12) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - centring met: 0.2429 % (at most 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - code_room met: 5 code (at least 2, at most 13) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - centring_fast_hot met: 0.2429 % (at most 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - tuning
     - centring_typical_hot met: 0.2429 % (at most 10) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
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
     - core_start met: 172.828 ns (at most 1000) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - swing met: 478.9834 mVpp (at least 300) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - swing_fast_hot met: 478.9834 mVpp (at least 300) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_low_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_low_hot temp=105.0 vdd=1.08
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_low met: 0.6868 GHz (at most 1) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_high met: 1.881 GHz (at least 1.5) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - gain met: 14.7169 dB (at least 12) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - rejection met: 22.8251 dB (at least 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_low_stretch met: 0.6868 GHz (at most 0.9) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_high_stretch met: 1.881 GHz (at least 1.7) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_low_fast_hot met: 0.6868 GHz (at most 1) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - tuning_high_fast_hot met: 1.881 GHz (at least 1.5) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - gain_fast_hot met: 14.7169 dB (at least 12) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - gain_fast_cold_low_supply met: 14.7169 dB (at least 12) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - centring met: 1.0479 % (at most 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - code_room met: 5 code (at least 2, at most 13) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - centring_fast_hot met: 1.0479 % (at most 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - tuning
     - centring_typical_hot met: 1.0479 % (at most 10) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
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
     - core_start met: 214.672 ns (at most 1000) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - swing met: 400.1491 mVpp (at least 300) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - swing_fast_hot met: 400.1491 mVpp (at least 300) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_high_cold temp=-40.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_low met: 0.7133 GHz (at most 1) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_high met: 1.9246 GHz (at least 1.5) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - gain met: 14.8523 dB (at least 12) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - rejection met: 19.2767 dB (at least 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_low_stretch met: 0.7133 GHz (at most 0.9) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_high_stretch met: 1.9246 GHz (at least 1.7) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_low_fast_hot met: 0.7133 GHz (at most 1) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - tuning_high_fast_hot met: 1.9246 GHz (at least 1.5) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - gain_fast_hot met: 14.8523 dB (at least 12) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - gain_fast_cold_low_supply met: 14.8523 dB (at least 12) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - centring met: 3.4778 % (at most 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - code_room met: 4 code (at least 2, at most 13) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - centring_fast_hot met: 3.4778 % (at most 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - tuning
     - centring_typical_hot met: 3.4778 % (at most 10) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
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
     - core_start met: 170.486 ns (at most 1000) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - swing met: 526.7987 mVpp (at least 300) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - swing_fast_hot met: 526.7987 mVpp (at least 300) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ss_bcs_high_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ss_bcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_low met: 0.545 GHz (at most 1) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_high met: 1.5656 GHz (at least 1.5) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - gain met: 13.6575 dB (at least 12) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - rejection met: 24.0584 dB (at least 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_low_stretch met: 0.545 GHz (at most 0.9) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_high_stretch missed: 1.5656 GHz (at least 1.7) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_low_fast_hot met: 0.545 GHz (at most 1) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - tuning_high_fast_hot met: 1.5656 GHz (at least 1.5) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - gain_fast_hot met: 13.6575 dB (at least 12) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - gain_fast_cold_low_supply met: 13.6575 dB (at least 12) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - centring met: 2.7381 % (at most 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - code_room met: 8 code (at least 2, at most 13) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - centring_fast_hot met: 2.7381 % (at most 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - tuning
     - centring_typical_hot met: 2.7381 % (at most 10) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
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
     - core_start met: 180.242 ns (at most 1000) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - swing met: 384.6041 mVpp (at least 300) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - swing_fast_hot met: 384.6041 mVpp (at least 300) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_low_cold temp=-40.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_low met: 0.5902 GHz (at most 1) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_high met: 1.6229 GHz (at least 1.5) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - gain met: 13.4453 dB (at least 12) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - rejection met: 20.1441 dB (at least 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_low_stretch met: 0.5902 GHz (at most 0.9) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_high_stretch missed: 1.6229 GHz (at least 1.7) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_low_fast_hot met: 0.5902 GHz (at most 1) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - tuning_high_fast_hot met: 1.6229 GHz (at least 1.5) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - gain_fast_hot met: 13.4453 dB (at least 12) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - gain_fast_cold_low_supply met: 13.4453 dB (at least 12) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - centring met: 3.6231 % (at most 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - code_room met: 7 code (at least 2, at most 13) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - centring_fast_hot met: 3.6231 % (at most 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - tuning
     - centring_typical_hot met: 3.6231 % (at most 10) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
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
     - core_start met: 135.562 ns (at most 1000) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - swing met: 476.6976 mVpp (at least 300) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - swing_fast_hot met: 476.6976 mVpp (at least 300) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_low_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_low_hot temp=105.0 vdd=1.08
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_low met: 0.5597 GHz (at most 1) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_high met: 1.6096 GHz (at least 1.5) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - gain met: 14.692 dB (at least 12) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - rejection met: 24.7673 dB (at least 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_low_stretch met: 0.5597 GHz (at most 0.9) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_high_stretch missed: 1.6096 GHz (at least 1.7) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_low_fast_hot met: 0.5597 GHz (at most 1) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - tuning_high_fast_hot met: 1.6096 GHz (at least 1.5) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - gain_fast_hot met: 14.692 dB (at least 12) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - gain_fast_cold_low_supply met: 14.692 dB (at least 12) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - centring met: 4.9777 % (at most 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - code_room met: 7 code (at least 2, at most 13) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - centring_fast_hot met: 4.9777 % (at most 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - tuning
     - centring_typical_hot met: 4.9777 % (at most 10) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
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
     - core_start met: 176.992 ns (at most 1000) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - swing met: 409.4108 mVpp (at least 300) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - swing_fast_hot met: 409.4108 mVpp (at least 300) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_cold
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_high_cold temp=-40.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_low met: 0.6088 GHz (at most 1) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_high met: 1.6756 GHz (at least 1.5) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - gain met: 14.6331 dB (at least 12) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - rejection met: 20.8685 dB (at least 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_low_stretch met: 0.6088 GHz (at most 0.9) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_high_stretch missed: 1.6756 GHz (at least 1.7) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_low_fast_hot met: 0.6088 GHz (at most 1) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - tuning_high_fast_hot met: 1.6756 GHz (at least 1.5) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - gain_fast_hot met: 14.6331 dB (at least 12) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - gain_fast_cold_low_supply met: 14.6331 dB (at least 12) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - centring met: 5.8636 % (at most 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - code_room met: 6 code (at least 2, at most 13) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - centring_fast_hot met: 5.8636 % (at most 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - centring_typical_hot met: 5.8636 % (at most 10) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - tuning
     - code_room_fast_hot met: 6 code (at least 2, at most 13) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - headroom
     - headroom missed: 34.667 mV (at least 50) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - headroom
     - headroom_fast_hot missed: 34.667 mV (at least 50) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - core_start
     - core_start met: 133.874 ns (at most 1000) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - swing met: 525.4926 mVpp (at least 300) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - function met: 0 cycles (at most 0) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - swing_fast_hot met: 525.4926 mVpp (at least 300) at x_ff_wcs_high_hot temp=105.0 vdd=1.32
   * - x_ff_wcs_high_hot
     - swing
     - function_fast_hot met: 0 cycles (at most 0) at x_ff_wcs_high_hot temp=105.0 vdd=1.32

15 rows missed or runs failed.
