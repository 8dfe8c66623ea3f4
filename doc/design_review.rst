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

Review of the corners, layout, model and datasheet
--------------------------------------------------

The landed tree was read as netlists, schematics and waveforms and run on clean clones,
with benches at points that no configuration held, a spine of seven repeaters and
knock-out runs of the ripple path in scratch copies. These cases were found.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Supply ripple moved the edges 3.68 (tt) to 7.42 (ff_cold) times as far as the
       four-inverter reference, worst at 300 MHz.
     - high
     - The second revision below: cascoded I2 sinks on a vss-referenced vcas, C_G and vb
       referenced to vdd, bias currents that do not follow the supply, long pair tails.
     - Row supply_rejection at every corner. Still missed, with its figures and attempts
       in signoff/pending.
   * - M2
     - Gain 11.74 dB at ss, 1.08 V, -40 C with best-case passives.
     - high
     - A 4.7 kOhm shunt and a wider cross pair (28 um) with its stacked tail.
     - Rows gain_ss_bcs_cold, swing_ss_bcs_cold and function_ss_bcs_cold of
       signoff/kobclk_crossings.toml.
   * - M3
     - Noise on the extracted stage -132.3 dBc/Hz at ss_cold, 0.3 dB from the limit.
     - medium
     - Tail current restored to 0.85 mA at tt, which lowers the input-referred noise and
       the compression together.
     - Row noise at every corner on the extracted stage. It reads -130.5 dBc/Hz at
       ss_cold after the revision, short of the row and of the -133.5 dBc/Hz target, and
       is listed in signoff/pending with its attempts.
   * - M4
     - Headroom 23.2 mV at ff, 105 C, 1.32 V with worst-case passives, 48.5 mV at 1.08 V,
       37.3 mV at ss, 105 C, 1.08 V with best-case passives, and 22.1 mV under mismatch at
       ff, 105 C, 1.08 V. The X drop followed the core's current, not M1's VDS,sat.
     - high
     - X is set by a drop made of two PMOS gate-source voltages at M1's length and
       density, so it follows M1's saturation voltage.
     - Rows headroom_ff_wcs_hot and headroom_ss_bcs_hot of signoff/kobclk_crossings.toml,
       headroom_fast_hot and headroom_mismatch_fast_hot. All four are still short of
       50 mV and listed in signoff/pending.
   * - M5
     - The best code's peak moved 60 to 80 %/V of supply at ff, 105 C, so centring read
       15.3 % at ff, 105 C, 1.32 V and 12.5 % at tt, 105 C, 1.32 V.
     - high
     - Cascoded sinks, C_G to vdd and supply-independent bias.
     - Rows centring_fast_hot, code_room_fast_hot, centring_typical_hot and
       centring_ff_wcs_hot. The tuning bench prints fpeak_supply_pct_v.
   * - M6
     - The README put its results after the model and named tcllib, which nothing uses.
     - low
     - Results follow the block diagram, and tcllib is no longer named.
     - Read.

Review of the second revision
-----------------------------

Two readers then took the plan of the second revision, by hand calculation, one hunting
faults in the supply rejection and one in the start-up code search (W1 to W5 belong to
the search, which is later work).

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A cascode under the cross pair's tail has no room at ss_cold, code 15.
     - high
     - No cascode there. The tail is a series stack of two 0.26 um devices, a longer channel
       whose threshold matches the 0.26 um DAC diode.
     - Headroom bench, which holds the stack's top device, at every corner and under
       mismatch.
   * - V2
     - Stage 2's input common mode follows X1 above the Rb Cc corner, so its pair puts the
       ripple on its tail's drain, and the 0.26 um tail's current moved 45 %/V.
     - high
     - Both pair tails are 352/1.04 um.
     - Row supply_rejection, and row bias_supply (at most 5 %/V for the tail current).
   * - V3
     - A fixed vcas cannot serve codes 0 and 15.
     - medium
     - vcas is the DAC diode's gate plus the base current through an rppd, so it follows
       the code and holds the sinks above VDS,sat. The DAC diode sits under a cascode on
       vcas.
     - Headroom bench at codes 0, 8 and 15, every corner, both mismatch rows.
   * - V4
     - 10 %/V of fpeak over supply already costs 0.48 of the reference at ff_cold, and a
       static sweep cannot see the 300 MHz paths.
     - medium
     - The ripple bench at 300 MHz is the design check, and the tuning bench prints the
       static figure beside it.
     - Row supply_rejection, figure fpeak_supply_pct_v.
   * - V5
     - At code 0 the DAC's switch gates couple the ripple onto the diode node.
     - medium
     - An RC of 13 kOhm rppd and 1 pF cap_cmim between the DAC diode and vbn2 (13 ns).
     - Rows supply_rejection and startup_codes.

Review of the revised stage and bias
------------------------------------

A fresh reader took the revised stage, DAC and bias before they were built, with the
operating points of a netlist prototype, by hand calculation only.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Every I2 sink sat at its VDS,sat rather than 50 mV above it (for example -19 mV of
       margin at ss_cold, code 0), and the vcas replica's sink was in triode by design.
     - high
     - vcas is taken a fixed, core-tracking drop above the DAC diode's gate (the base
       current through an rppd), which needs no second copy of the DAC and holds the sinks
       above VDS,sat at every code.
     - Headroom bench at every corner (50.2 mV worst). Row headroom_mismatch reads 43.2 mV
       at ss_cold and is listed in signoff/pending.
   * - X2
     - At ff, 105 C, 1.08 V the sink and cascode need 0.42 to 0.47 V against a G of about
       0.43 V.
     - high
     - A wider M1 raises G. The cascode is 28/0.26 um, so its VDS,sat is low.
     - Row headroom_fast_hot and headroom_mismatch_fast_hot.
   * - X3
     - M2 had almost no margin at ff, 105 C, 1.32 V once M1 was wider.
     - high
     - The X drop is made to follow M1's VDS,sat, and the sum of both margins is budgeted.
     - Rows headroom_fast_hot and headroom_ff_wcs_hot.
   * - X4
     - vcas would start up in 360 to 650 ns from a quarter-size feed into 0.6 pF.
     - high
     - vcas hangs on the DAC diode through the rppd with its capacitor across it, so it
       follows the diode at power-up.
     - Row startup_codes, met but for code 0 at ss_cold, which is listed in
       signoff/pending.
   * - X5
     - vb, decoupled to vdd, rises with the supply ramp and its small sink at code 0 pulls
       it down too slowly.
     - high
     - vb's decoupling is 0.2 pF (ten times its wire to vss) and the DAC's base current
       is 9 units, so code 0 pulls vb down faster. A start-up pulse on vb was tried and
       dragged xr down.
     - Rows startup and startup_codes.
   * - X6
     - The vbn2 RC is about 30 ns with the cross-tail stacks' gates on it.
     - medium
     - The filter is 13 kOhm into 1 pF, and the cross tail is two devices, a quarter of
       the gate area of four.
     - Row startup_codes.
   * - X7
     - The quarter-size vcas replica's middle node slides under mismatch.
     - medium
     - Replaced as in X1. Nothing in series with the feed is matched against it.
     - Row headroom_mismatch.
   * - X8
     - A PMOS cascode in the core biased from the core can leave the core stuck at zero
       current.
     - medium
     - The PMOS cascode bias and the start current come from the iref leg.
     - Rows core_start and slow_ramp.
   * - X9
     - I2 follows the supply through the cascode's output conductance, about 14 %/V at tt.
     - medium
     - A cascode with a higher gm/gds and sinks 1:1 with the cascoded diode.
     - Row bias_supply (sink current) and the figure fpeak_supply_pct_v.
   * - X10
     - 300 MHz paths left: the cross-tail stack's gate-drain coupling into vbn2, G through
       the cascode, G into vcas.
     - medium
     - Measured by knock-outs on the prototype (doc/design_notes.rst, the ripple path).
     - Row supply_rejection, still missed and listed in signoff/pending.
   * - X11
     - The pair tail carried 751 uA at tt against 0.85 mA as landed.
     - low
     - The tail diode is sized for the core's current.
     - Rows gain and supply.
   * - X12
     - A per-device headroom check of the stacked cross tail fails whatever its state.
     - low
     - The headroom bench copies the whole stack and holds its top device.
     - Headroom bench.

Checked and found sound by the same reading: no new feedback loop (the vcas and vb
replicas and the X drop are open diode and follower paths), the stacked cross tail's room
at ss_cold, code 15, and the DAC switches' coupling at code 0 through the RC. The X drop
as built came after that reading and holds MXA's gate with a follower from its own drain,
a loop of two devices that the reading did not see. Its phase margin is the row
drop_loop (at least 45 degrees at every corner and at ff, 105 C).

Found on the bench
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A lone open stage as the rig's load hid 0.3 dB: 11.72 dB at ff, 1.08 V, 105 C into
       a whole next repeater.
     - medium
     - A whole repeater as load, CML degeneration from 147 to 108 Ohm.
     - Rows gain_fast_hot and gain_fast_cold_low_supply.
