kobclk clock repeater
=====================

kobclk restores a 1.25 GHz differential lane clock along a clock spine on IHP SG13G2.
It has two tuned gain stages and a CML output buffer. Each stage is loaded on each side
by a current-reuse gyrator active inductor in place of a spiral. The inductors' bias
current I2 sets the centre frequency, and a 4-bit current DAC takes I2 from four static
pins, so a code can be chosen for each die and lane. The repeater uses sg13_lv MOS,
rppd resistors and MIM capacitors only. It runs from 1.08 to 1.32 V and from -40 to
105 C.

Block diagram
-------------

.. code-block:: text

              100 ohm diff
    source --/\/\-- inp,inn --||--+-- STAGE 1 --||--+-- STAGE 2 --||--+-- CML --+-- outp,outn --||-- next repeater
                              Cc  Rb(vcm1)        Cc Rb(vcm2)       Cc Rb(vcmc)
                                    | I2 (vbn2)       | I2
    d3..d0 --> DAC --vbn2-----------+-----------------+
    iref 10 uA --> BIAS (constant-gm core, replicas) --vtail, vtailc, vcm1, vcm2, vcmc, vb, vbp, vbpc

Each stage is an NMOS pair with a tail. On each output X, M1 (PMOS from vdd, gate on G)
and M2 (PMOS from X to G, gate on vb, bulk on X) with an I2 sink on G form the active
inductor, whose inductance is C_G/(gm1 gm2) (Ou and Ferreira, Design considerations of
CMOS active inductor for low power applications, Section 2.1). A cross-coupled pair whose
tail follows I2 cancels most of the loss that M2 puts across X, so the peak gain stays
nearly flat over the codes. The bias block holds an rppd-referenced constant-gm core,
started by iref, and replicas that set the inputs' common mode and vb.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - differential clock, AC coupled, driven through 100 Ohm differential
   * - outp, outn
     - output
     - CML clock into the next repeater's first stage
   * - d0 to d3
     - input
     - static tuning code, d3 the MSB, CMOS levels
   * - iref
     - input
     - 10 uA reference current into the chip
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 105 C
   * - Reference current iref
     -
     - 10 uA
     -
   * - Input clock, differential
     - 100 mVpp
     -
     - 300 mVpp
   * - Input clock frequency
     -
     - 1.25 GHz
     -
   * - Load
     - a whole next repeater plus 50 fF a side
     -
     -

Electrical characteristics
--------------------------

The figures of this section are those of the first revision and have not been run
again on the second. Every figure below is from transistors, with the two tuned stages
extracted from the drawn layout and the other blocks as schematics; the model's error against them is the
one row that compares the two. They come, but for that row, from the CI run of
``signoff run signoff/kobclk.toml`` on revision 81ec0bc (2026-12-24), at the corners tt
(1.2 V, 27 C), ss_hot (1.08 V, 105 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V,
-40 C); the columns give the least and greatest value over those corners and the value
at tt. Rows marked fast and hot were run at ff, 105 C, 1.08 and 1.32 V. The best code is
the one of highest gain at 1.25 GHz.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
   * - Lowest peak-gain frequency over the 16 codes
     - 0.405 GHz (ss_cold)
     - 0.560 GHz
     - 0.700 GHz (ff_cold)
     - at most 1 GHz
   * - Highest peak-gain frequency over the 16 codes
     - 1.558 GHz (ss_cold)
     - 1.963 GHz
     - 2.380 GHz (ff_cold)
     - at least 1.5 GHz
   * - Gain at 1.25 GHz, best code
     - 12.73 dB (ss_cold)
     - 13.85 dB
     - 14.27 dB (ff_cold)
     - at least 12 dB
   * - Gain at 1.25 GHz over gain at 3.75 GHz
     - 19.0 dB (ff_cold)
     - 19.7 dB
     - 23.3 dB (ss_cold)
     - at least 10 dB
   * - Best code's peak from 1.25 GHz
     - 3.1 % (tt)
     - 3.1 %
     - 9.0 % (ss_hot); 15.3 % fast and hot at 1.32 V, not met
     - at most 10 %
   * - Best code
     - 2 (ff_cold); 1 fast and hot at 1.32 V, not met
     - 4
     - 7 (ss_cold)
     - 2 to 13
   * - Output swing over 100 cycles, 100 mVpp input
     - 333 mVpp (ss_cold)
     - 454 mVpp
     - 456 mVpp (ff_cold)
     - at least 300 mVpp
   * - Missed output cycles, 100 mVpp input
     - 0
     - 0
     - 0
     - 0
   * - Duty cycle of the worst cycle, 300 mVpp input, 30 mismatch samples at tt
     - 49.25 %
     -
     - 50.49 %
     - 47 to 53 %
   * - Output noise density at 1.25 GHz relative to the carrier (estimate from .noise)
     - -134.3 dBc/Hz (ff_cold)
     - -133.6 dBc/Hz
     - -132.3 dBc/Hz (ss_cold)
     - at most -132 dBc/Hz
   * - Ringing 10 ns after a 20 mV differential step, worst code
     - 0.06 mV (ff_cold)
     - 0.19 mV
     - 0.34 mV (ss_cold)
     - at most 1 mV
   * - Ringing 10 ns after a 50 mV common-mode step, worst code
     - 0.06 mV (ff_cold)
     - 0.08 mV
     - 0.15 mV (ss_hot)
     - at most 1 mV
   * - Start-up after a 50 ns supply ramp, best code
     - 36.6 ns (ff_cold)
     - 47.0 ns
     - 117.4 ns (ss_cold)
     - at most 200 ns
   * - Start-up, edges within 2 ps, codes 0 and 15
     - 69.4 ns (fast and hot)
     - 107.0 ns
     - 181.5 ns (ss_cold)
     - at most 200 ns
   * - Supply current at code 8
     -
     - 3.34 mA
     -
     - at most 3.6 mA
   * - Smallest saturation margin in the stack
     - 53.8 mV (ss_hot)
     - 83.0 mV
     - 93.2 mV (ff_cold)
     - at least 50 mV
   * - Smallest saturation margin, 30 mismatch samples at ss_cold
     - 52.2 mV
     -
     -
     - at least 50 mV
   * - Smallest saturation margin, 30 mismatch samples, fast and hot at 1.08 V
     - 22.1 mV, not met
     -
     -
     - at least 50 mV
   * - Largest peak-frequency error of the Verilog-A model against the transistors, codes
       0, 8 and 15 (run named under Tuning table)
     - 2.31 % (ss_cold)
     - 2.58 %
     - 3.04 % (ss_hot)
     - at most 5 %
   * - Smallest rise of the peak from one code to the next, 30 samples at tt
     - 2.51 %
     -
     -
     - above 0.1 %

The noise figure is an estimate. ngspice has no periodic noise analysis, so the output
noise density comes from a small-signal .noise run at the best code and is referred to
the carrier's fundamental from a transient run.

Supply rejection
----------------

The ripple bench puts a 20 mV step and a 10 mV sine at 20, 100 and 300 MHz on vdd while
kobclk restores a 100 mVpp clock at its best code. Beside it, a taper of four sg13_lv
inverters with fan-out 3 drives the same load, a whole next repeater plus 50 fF a side,
from a full-swing clock with 50 ps edges on the same supply. The table gives each one's
edge shift per mV of ripple from the run of ``signoff run signoff/kobclk.toml`` on
revision 1ab674f, with the tuned stages extracted. The specification's limit is a ratio
of at most 0.5 of kobclk's worst to the reference's worst, and kobclk does not meet it,
although the ratio is 43 to 46 % below the first revision's (3.68, 1.63, 2.03 and 7.33).
Its edges move most at 300 MHz, where the stages themselves, not the bias, carry the
shift (design notes, Knock-outs of the ripple path).

.. list-table::
   :header-rows: 1

   * - Corner
     - kobclk step
     - kobclk 20 MHz
     - kobclk 100 MHz
     - kobclk 300 MHz
     - inverters, worst
     - Ratio
   * - tt
     - 0.37 ps/mV
     - 0.17 ps/mV
     - 0.25 ps/mV
     - 0.55 ps/mV
     - 0.27 ps/mV
     - 2.06
   * - ss_hot
     - 0.33 ps/mV
     - 0.17 ps/mV
     - 0.22 ps/mV
     - 0.48 ps/mV
     - 0.52 ps/mV
     - 0.92
   * - ss_cold
     - 0.46 ps/mV
     - 0.21 ps/mV
     - 0.31 ps/mV
     - 0.69 ps/mV
     - 0.63 ps/mV
     - 1.10
   * - ff_cold
     - 0.42 ps/mV
     - 0.19 ps/mV
     - 0.28 ps/mV
     - 0.62 ps/mV
     - 0.15 ps/mV
     - 4.16

Tuning table
------------

The tuning table over supply and temperature comes from the Verilog-A model
(model/kobclk_ai.va), one active inductor as its parallel L, R and C after Ou and
Ferreira, Design considerations of CMOS active inductor for low power applications,
Section 2.1, with M2's gds and the coupling from X to G kept, and its current limited as
a tanh. model/kobclk_model.spice puts it in a chain of tanh transconductors, the CML
buffer and the next repeater's two stages. The model's values are taken at each code
from the repeater's operating point by net voltages and from lone copies of its devices
at those voltages, so the table follows the drawn stage.

At codes 0, 8 and 15 the model's peak is within 3.04 % of the transistors' at every
corner (row model_agreement, at most 5 %: 2.58 % at tt, 3.04 % at ss_hot, 2.31 % at
ss_cold, 2.35 % at ff_cold, from ``signoff sim signoff/kobclk.toml model --corner
tt,ss_hot,ss_cold,ff_cold`` on 2026-12-24 on the tree that added the model, extracted
stage). The model reads every peak 2 to 3 % low and its gain at 1.25 GHz up to 1.4 dB
high at the upper codes, so its best code can lie one above the transistors' (the table
prints both where the transistors ran). The best code of the electrical characteristics
above is the transistors'.

These figures and the table below are the first revision's. On the circuit as it stands
the row reads 0.89 to 1.27 % (``signoff run signoff/kobclk.toml`` on 1ab674f, extracted
stage), and the table has not been generated again.

The table below is the generated file doc/tuning_table.rst, written by ``make
tuning-table``; it names its own run.

.. include:: tuning_table.rst

Plots
-----

The plots are written by ``make plots`` (doc/plots/plots.tcl and its gnuplot scripts)
from bench output; each names its run in its title, and doc/plots/captions.rst gives the
full commands. The edge-shift plot is at tt.

.. image:: plots/kobclk_gain_codes.png

.. image:: plots/kobclk_fpeak_codes.png

.. image:: plots/kobclk_clock_worst.png

.. image:: plots/kobclk_ripple.png

Layout
------

The tuned stage measures 121 x 57 um. Its pair is common-centroid with dummies, the two
inductor halves (M1, M2 in its own well, the cascode, the sink and C_G) are mirrored
about the centre line, and both tails lie below the pair.

.. image:: kobclk_stage_layout.png
