Design notes
============

Failures met while the first cut was built, each with its cause and the fix. Figures are
from ``signoff sim`` runs on the schematic at the corner named, unless a note says
otherwise.

Gyrator loss swamped the shunt
------------------------------

The first stage, sized to the plan (I2 of 40 to 300 uA, CG near 1 pF, Rsh 1.5 kOhm),
gave a peak gain below 1 dB and almost no selectivity at tt. The current-reuse inductor
has a parallel conductance of gm2 at X (M2 works as a common-gate device from X into G),
and M1's gds adds to it, so with gm2 near 2.6 mS the inductor itself was the main loss.
We moved M2 into weak inversion at a much lower I2 (3 to 78 uA from the DAC), made CG
small (10 fF on top of M1's own gate capacitance) and M1 short, and raised Rsh to 8 kOhm.
The stage now gives 5 to 6 dB at its peak.

Core current five times too high
--------------------------------

The constant-gm core first ran at 217 uA instead of 40 uA, which put 2.3 mA in each tail
and 9 mA in the supply. Its source resistor had been taken from the weak-inversion
formula while the core devices sit in moderate inversion. The resistor was raised to
2.65 kOhm (rppd, w 1 um, l 10 um), which gives 39 uA at tt.

Coupling and buffer losses
--------------------------

With 200 fF coupling capacitors the chain lost 2.2 dB in front of each stage and the CML
buffer gave -0.4 dB, so the chain made only 3.5 dB at 1.25 GHz. The pair's gate
capacitance with its Miller part is near 50 fF. The coupling capacitors went to 400 fF
with Rb at 7 kOhm (Rb Cc stays below 3 ns), the CML load to 600 Ohm and its degeneration
to 50 Ohm.

M1 in triode at tt
------------------

The first headroom run read -25 mV for M1 at code 15. X sat 0.25 V below vdd while M1's
VDS,sat at 0.4 mA is near 0.27 V. The replica now holds X 0.35 V below vdd, and the tails
were widened to 80 um so that their replicas could keep 0.3 V across them.

vb below 0.2 V at the slow corners
----------------------------------

With X 0.35 V below a 1.08 V supply, VSG2 of the slow PMOS at 78 uA puts vb near 0.13 V
at ss_hot and 0.08 V at ss_cold at code 15, and the replica's own I2/8 sink leaves
saturation. Doubling M2 to 12 um raised vb by about 60 mV at tt but not enough at the
slow corners. This row is still open. Raising X costs M1's margin at ss_hot, which is
only 64 mV, so the next step is a wider M2 in deeper weak inversion or a smaller top
code, weighed against tuning_high, which has about 0.27 GHz to spare at the slow corners.

Noise at ss_cold
----------------

The noise row reads -131.0 dBc/Hz at ss_cold against -132, with 4.9 dB of carrier
compression. The chain's small-signal gain (16 to 17 dB) is above the plan's 14 to 16 dB,
so the carrier compresses while the small-signal noise keeps the full gain. A lower CML
load (450 Ohm with 0.9 mA) was tried and made tt worse (-133.1 against -134.6 dBc/Hz),
so it was taken back. The row is still open.

ngspice plot names after reset
------------------------------

The noise deck first read its spectrum from the plot noise1, which does not exist once
the code search has run and the circuit was reset. The deck now takes the plot before
the integrated-noise one (``setplot previous``).

Control-language vectors
------------------------

A vector made by ``let`` before an analysis belongs to that analysis's plot and is gone
once a new plot is made, so the start-up decks first lost their reference value. They
keep it in a control-language variable (``set``) instead.
