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
                                 | I2 (vbn2)       | I2
 d3..d0 --> DAC --vbn2-----------+-----------------+
 iref 10 uA --> BIAS (constant-gm core, replicas) --vtail, vtailc, vcm1, vcm2, vcmc, vb, vbp, vbpc
```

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
CG/(gm1 gm2), so the resonance rises with I2 through gm2. M2 runs in weak inversion,
where its gm is I2 over the thermal voltage.

The bias block holds an rppd-referenced constant-gm core that iref starts and keeps
alive. The core sets the tails and the DAC's unit current, so the pair's gm follows
1/R and weak-inversion gm2 stays flat over temperature. Replicas set vcm1, vcm2 and vcmc
(the pair's VGS plus 0.3 V of tail headroom) and vb (a 1:8 copy of M2 carrying I2/8 from
a node held a core-derived drop below vdd). The DAC gives I2 = 3 uA + code x 3.5 uA,
from 3 to 55.5 uA in every sink.

The design choices and every failure met on the way are in doc/design_notes.rst. The
plan's review and the run that covers each of its cases are in doc/design_review.rst.

## Results

Every figure below is from the schematic (xschem netlists of the four leaf cells, kit
junction areas, wire-load estimates in design/kobclk.spice), from
`signoff run signoff/kobclk.toml` on the circuits of this revision, at the corners tt
(1.2 V, 27 C), ss_hot (1.08 V, 105 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V,
-40 C). Nothing is extracted yet, and the Verilog-A model is not built yet. The run ends
SIGNOFF OPEN: every row on transistors is met, and model_agreement is the one open row.

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| tuning_low | at most 1 GHz | 0.669 | 0.828 | ff_cold | met |
| tuning_high | at least 1.5 GHz | 2.318 | 1.855 | ss_cold | met |
| gain | at least 12 dB | 16.53 | 14.40 | ss_cold | met |
| rejection | at least 10 dB | 14.73 | 14.22 | ff_cold | met |
| swing | at least 300 mVpp | 581 | 386 | ss_cold | met |
| function | at most 0 cycles | 0 | 0 | every corner | met |
| function_typical (code 8) | at most 0 cycles | 0 | | tt only | met |
| duty (30 mismatch samples) | 47 to 53 % | | 49.53 | tt, sample 17 | met |
| noise (estimate) | at most -132 dBc/Hz | -135.5 | -133.9 | ss_cold | met |
| ringing_differential | at most 1 mV | 0.126 | 0.437 | ss_hot | met |
| ringing_common_mode | at most 1 mV | 0.075 | 0.102 | ss_hot | met |
| startup | at most 200 ns | 20.6 | 107.0 | ss_cold | met |
| supply (code 8) | at most 3.6 mA | 2.717 | | tt only | met |
| model_agreement | at most 5 % | | | | model not built |
| tuning_low_stretch | at most 0.9 GHz | 0.669 | 0.828 | ff_cold | met (stretch) |
| tuning_high_stretch | at least 1.7 GHz | 2.318 | 1.855 | ss_cold | met (stretch) |
| noise_stretch | at most -138 dBc/Hz | -135.5 | -133.9 | ss_cold | missed (stretch) |

The project adds rows of its own from the plan and its reviews:

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| headroom (codes 0, 8, 15) | at least 50 mV | 106 | 56 | ss_cold | met |
| core_start | at most 1000 ns | 109 | 132 | ss_cold | met |
| slow_ramp (100 us ramp) | at most 2 % | 4e-5 | 1e-4 | ss_hot | met |
| headroom_fast_hot | at least 50 mV | | 58.5 | ff, 105 C, 1.08 V | met |
| tuning_low_fast_hot | at most 1 GHz | | 0.894 | ff, 105 C, 1.32 V | met |
| tuning_high_fast_hot | at least 1.5 GHz | | 2.478 | ff, 105 C, 1.08 V | met |
| gain_fast_hot | at least 12 dB | | 15.63 | ff, 105 C, 1.08 V | met |
| swing_fast_hot | at least 300 mVpp | | 597 | ff, 105 C, 1.08 V | met |
| function_fast_hot | at most 0 cycles | | 0 | both supplies | met |

The noise figure is an estimate from a small-signal .noise analysis at the best code,
referred to the carrier of a transient run, because ngspice has no periodic noise
analysis.

## Use

The project needs ngspice 45, xschem, tclsh with tcllib, the IHP SG13G2 kit under
PDK_ROOT and the sign-off command `signoff`. `signoff` is the project's sign-off: the
last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. What is
not met or not built yet is listed in signoff/pending, which the test run prints.

Run the repeater at the typical corner and print its figures:

    make typical

Build everything from source and run all tests and the whole sign-off (this is what CI
runs):

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| design/src | leaf cells as device lists with the reason for each size |
| design | xschem schematics and symbols typed out from design/src by design/schgen.tcl, and the hand-written top design/kobclk.spice |
| gmid | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, generated by gmid/gmid.tcl from gmid/gmid.sp |
| bench | ngspice testbenches, one analysis each |
| meas | Tcl scripts that turn what a bench writes into figures |
| tests | tcltest cases of the scripts, and the planted fault |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | plan review and design notes |
