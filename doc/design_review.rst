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
     - Rows tuning_low and tuning_high at all four corners, and the tuning bench at the
       ten crossings outside CI (make crossings, doc/crossings.rst), where every tuning
       row is met; the crossings' other misses are listed in signoff/pending.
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
     - Row model_agreement (model bench, codes 0, 8 and 15) at every corner, which prints
       the model's C_X beside Im(Y_X)/omega of the model chain and of the repeater.
       tests/model.test holds the L, R and C calculation to a case worked by hand. The
       planted fault m2_bulk_vdd is caught by the same row.
   * - R7
     - Device probes fail on an extracted stage, so a model bench built on them voids every
       run once the stage is drawn.
     - high
     - The model bench reads net voltages and rebuilds lone devices in a side deck.
     - Model bench with the stage's layout key, in CI. The headroom bench also reads net
       voltages and sets lone device copies to them.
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

Second review of the plan
-------------------------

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

Review of the first circuit
---------------------------

The first circuit was then read as netlists and waveforms, and a second reader ran
benches of its own beside the project's. These cases were found. The last column says
what covers each one now.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Peak gain fell about 0.65 dB a code because M2's source puts gm2 straight across X,
       so the best code sat at 0.9 to 1.17 GHz and half of the DAC was dead range.
     - high
     - A cross-coupled NMOS pair across X whose tail mirrors vbn2, so its negative
       conductance follows I2 as gm2 does, and a re-spaced DAC (3.6 uA plus 4.4 uA a code).
     - Rows centring and code_room at every corner, centring_fast_hot and
       code_room_fast_hot at ff, 105 C, both supplies; ringing rows at every code for the
       added negative conductance.
   * - L2
     - The leaf cells were device lists typed out into schematics with no wire.
     - high
     - The four leaf cells are drawn by hand in xschem and are the sources. The device lists
       and their writer are gone.
     - ``make netlists`` from the drawn schematics, and LVS of the drawn stage against that
       netlist in signoff/kobclk_stage.toml.
   * - L3
     - Headroom had no mismatch margin: 10 of 30 samples missed 50 mV at ss_cold, limited
       by vb from a 6 um replica.
     - high
     - The replica is a quarter of M2 instead of an eighth, and the top I2 is lower.
     - Rows headroom_mismatch (30 samples, ss_cold) and headroom_mismatch_fast_hot (30
       samples, ff, 105 C, 1.08 V). MX, the mirror that sets X's drop, now sits under a
       cascode, and headroom_mismatch is met (52.2 mV). headroom_mismatch_fast_hot still
       misses (22.1 mV) and stands in signoff/pending with three attempts. Its spread comes
       from the core's current error through that drop (design notes, One drop for X at
       both supplies, and MX under a cascode).
   * - L4
     - The noise row had 1.9 dB of margin at ss_cold before any extracted capacitance.
     - medium
     - The CML tail went to 0.9 mA, which sets the output carrier, the stage tails to
       0.85 mA and C_G up to 24 fF of MIM to cut the Q_G weighting of M2's and the sinks'
       noise.
     - Row noise on the extracted stage at every corner.
   * - L5
     - Nothing checked that the peak rises with the code under mismatch.
     - medium
     - Binary cells at one density, the MSB eight fingers.
     - Row monotonic, 30 samples at tt.
   * - S1
     - Supply ripple moved the output edges more than an inverter repeater's.
     - high
     - The path was found block by block (design notes). Removing vb's decoupling to vss
       was done for start-up. Referencing C_G and a vb decoupling to vdd was tried in a
       copy and is not in the circuit.
     - Bench ripple and row supply_rejection at every corner. Not met (pending).
   * - S2
     - Start-up at code 0 was held back by vb, which only an I2/8 sink pulled down.
     - medium
     - The vb replica sink carries I2/4, vb has no decoupling to vss, and the load copy in
       the benches has its own bias instead of hanging on kobclk's vb and vbn2.
     - Row startup_codes (codes 0 and 15, edges within 2 ps) at every corner and
       startup_codes_fast_hot at ff, 105 C.
   * - S3
     - A stopped clock becomes a false clock down the spine.
     - medium
     - Later work: a signal detector that mutes the output.
     - Listed in signoff/pending (stopped_clock).
   * - S4
     - M2's n-well on X was missing from the schematic, so the peak read 5 to 9 % high.
     - medium
     - The kit's n-well diode ddnwpsub with the drawn well's area and edge sits on each X in
       the top netlist, because signoff accepts no such diode inside a leaf cell and
       Magic's extraction rules for the kit carry no n-well capacitance.
     - Tuning, centring and noise rows, which all run with the junction in place; the
       tool limitation is listed in signoff/pending.

Review of the loss compensation
-------------------------------

The compensated stage was read once more, by hand calculation only, before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The best code can land off centre when hot, because the cross pair's gm falls behind
       gm2 at high codes and adjacent codes nearly tie at 1.25 GHz.
     - high
     - The cross pair was widened to 20 um so that it stays in weak inversion, and its tail
       uses wide fingers.
     - Rows centring and centring_fast_hot.
   * - C2
     - The compensation holds for small signals only, so it adds to the carrier compression
       and costs the noise row.
     - high
     - More tail current in the stages and the CML, and a larger C_G.
     - Row noise, which prints compression_db beside it.
   * - C3
     - The cross pair's tail was not in the headroom bench and sat at the limit.
     - high
     - Added to the headroom bench. The cross pair is wider, so its VGS is lower.
     - Rows headroom, headroom_fast_hot and the two mismatch rows.
   * - C4
     - Ringing after a step at code 0 was not shown on the compensated netlist, and a low
       code-0 current let the coupling tail through.
     - medium
     - Rb is 5 kOhm (Rb Cc 2 ns), and the DAC's base cell is 3.6 uA.
     - Rows ringing_differential and ringing_common_mode at every code.
   * - C5
     - A lower code-0 current made the start-up at code 0 slower.
     - medium
     - As S2.
     - Row startup_codes.
   * - C6
     - The top of the range at ss_cold was close to 1.5 GHz before the well junction.
     - medium
     - The DAC's top current went to 70 uA with the junction in place.
     - Row tuning_high on the extracted stage.

Checked and found sound by the same reading: no second stable state of the cross pair at
power-up or any code (its DC loop gain against the inductor's DC conductance is about
0.02), a positive net conductance at X at every frequency, and supply current at mid code
inside the limit.
