Plan review
===========

The plan of kobclk was reviewed before any circuit was drawn, by hand calculation only.
Each fault below was shown with a failing case, and the plan was changed for it. The
last column names the row or run that now covers the case. Rows are those of
``signoff/kobclk.toml`` and its locked limits. A case still open is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every current came from the fixed 10 uA reference, so a fixed code's peak moved by
       x0.8 at ss_hot and x1.25 at ff_cold, and the tuning rows failed at one end.
     - high
     - Tails and the DAC reference come from an rppd-referenced constant-gm core started by
       iref. The tt range is aimed at 0.8 GHz or less at code 0 and 1.95 GHz or more at
       code 15.
     - Rows tuning_low and tuning_high at all four corners. The crossing runs outside CI
       are not done yet (pending).
   * - R2
     - Chain gain went as gm_pair gm1/(omega^2 CG C_X), 6 to 8 dB low at ss_hot and 6 to
       9 dB high at ff_cold, where carrier compression cost the noise row.
     - high
     - An rppd shunt Rsh across each stage output sets part of the loss, and the pair gm
       follows the constant-gm core.
     - Row gain at every corner. The noise bench prints compression_db beside
       noise_dbc_hz.
   * - R3
     - Picking the best code by gain at 1.25 GHz favours low codes when the peak gain falls
       with code.
     - medium
     - Loss kept low enough that gain at 1.25 GHz is nearly flat over the codes close to it.
     - The tuning bench prints best_code and best_fpeak_ghz. The case still shows: the
       best code peaks at 0.9 to 1.16 GHz, and at fast process and 105 C, 1.32 V, code 0
       is the best one. Gain at 1.25 GHz still meets its row everywhere.
   * - R4
     - vb fell to or below ground at ss_cold, the replica sink starved and M1 left
       saturation.
     - high
     - Stack budgeted from the bottom. M2 in weak inversion with its bulk on X in its own
       well, vb from a replica M2 carrying I2/8 from a node held a core-derived drop below
       vdd. The replica's own sink sits on vb, at the density of the stage sinks.
     - Project row headroom (every margin at least 50 mV and vb at least 0.2 V, codes 0, 8,
       15) at every corner.
   * - R5
     - One vcm for stages and CML starved the CML tail and gave it a common-mode gain near
       one.
     - high
     - Separate vcm1, vcm2 and vcmc replicas, decoupled. The CML is degenerated and its
       tail saturated.
     - Headroom row (tails included) and row ringing_common_mode at every corner and code.
   * - R6
     - The model's C from M2's source alone read the peak about 2x high.
     - high
     - C at X and G summed from every device capacitance, the next stage and wiring.
     - Model bench and row model_agreement. Not built yet (pending).
   * - R7
     - Device probes fail on an extracted stage, so a model bench built on them voids every
       run once the stage is drawn.
     - high
     - The model bench reads net voltages and rebuilds lone devices in a side deck.
     - Model bench with the stage's layout key. Not built yet (pending). The headroom bench
       still uses device probes and needs the same change before the stage is drawn.
   * - R8
     - Inductor noise was under-counted, and the limit is 11.2 nV/sqrt(Hz) input-referred
       because the input is a square clock.
     - medium
     - Budget of 7 nV/sqrt(Hz) at tt and 8 at ss_hot with the full noise weights.
     - Row noise at every corner, with compression_db printed beside it.
   * - R9
     - Worst-cycle benches judged the start-up of the chain and the source's own recovery.
     - medium
     - 20 lead-in cycles, cycles paired through the measured delay, settle time clamped at 0.
     - Test cases in tests/meas.test: a delayed sine gives no miss, one deleted cycle gives
       one, a trace that ends mid-cycle fails, a lead-in baseline is ignored.

Second review
-------------

Two more cases were found later by reading the plan. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - VSD1 + VSD2 equals VSG1 at any supply, so M2 has the least room at fast process and
       105 C, a corner that no locked row visits.
     - medium
     - Budget M2 and M1 against the fast and hot case as well.
     - Project rows headroom_fast_hot, tuning_low_fast_hot, tuning_high_fast_hot,
       gain_fast_hot, swing_fast_hot and function_fast_hot (ff process, 105 C, 1.08 and
       1.32 V).
   * - S2
     - A fast supply ramp can start the constant-gm core by itself and hide a dead start-up
       path, since every other bench starts from a solved operating point.
     - medium
     - The core is started by a fraction of iref that is always on.
     - Project rows core_start (core held at zero current on a settled supply, then iref
       applied) and slow_ramp (100 us supply ramp) at every corner.
