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
   * - Input clock, differential: a clock with 50 ps edges (0 to 100 %) through 100 Ohm.
       A 100 mVpp sine carries less fundamental and gives 319 mVpp out at typical and
       323 mVpp at fast process, 1.08 V, -40 C, close to the 300 mVpp of the swing row (the
       swing bench with a sine source, ``signoff sim`` on 7390590, stages extracted).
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

The first revision's table of electrical characteristics is withdrawn until it is
generated again from a run of the circuit as it stands, and the results table of the
README gives every row's figures now. The noise figure there is an estimate. ngspice has
no periodic noise analysis, so the output noise density comes from a small-signal .noise
run at the best code and is referred to the carrier's fundamental from a transient run.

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

The first revision's tuning table is withdrawn until ``make tuning-table`` generates it
again from the circuit as it stands, so a static code should be taken from the
transistor benches, whose best codes the results table of the README sums up (code_room).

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
