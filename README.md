# kobclk

kobclk is an inductorless clock repeater for IHP SG13G2. It restores a 1.25 GHz
differential lane clock with two tuned gain stages and a CML buffer, where each stage is
loaded by current-reuse gyrator active inductors instead of a spiral. The centre
frequency is set by the bias current I2 of the inductors, which a 4-bit current DAC
takes from four static pins. It runs from 1.08 to 1.32 V and from -40 to 105 C on
sg13_lv MOS only.

```
           100 ohm diff
 source --/\/\-- inp,inn --||--+-- STAGE 1 --||--+-- STAGE 2 --||--+-- CML --+-- outp,outn --||-- next repeater
                           Cc  Rb(vcm1)        Cc Rb(vcm2)       Cc Rb(vcmc)
                                 | I2 sinks under cascodes (vbn2, vcas)
 d3..d0 --> DAC (cascoded diode, RC) --vbn2, vcas--+-----------------+
 iref 10 uA --> BIAS (cascoded constant-gm core, replicas) --vtail, vtailc, vcm1, vcm2, vcmc, vb, vbp, vbpc
```

## Results

The figures below come from `signoff run signoff/kobclk.toml` and `signoff run
signoff/kobclk_crossings.toml` on revision 1ab674f, run on 8 cores before CI (32 min
with signoff/kobclk_stage.toml), with the tuned stages extracted from the layout by `make
extract` and the other blocks as schematics. Every bench loads the repeater with a whole
next repeater at the same code, on its own supply and 10 uA, plus 50 fF a side. Corners
are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C), ss_cold (1.08 V, -40 C) and ff_cold
(1.32 V, -40 C); the fast-hot rows run at ff, 105 C, and the other rows with a point in
the Worst at column at the point named. CI's run of each revision is the figure of
record, and what is not met stands in signoff/pending with its attempts. The 100 mVpp
rows are run with a clock of 50 ps edges through 100 Ohm. The datasheet,
doc/datasheet.rst, gives the supply rejection against the inverter repeater.

| Row | Limit | tt | Worst | Worst at | View |
|---|---|---|---|---|---|
| tuning_low | at most 1 GHz | 0.615 | 0.661 | ff_cold | extracted |
| tuning_high | at least 1.5 GHz | 1.717 | 1.586 | ss_cold | extracted |
| gain | at least 12 dB | 14.35 | 13.60 | ff_cold | extracted |
| gain_fast_hot | at least 12 dB | | 12.69 | ff, 105 C, 1.08 V | extracted |
| gain_fast_cold_low_supply | at least 12 dB | | 12.64 | ff, -40 C, 1.08 V, best-case passives | extracted |
| gain_ss_bcs_cold | at least 12 dB | | 13.62 | ss, 1.08 V, -40 C, best-case passives | extracted |
| rejection | at least 10 dB | 21.8 | 21.6 | ss_hot | extracted |
| centring | at most 10 % | 3.1 | 4.8 | ss_hot | extracted |
| centring_fast_hot | at most 10 % | | 5.8 | ff, 105 C, 1.08 V | extracted |
| centring_typical_hot | at most 10 % | | 5.1 | tt, 105 C, 1.32 V | extracted |
| code_room | codes 2 to 13 | 6 | 5 | ff_cold | extracted |
| swing | at least 300 mVpp | 454 | 379 | ss_cold | extracted |
| function | 0 missed cycles | 0 | 0 | every corner | extracted |
| duty (30 samples) | 47 to 53 % | | 49.02 to 50.57 | tt | extracted |
| noise (estimate from .noise) | at most -132 dBc/Hz | -132.5 | -131.0 | ss_cold | extracted, missed |
| ringing_differential | at most 1 mV | 0.13 | 0.13 | ss_hot | extracted |
| ringing_common_mode | at most 1 mV | 0.03 | 0.17 | ss_hot | extracted |
| startup | at most 200 ns | 86.2 | 138.2 | ss_cold | extracted |
| startup_codes (codes 0 and 15) | at most 200 ns | 197.4 | not settled | ss_cold, code 0 | extracted, missed |
| startup_codes_fast_hot | at most 200 ns | | 135.5 | ff, 105 C | extracted |
| supply (code 8) | at most 3.6 mA | 3.21 | | tt only | extracted |
| headroom | at least 50 mV | 60.8 | 50.2 | ss_cold | extracted |
| headroom_fast_hot | at least 50 mV | | 41.6 | ff, 105 C, 1.32 V | extracted, missed |
| headroom_mismatch (30 samples) | at least 50 mV | | 42.1 | ss_cold | extracted, missed |
| headroom_mismatch_fast_hot (30 samples) | at least 50 mV | | 31.7 | ff, 105 C, 1.08 V | extracted, missed |
| bias_supply | at most 5 %/V | 3.86 | 4.45 | ss_hot | schematic bias |
| drop_loop (phase margin) | at least 45 deg | 52.7 | 49.6 | ss_cold | schematic bias |
| core_start | at most 1000 ns | 172 | 227 | ss_cold | schematic bias |
| slow_ramp | at most 2 % | 2e-14 | 1.3e-4 | ff_cold | schematic bias |
| monotonic (30 samples) | rise above 0.1 % | | 2.73 | tt | extracted |
| supply_rejection | at most 0.5 | 2.06 | 4.16 | ff_cold | extracted, missed |
| supply_rejection_fast_hot | at most 0.5 | | 3.19 | ff, 105 C, 1.32 V | extracted, missed |
| model_agreement | at most 5 % | 1.10 | 1.27 | ff_cold | model against extracted |

The noise figure is an estimate from a small-signal .noise analysis at the best code,
referred to the carrier of a transient run, because ngspice has no periodic noise
analysis. The drawn stage alone (signoff/kobclk_stage.toml, in the same run) passes DRC
and LVS, and its peak gain at mid-code I2 is 7.4 to 8.5 dB extracted. The tuning bench also prints the best
code's peak change over the supply (fpeak_supply_pct_v, 13 to 18 %/V at the four corners
against the plan's budget of 6 %/V).

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| inp, inn | in | AC-coupled | differential clock input, 100 Ohm source |
| outp, outn | out | vdd | CML output, drives the next repeater's first stage |
| d0 to d3 | in | vdd | static tuning code, d3 the MSB |
| iref | in | vdd | 10 uA reference current into the chip |
| vdd | supply | | 1.08 to 1.32 V |
| vss | ground | | |

## Design

Each tuned stage is an NMOS pair with a tail. Its drains (X) are loaded by an rppd shunt
and one active inductor per side (Ou and Ferreira, Design considerations of CMOS active
inductor for low power applications, Section 2.1). M1 (PMOS, source at vdd, gate G)
carries the pair's half current plus I2. M2 (PMOS, source X, gate vb, drain G, bulk on X
in its own well) carries I2, which an NMOS sink pulls from G. The inductance is
C_G/(gm1 gm2), so the resonance rises with I2 through gm2. M2 runs in weak inversion,
where its gm is I2 over n VT.

M2's source also puts gm2 straight across X as a loss, so on its own the peak gain fell
about 0.65 dB a code. A cross-coupled NMOS pair across X cancels most of it. Its tail
mirrors the DAC's vbn2, so its current, and in weak inversion its gm, follows I2 as gm2
does, and the peak gain now changes by 0.1 to 0.3 dB a code. The best code (the highest
gain at 1.25 GHz) is then the one whose peak sits near 1.25 GHz, which is what the later
start-up code search needs.

Each I2 sink sits under an NMOS cascode whose gate vcas is the DAC diode's gate plus a
fixed drop (the DAC's base current through an rppd), so the sink keeps its VDS,sat plus
50 mV at every code while G rides the supply. C_G goes from G to vdd, the rail of M1's
source, and both pair tails have 1.04 um channels. The cross pair's tail is two 0.26 um
devices in series, a longer channel whose threshold still matches the 0.26 um DAC
diode. These are the second revision's rules for supply rejection: every node of the
inductor is referenced to the rail that its device's source sees, and no current that
the stage draws follows the supply.

The bias block holds an rppd-referenced constant-gm core that iref starts. Both sides of
its PMOS mirror and every PMOS copy of it are the same cascoded stack, and its NMOS side
is cascoded from a diode stacked on the iref diode, so its currents move 3 to 5 %/V over
the supply instead of 47 %/V. The core sets the tails and the DAC's unit current, so the
pair's gm follows 1/R and weak-inversion gm2 stays flat over temperature. Replicas set
vcm1, vcm2 and vcmc. vb is the diode node of a smaller copy of M2 whose source xr sits a
drop below vdd, and vb is decoupled to vdd. That drop is the VSG of a dense PMOS less the
VSG of a light one at M1's length, so it follows M1's VDS,sat rather than the core's
current. The DAC gives I2 = (9 + 4.8 code) units, a unit being about 1 uA of the core
at tt, into a cascoded diode, and vbn2 reaches the sinks and cross tails through 13 kOhm
and 1 pF.

The CML buffer is an NMOS pair with 110 Ohm rppd degeneration into 600 Ohm rppd loads,
and its tail is a copy of the core. The next repeater's input puts about 170 fF on each
output, a pole near 1.9 GHz at tt, and at fast process, 1.08 V, -40 C the core gives the
tail only 0.67 mA. The degeneration is light (gm R near 0.5) so that the buffer loses no
gain there (0.0 dB at 1.25 GHz and code 4, against 0.9 dB at 105 C). These figures come
from one-off AC and operating-point decks run with `signoff sim` on 3ebf3a4 (stages
extracted, CML schematic), which are not kept in the tree.

| Stage device | Size | Why |
|---|---|---|
| pair | 40/0.13 um | gm/ID 12.6 at 0.42 mA a side |
| tail | 352/1.04 um | 0.85 mA at tt; the long channel keeps its current off the supply |
| M1 | 64/0.18 um | G high enough for the sink and its cascode at ss, 105 C |
| M2 | 48/0.13 um, own n-well | weak inversion at every code |
| cascode | 28/0.26 um, gate vcas | holds the sink's VDS while G rides the supply |
| I2 sink | 20/0.26 um | 1:1 with the DAC diode |
| C_G | 24 fF MIM to vdd | lowers Q_G, and sits on the rail of M1's source |
| cross pair | 28/0.13 um | weak inversion, so its gm follows I2 |
| cross tail | two 64/0.26 um in series | a longer channel with the DAC diode's threshold |
| Rsh | 4.7 kOhm | the loss that is left at X |
| Cc, Rb | 400 fF, 5 kOhm | Rb Cc 2 ns |

The design choices and every failure met on the way are in doc/design_notes.rst. The
plan's reviews and the run that covers each of their cases are in doc/design_review.rst.
The crossing runs outside CI are in doc/crossings.rst.

The stage is drawn in Magic by layout/kobclk_stage.tcl with the kit's device generators:
the pair in common-centroid with dummies, the two inductor halves mirrored about the
centre line, Rsh on that line, and both tails below the pair (121 x 57 um).

![kobclk_stage layout](doc/kobclk_stage_layout.png)

## Model

A behavioural model of the chain stands beside the transistors for the datasheet. It is
a model of the repeater, not part of the IP. model/kobclk_ai.va is one active inductor
at X as its parallel Lp, Rp and Cp (Ou and Ferreira, Section 2.1), and its inductor
current saturates as imax tanh(i/imax), where imax is M1's current. make model compiles
it with OpenVAF into build/model/kobclk_ai.osdi. model/kobclk_model.spice builds the chain
around it per side: each pair is a transconductor (I_tail/2) tanh(gm v_in / I_tail) with
its gate capacitance and its gate-drain capacitance to X, each X holds the inductor, the
rest of its capacitance and conductance, Rsh and the cross pair as a tanh negative
conductance, the inputs keep Cc and Rb, the CML is a degenerated tanh pair into its
rppd loads (its load pole), and the next repeater's two stages follow the 50 fF route as model stages with their wells and wire
on X. The next repeater's CML is left out. Every value is a .param that the model bench
sets.

The inductor's values follow Ou and Ferreira's equations 1 and 2 with M2's bulk on its
source, so gmbs2 has no voltage to act on. We keep two terms that their small-signal
model leaves out, because each moves the peak by 1 to 3 %: M2's gds, and C_XG, the part
of C_G that couples G to X (M1's gate-drain overlap and M2's drain junction in the X
well):

    Lp = C_G / ((gm1 - gds2) (gm2 + gds2))
    1/Rp = gm2 + gds2 + gds1 + C_XG (gm1 - gm2 - 2 gds2) / C_G
    C at X less C_XG^2 / C_G

The model bench (model/bench.tcl, row model_agreement) runs the rig at each corner and
at codes 0, 8 and 15, and reads the operating point from net voltages only, because
extraction renumbers the devices. A side deck rebuilds lone copies of every device of
both stages, the two load stages and the CML at those voltages, from the very lines of the
netlist that signoff simulates. M2's copy keeps its bulk on its source, as drawn.
The roles come from the nets too. Each I2 sink sits behind its cascode, so only the
cascode's drain is counted at G and the sink's drain stays at csp or csn. C_G goes to vdd,
which is an AC ground for the model as vss is. The cross tail's devices in series are
found as one stack from xs down to vss, each is copied at its own inner voltages, and the
top one gives the tail current.

| Value | Source |
|---|---|
| gm1, gds1, imax | lone M1 |
| gm2, gds2, gmbs2 | lone M2, bulk on its source |
| C_G, C_XG | op-point capacitances of M1's gate, M2's drain and the cascode's drain, C_G's MIM (lone copy, AC at 1.25 GHz) and the extracted C elements on G |
| C at X | op-point capacitances of M1, M2, the pair and both cross-pair devices on X, M2's well junction (lone ddnwpsub, AC), Rsh's own capacitance, the extracted C elements and the top's wire load on X |
| pair gm, C_in, C_gX, I_tail | lone pair device and tail |
| cross pair gm, tail current | lone cross device and the top device of the cross tail |
| Rsh, Rb, Cc | lone rppd and MIM copies, AC at 1.25 GHz |
| CML gm, gmb, gds, C_gs, C_gd, I_tail, RL, Rd | lone CML pair, tail and rppd copies |

A capacitance to the other side of a differential net counts twice, and one to G or to
a gate counts once at each end. The bench prints each code's peak from the model and
from the repeater, the model's C at stage 1's X (with stage 2's input through its Cc),
Im(Y_X)/omega of the model's chain and of the repeater at stage 1's X, fitted as
C - 1/(omega^2 L) within an octave of the peak, and fpeak_error_pct, the largest peak
error of the three codes. model_params.txt in each run folder lists every value that
went into the model. tests/model.test holds the calculation to a case worked by hand.
The planted fault tests/faults/m2_bulk_vdd.patch ties M2's bulk to vdd in the drawn stage
and its schematic. The side deck does not follow it, so the row fails.

Figures from the model bench in the run on 1ab674f named under Results (at each corner,
the model against the extracted stage):

| Corner | Code | Peak, model (GHz) | Peak, repeater (GHz) | Error | C_X, model (fF) | Im(Y_X)/omega, model (fF) | Im(Y_X)/omega, repeater (fF) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0.608 | 0.615 | -1.1 % | 270.1 | 311.0 | 304.8 |
| tt | 8 | 1.330 | 1.344 | -1.1 % | 273.5 | 308.8 | 301.9 |
| tt | 15 | 1.698 | 1.717 | -1.1 % | 275.3 | 307.0 | 299.2 |
| ss_hot | 0 | 0.570 | 0.575 | -0.9 % | 272.2 | 314.4 | 308.1 |
| ss_hot | 8 | 1.239 | 1.249 | -0.8 % | 275.3 | 312.3 | 305.1 |
| ss_hot | 15 | 1.580 | 1.592 | -0.8 % | 276.9 | 310.7 | 302.2 |
| ss_cold | 0 | 0.557 | 0.563 | -1.0 % | 271.0 | 313.4 | 307.2 |
| ss_cold | 8 | 1.230 | 1.242 | -1.0 % | 274.8 | 309.8 | 302.4 |
| ss_cold | 15 | 1.570 | 1.586 | -1.0 % | 276.5 | 306.8 | 299.7 |
| ff_cold | 0 | 0.653 | 0.661 | -1.2 % | 268.6 | 307.6 | 301.5 |
| ff_cold | 8 | 1.433 | 1.451 | -1.2 % | 272.7 | 305.3 | 298.1 |
| ff_cold | 15 | 1.831 | 1.855 | -1.3 % | 274.7 | 303.1 | 296.1 |

The model's C_X is the sum of its values, with stage 2's input taken as its gate
capacitance in series with Cc. The fitted Im(Y_X)/omega of either chain sits 21 to 42 fF
above it, mostly because stage 2's gate-drain capacitance shows through Cc multiplied by
that stage's gain, and the model's chain carries that as the repeater does. The model
reads every peak 0.8 to 1.3 % low. The repeater's inductor also has a series loss from
G's own conductance, which a parallel L, R and C can't carry (design notes, "The model's
peaks 2 to 3 % low"). With the fault the error grows to 37 to 46 % (the planted fault's
runs in the same sign-off). `signoff sim signoff/kobclk.toml model --corner tt` took
21.6 s on one core, start to end, on the same circuit.

`make tuning-table` (outside CI, about 2 minutes on 8 cores with the first revision's
lighter load, not run since) runs model/tuning.tcl through
signoff sim with signoff/kobclk_tuning.toml at tt, ss_hot and ff_cold (the processes tt,
ss and ff with their passives), each at 1.08, 1.2 and 1.32 V by
-40, 27 and 105 C, and sweeps all 16 codes with the model; at 1.2 V, 27 C it sweeps the
transistor chain too. model/tuning_table.tcl writes doc/tuning_table.rst, a generated file
that names its command, date and revision: peak frequency and gain at 1.25 GHz for every
code and point, the best code, the model against the transistors and the measured times.
The first revision's table was withdrawn, so the file is not in the tree until the target
runs again on the circuit as it stands.

## Use

The project needs ngspice 45, OpenVAF, xschem, Magic, KLayout, a Python with the klayout module (PYTHON_EXE),
tclsh, the IHP SG13G2 kit under PDK_ROOT and the sign-off command `signoff`. `signoff` is the project's sign-off: the
last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. What is
not met or not built yet is listed in signoff/pending, which the test run prints.

Build the Verilog-A inductor for the model bench (OpenVAF):

    make model

Run the repeater at the typical corner and print its figures:

    make typical

Draw the stage and write its GDS into build/layout, its picture, and our own extraction
with the fingers merged (build/extracted, which the repeater's benches simulate):

    make layout
    make layout-picture
    make extract

Count the drawn stage's LU.b and wide-metal spacing violations with our own KLayout
runsets (rules/), beside the kit's deck that the sign-off runs. Both counts must be 0:

    make rules

Draw the datasheet's plots into doc/plots from runs of their own (gnuplot-nox):

    make plots

Write the tuning table, doc/tuning_table.rst, from the model over every code at each
process corner, supply and temperature of the grid (outside CI):

    make tuning-table

Run the shortest bench of each block at the crossings of the specification's ranges
(outside CI, into doc/crossings.rst):

    make crossings

Build everything from source and run all tests and the whole sign-off (this is what CI
runs):

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| design | hand-drawn xschem schematics and symbols of the four leaf cells, and the hand-written top design/kobclk.spice |
| layout | the Magic script of the drawn stage, the GDS fix-up and the picture script |
| gmid | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, generated by gmid/gmid.tcl from gmid/gmid.sp |
| bench | ngspice testbenches, one analysis each, and the crossing runs |
| model | the Verilog-A inductor, the model's chain, the model bench and the tuning table's point and writer |
| meas | Tcl scripts that turn what a bench writes into figures |
| rules | KLayout runsets for LU.b and the wide-metal spacing rules, and their driver |
| tests | tcltest cases of the scripts, the runsets, the model's calculation and the tuning table's writer, and the planted faults |
| signoff | sign-off configurations (kobclk.toml with the locked rows, kobclk_crossings.toml with the crossing rows, kobclk_stage.toml for the drawn stage, kobclk_benches.toml with the cells and benches that the first two share, kobclk_tuning.toml for make tuning-table only), the locked limits and the pending list |
| tools | the table script of make typical and make plots |
| doc | datasheet, plan reviews, design notes, crossing runs, the layout picture, and the plots with their generator (doc/plots) |
