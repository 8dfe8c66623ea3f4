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
We moved M2 into weak inversion at a much lower I2 (3 to 78 uA from the DAC at first),
made CG small (10 fF on top of M1's own gate capacitance) and M1 short, and raised Rsh to
8 kOhm. The stage then gave 5 to 6 dB at its peak.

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

vb below 0.2 V and M1 at the edge of saturation
------------------------------------------------

The first full run missed the headroom row at both slow corners and the fast and hot
row at ff, 105 C. With X held 0.35 V below a 1.08 V supply, VSG2 of the slow PMOS at the
top code put vb at 0.08 V (ss_cold) and the replica's I2/8 sink out of saturation
(-119 mV at ss_cold), while at ff and 105 C M1 sat at the edge of saturation (-7 mV).
Note that VSD1 + VSD2 equals VSG1 whatever the supply, so the two margins trade against
each other and only their sum moves with VT. These steps closed both rows, in this order
(each a recorded run at the four corners and the two fast and hot points):

1. M2 was widened from 12 to 48 um, which moves it into weak inversion at every code and
   lowers VSG2 by about 60 mV. vb rose by the same amount.
2. The I2 sinks and the DAC diode went from 8/0.5 um to 16/0.26 um, so that the replica
   sink's VDS,sat fits under vb.
3. The drop that sets X now comes from a mirror of the core (0.14 mA through 2.8 kOhm)
   instead of iref. It grows when hot, as M1's VDS,sat does. The mirror is 1 um long,
   because at 0.5 um its current rose with the supply and squeezed M2 at 1.32 V.
4. Splitting that current between iref and the core was tried and made every M1 margin
   worse, so it was taken back, as was a wider M1 (30 um), which lowers VSG1 and so takes
   room from M2.

The run after step 3 reads 56 mV at ss_cold, 82 mV at ss_hot, 106 mV at tt and 58 mV at
ff, 105 C, 1.08 V. The margins are sensitive to the drop. A 20 % lower mirror current
(30 um instead of 36 um) costs about 60 mV and fails the row again.

Gain at ss_cold and the X capacitor
-----------------------------------

Widening M2 dropped the gain at ss_cold to 11.4 dB. The lost gain came from the higher
gm2 (and so more parallel loss) that the best code then needed, not from the sinks or
M1. The 40 fF differential capacitor across X was taken out, which raises every peak by
about 20 %, and the DAC's LSB went from 5 to 3.5 units (I2 now 3 to 55.5 uA) to bring the
range back. Q fell from about 1.4 to 1.0, inside the 0.7 to 1.0 of the plan, and the
rejection row still has 4 dB to spare. The gain at ss_cold is now 14.4 dB.

Noise at ss_cold
----------------

The noise row first read -131.0 dBc/Hz at ss_cold against -132, with 4.9 dB of carrier
compression and 16 to 17 dB of small-signal gain. A lower CML load (450 Ohm with 0.9 mA)
was tried and made tt worse (-133.1 against -134.6 dBc/Hz), so it was taken back. After
the headroom changes above, the chain's gain is 14.4 to 17 dB and the row reads
-133.9 dBc/Hz at ss_cold, its worst corner. The carrier is still compressed by 2.6 dB at
tt, more than the 1 dB that the plan aimed at, so a lower chain gain is the first lever
if this row tightens. We checked that the kit's rppd makes thermal
noise in .noise (6.59 nV/sqrt(Hz) from two 5.28 kOhm resistors in parallel, against
6.61 from 4kTR), so the estimate carries the resistors' share.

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

Symbols removed by make
-----------------------

The symbols were once deleted from the tree after a netlist build. make took them for
intermediate files of the chain from design/src to build/xschem and removed them. They
are now marked precious, and ``make check-schematics`` compares both views with a fresh
copy from the sources.

A planted fault that voided its row
-----------------------------------

The first planted fault tied the I2 sinks' gates to vb. At ss_cold it moved code 0's peak
below the 0.2 GHz start of the sweep, and the tuning script also failed wherever a code's
low side did not fall 3 dB. A run that gives no figure is no catch, so the fault did not
count. The script now needs the -3 dB points at the best code only (its Q is the only one
printed), and the planted fault is a ten-times narrow CML tail diode, caught by the
supply row.

Gain that fell with the code
----------------------------

M2 works as a common-gate device from X into G, so gm2 is a parallel loss at X that
grows with I2. The first circuit lost about 0.65 dB of peak gain a code and its best
code never sat at 1.25 GHz. A cross-coupled NMOS pair across X now cancels most of that
loss. Its tail mirrors vbn2, so its current, and in weak inversion its gm, follows I2
as gm2 does. With the pair the peak gain changes by 0.1 to 0.3 dB a code (schematic,
``signoff sim signoff/kobclk.toml tuning`` at the four corners). Rsh had to come down
from 8 to about 3 kOhm to hold the chain gain, and the DAC was re-spaced for the range
that the corners need.

Mirror ratio and finger width
-----------------------------

The first cross-pair tail (40 um in four fingers) gave clearly more compensation than
40 um in twenty fingers at the density of the I2 sinks. At these densities the kit's
model gives a wide finger more current per micron, and the tail also sits at a lower
VDS than the DAC diode. The tail is now sized by simulation (21 um in three fingers,
about 2.5 I2), and its wide fingers also keep the gate load on vbn2 small.

Compensation and carrier compression
------------------------------------

The negative conductance holds for small signals only. A weak-inversion pair is linear
over about 2 n VT, so at the second stage's swing the compensation drops out and the
carrier is compressed by 3.5 to 4.5 dB, while .noise sees the full small-signal gain.
The noise row at ss_cold fell to -131.4 dBc/Hz. Less compensation with a larger Rsh did
not help (the stages' own pairs compress as well). What helped was more tail current in
the stages (0.77 to 0.85 mA) and in the CML (0.61 to 0.9 mA, with 150 Ohm of
degeneration to hold its gain), and a 24 fF C_G, which lowers Q_G and with it the noise
of M2 and the I2 sinks at the centred code.

Headroom of the cross pair
--------------------------

The cross pair's common source sits a VGS below X, and its tail needs its VDS,sat plus
50 mV there. At ss_hot and code 15 the first pair (10 um) left -10 mV. The pair is now
20 um, so it stays in weak inversion and its VGS is lower. Each later change of the top
current was checked against this margin and vb at ss_cold, which trade against M1 at
ff, 105 C, 1.08 V, because VSD1 + VSD2 equals VSG1. M1 went from 24 to 28 um to close
the last of these.

Start-up at code 0
------------------

At code 0 and ss_cold the edges first settled 329 ns after the supply ramp. Two nodes
were slow. vbn2 carried the gates of every I2 sink and cross-pair tail, including those
of the benches' load copy, which shared kobclk's bias. vb was pulled down only by the
replica's I2/8 sink against a 0.2 pF MOS decoupling capacitor. The load copy now has its
own bias and DAC, the cross-pair tail uses wide fingers, the replica is a quarter of M2
(I2/4), and vb has no decoupling to vss. Code 0 then settled in 175 ns at ss_cold.

Wiring on the gyrator nodes
---------------------------

The first drawn stage put 18.7 fF between X and G and about 35 fF of wiring on G, which
raised L and cut the chain's range at tt from 1.98 to 1.47 GHz. The layout was redrawn
with each side's M1, M2, sink and C_G next to each other, G as a short Metal2 stub, X on
Metal3 and Metal4, and one contact at the end of each finger. X to G is now 0.8 fF, all
wiring on G 6.6 fF and on X about 16 fF per side (``signoff extract
signoff/kobclk_stage.toml``). The extracted stage still gives about 1.5 dB less chain gain
at ss_cold than the schematic, from the drawn devices themselves.

The n-well junction of M2
-------------------------

The kit's n-well diode (ddnwpsub) is refused by signoff inside a leaf cell, and Magic's
extraction rules for the kit give the n-well no capacitance to the substrate. The
junction is therefore placed in the top netlist on each X, with the drawn well's area
and edge (47.8 um2, 33.6 um). It lowered every peak by about 5 %.

Range against code room
-----------------------

At a fixed code the peak at ss_cold sits about 1.9 times lower than at ff, 105 C,
1.32 V. A linear DAC must put 1.25 GHz at code 2 or above at the fast end and still
reach 1.5 GHz at code 15 at the slow end. That leaves little room, and the base cell
cannot be made much smaller, because code 0 then rings after a step (4.8 mV at ss_cold
with a 1.5 uA base) and starts up slowly. The DAC gives 3.6 uA plus 4.4 uA a code.

Supply ripple path
------------------

With the ripple on one block's supply at a time (tt, 10 mV at 100 MHz) the stages' own
supply carried it: 0.21 ps/mV from stage 1, 0.13 from stage 2, 0.02 from the CML. The
DAC and bias alone read 0.34 and 0.29 ps/mV, but together only 0.04, because vbp is
meant to follow vdd in both. Inside the bias block vb moved most against the X node that
its M2 sits on, because its decoupling went to vss. Referencing C_G and a vb decoupling
to vdd cut the worst case (300 MHz) by about 40 % in a copy of the deck, which is not
enough for the row.

A core that starts on its own
-----------------------------

In one clean-clone run at ss_cold the core_start bench found vtail already at 0.49 V
before iref was applied, so its measure found no crossing and the run failed. The core
had leaked itself on. The bench now reads such a start as zero, since a core that
starts without iref is what the row wants.

Stale netlists while tuning
---------------------------

Sizes were tried by editing build/xschem netlists, which ``make netlists`` does not
rebuild when the schematic is older. One round of headroom runs therefore used a vb
replica (16 um, 2.75 kOhm) that the schematic did not have, and the clean-clone run
showed 38 mV at ss_cold. The schematic now carries those values. Trial netlists are
rebuilt with ``make -B netlists``.

Seventy minutes of CI on the extracted stage
--------------------------------------------

The first clean-clone run with every row on the extracted stage took 72 minutes, 4246 s
of it in the spec check. Magic writes one device for every finger, so each stage came to
169 transistors against 19 in the schematic, and most benches hold three stages (four in
ripple). On top of that every code change in a bench was an ``alterparam`` and a
``reset``, and a reset rebuilds every device: the 16-code search took 58 s of a 213 s
duty run at tt. Three changes brought it down:

* the code pins are altered in place (bench/set_code.ctl), with no reset;
* ``make extract`` writes our own extraction of the drawn stage, with the fingers that
  share every terminal, width and length written as one finger with m, and the repeater's
  configuration simulates that netlist (the stage's own configuration keeps signoff's);
* transients that judge amplitude or duty run with a 20 ps step, and the duty, noise and
  ripple windows are as long as their measures need (12 cycles, 12 cycles, one period of
  the 20 MHz sine).

The tuning bench at tt went from 64 s to about 4 s a run and gives the same figures to
the fourth digit (fpeak_min 0.5636 GHz, gain 13.987 dB in both). These times were taken
with 8 to 13 benches side by side on the 8 cores, so they are approximate.

Fingers as ng against fingers drawn apart
-----------------------------------------

A first merge wrote each group as one device with ng fingers and the summed diffusion.
The chain then peaked 18 % higher than the per-finger netlist. For the pair's 40 um in
2 um fingers at 0.6 V and tt, the kit's PSP gives the ng form 33.7 fF of gate capacitance
and 15.6 fF at the drain, and the same fingers apart 48.9 and 23.5 fF. One finger with
m gives exactly the per-finger figures, so that is what the extraction writes. Note that
the schematic uses the ng form, which is why its peaks sit above the extracted ones
(fpeak_min 0.595 against 0.564 GHz and gain 15.5 against 14.0 dB at tt).

Merging the extracted fingers
-----------------------------

Three more faults were met on the way, each found by a bench that disagreed with the
per-finger netlist:

* Magic's own ``ext2spice merge`` and a hierarchical extraction both put the diffusion of
  a whole net on one finger (62 um2 of drain on one I2 sink and none on its twin), and
  the kit's model recomputes the areas of any device with as = 0. The stage is flattened
  before extraction, and the mean areas of the group's fingers are written.
* Three metal pieces that only capacitors touch had no DC path. The operating point of
  slow_ramp then settled with the core off and the ramp error read -1.1e8 %. Such pieces
  get 1e15 Ohm to vss.
* Inner nets had Magic's generated names, so the headroom bench's copies of G, tail and
  xs hung on new floating nodes and no operating point was found. The layout now labels
  gp, gn, gap, gan, tail and xs on their metal.

Note that the merged form is not the same under mismatch. The kit divides its threshold
and mobility terms by the root of m, as averaging over the fingers would, but it draws
the width and length offsets once for the whole group. Those two terms are therefore
larger than for fingers drawn apart (as large as in the schematic for the length), and
the rows with samples (duty, monotonic and the two headroom_mismatch rows) see them so.

The code search's save list
---------------------------

Without the reset, the ``save outp outn`` of the code search stays in force, and the
noise analysis that follows it had nothing to keep ("no data saved"). The search now
ends with ``delete all``, which drops its save list.

Missed rows read as failed runs
-------------------------------

The first ``make crossings`` on the merged extraction listed five runs as "child process
exited abnormally". ``signoff sim`` exits non-zero when a row is missed, and the script
took any non-zero exit for a failed run and dropped the verdicts. It now reads the
verdicts first and reports an error only when a run prints none. Rerun, the table holds
five missed cases instead (gain, centring and headroom at three crossings).

A third attempt at supply ripple
--------------------------------

In a copy of the schematic at tt, C_G went to vdd, the I2 sinks got cascodes on a new
bias vbn2c that follows the code, vb got a 20/2 um PMOS decoupling to vdd and vbn2 an
80 um one. The ripple ratio fell from 3.22 to 0.957 (kobclk 0.256 ps/mV worst at
300 MHz, the reference 0.26), which is still short of 0.5. With vbn2 and vtail made
ideal in side decks it bottoms out near 0.7, because the bias core's current moves
about 47 %/V with the supply, mostly through DIBL in MB. The same change left code 0 at
ss_cold unsettled after 250 ns in startup_codes, and its first form, at the same
operating point, cut headroom_fast_hot to 12.6 mV (the sink and its cascode share about
52 mV there at code 15). It was therefore not taken into the design. A cascode on MB is
the next step.

Best code below 1.25 GHz when fast, hot and at high supply
----------------------------------------------------------

The first complete run missed centring_fast_hot (15.0 %) and code_room_fast_hot (code 1)
at ff, 105 C, 1.32 V on the extracted stage. The best code is the one of highest gain at
1.25 GHz, and the peak gain falls by about 0.5 dB a code there. With a Q of 1.2 to 1.4
the resonance is too broad to outweigh that fall, so the gain at 1.25 GHz is highest for
a code whose peak lies some 7 % below it. The DAC step at that current is large (12.4 to
16.8 uA between codes 2 and 3, 12 % of peak frequency), so the chosen code lands 7 % plus
or minus 6 % low. At tt, 105 C, 1.32 V the extracted stage gives codes 2 and 3 within
0.02 dB of each other, with peaks at 1.10 and 1.24 GHz.

Three attempts on the schematic at tt, 105 C, 1.32 V, each read with the tuning bench,
moved nothing: a cross tail of 28 um (about a third more negative conductance) gave
7.44 % against 7.48 % before, 35 um gave 7.40 %, and a shunt of 2.6 kOhm or 2.0 kOhm with
a 35 um or 42 um cross tail gave 7.31 % and 7.23 %. The best code stayed at 2 in each.
More compensation raises the gain of every code alike. Closing the row needs either
finer steps at low I2, which a binary 4-bit DAC cannot give while code 15 still reaches
1.5 GHz at ss_cold, or a peak gain that does not fall with code. Both rows stay open.

One drop for X at both supplies
-------------------------------

Under mismatch at ff, 105 C, 1.08 V every M1 of a sample moved together, by up to 23 mV,
so the spread comes from the shared bias and not from the stages. In the worst sample
the replica node xr sat 18 mV higher than nominal and ncore 6 mV lower. The drop that
sets X is the core's current through MX and RX, and the constant-gm core turns the
offset between MA and MB into a current error of a few percent, about 15 mV of drop.
The same drop limits vb at ss_cold, in the other direction, which is why both
headroom_mismatch rows miss.

Three attempts, each a run of the headroom bench with 30 samples at both mismatch
points and, for the first, a spec run at every corner, in a copy of the schematic:

1. MA and MB at 1 um instead of 0.5 um (20 and 80 um wide, four times the area at the
   same W/L), with RX from 10.4 to 14.5 um to bring the drop back. The spread fell from
   9.6 to 5.8 mV at ff, 105 C, 1.08 V and from 12.3 to 6.6 mV at ss_cold, and the worst
   samples read 39.3 mV (the CML tail at code 0) and 42.9 mV. The same run cut
   headroom_fast_hot at 1.32 V to 26.0 mV (M2 at code 15, since the drop now grows with
   the supply) and tuning_high at ss_cold to 1.452 GHz (3 % less core current), while
   centring_fast_hot and code_room_fast_hot passed.
2. The core at 2 um (40 and 160 um wide) and MX at 72/2 um. The spread fell to 5.5 and
   4.7 mV, but the nominal margins fell to 56 and 55 mV, and the worst samples read
   40.2 and 42.8 mV.
3. RX swept from 12 to 16 um on the first core. At 14 um the worst samples read 37.9
   and 35.5 mV, at 15 um 28.7 and 49.8 mV. No value holds both points, because M1 at
   1.08 V, M2 at 1.32 V and the CML and cross-pair tails beneath X all hang on the one
   drop.

None was taken into the design. The drop must follow M1's VDS,sat and not the supply or
the core's mismatch, for example from a replica of M1 at the saturation edge, which is
an architecture change for a later revision.


Replica legs fed from iref
--------------------------

We first fed the vcm1, vcm2 and vcmc replica legs from iref, at twice a PMOS copy of it,
through low-voltage cascode mirrors with their cascode bias made from iref. Every headroom
point failed. The worst was -218 mV at ss_hot (the vcmc leg's cascode), and at ff, 105 C,
1.08 V the stage tails kept 6 mV and the CML tail -1 mV. The tails follow the core, whose
current runs from 26 uA at ss_cold to 57 uA at ff, 105 C, 1.32 V, and vcm has to follow
them. With ideal sources in place of the legs, in a copy of the headroom deck, the tails at
ff, 105 C, 1.08 V needed at least 22 uA a leg, while at ss_hot vcmc left less than 0.1 V
above it from 17 uA up. No fixed current does both, so the legs stay on the core.

No room for a cascode above vcm
-------------------------------

The kit's model puts a PMOS VDS,sat at 19 uA near 0.14 V at 105 C, even at 160 um wide.
Two stacked devices with 50 mV each therefore need about 0.38 V above vcm. At 1.08 V, vcm1
leaves 0.20 V at ss_hot and vcmc 0.12 V, and MPC3 already runs in triode there (15.9 uA
instead of 18.3 uA). We also tried a replica whose NMOS drain sits below vcm, with a PMOS
follower back up to vcm, in a copy of the headroom deck. The follower's VSG moves by about
0.25 V between ff, 105 C and ss_cold, so no follower held the replica in saturation at
ss_cold and left the cascode its room at ff, 105 C, 1.08 V. The replica's DIBL at the lower
drain voltage also raised vcm1 by up to 38 mV (ss_hot). With its exact current, vcmc sits
within 15 mV of vdd at ss_hot, which leaves nothing for the follower's own bias. The vcm
legs keep their plain long-channel devices.

MX under a cascode
------------------

MX now sits under an NMOS cascode (MXC, 36/0.26 um) whose gate bias vncas comes from iref.
At the old 36 um MX lost about 16 % of its current, because its VDS fell from about 0.7 to
0.3 V and a 1 um device still shows DIBL there. M1 at ff, 105 C, 1.08 V then fell to 22 mV.
That margin and the cross-pair tail's at ss_hot move by 8 to 11 mV a micron in opposite
directions, and 39.15 um holds both near 54 mV. The drop no longer follows the supply, so
M2 at ff, 105 C, 1.32 V gained 9 mV and vb at ss_cold 41 mV. Under mismatch at ss_cold the
worst of the 30 samples now keeps 52.2 mV (the stage 2 tail, with vb at 58 mV or more),
where vb set 17.2 mV before, so headroom_mismatch is met. M1 at ff, 105 C, 1.08 V went the
other way (22.1 mV worst, 29.2 before), because MX's own VDS no longer gives back part of
the core's current error.

vb from a buffered replica, not taken in
----------------------------------------

The plan wants no current sink on vb. Three ways were tried in a copy of the schematic.
Followers from the replica's drain to vb (a PMOS one up, an NMOS one down) never cancel
their two gate-source drops, and the shift grew by about 0.38 V per volt of vb, so at
ff, 105 C, 1.08 V and code 0 M2R went into triode. An OTA that held the replica's
current in a diode at vbn2 moved vb by 18 to 55 mV, partly from its own offset and
partly because M2R then worked at another VSD, which changed sign between corners.
The third way put MSR on M2R's own drain with a 200 fF MIM pole there and a unity-gain
buffer (a 48/0.26 um PMOS pair with an NMOS mirror, 20 uA from vbp) onto vb, plus 150 fF
from vb to vdd so that the loop settles from below at start-up. It met every row that
passes today, raised the worst of 30 samples at ss_cold from 17.2 to 49.2 mV, started
code 0 at ss_cold in 153 ns, and kept 50 degrees or more of phase margin in the replica
loop at tt, ss_cold and ff_cold. It was not taken in, because it adds a feedback
amplifier, which the design has none of today. That needs its own design review and a
stability row in CI first. The MX cascode above reached headroom_mismatch without it.


The typical run takes five minutes or more at best
--------------------------------------------------

``make typical`` now runs every bench in one ``signoff sim`` call, side by side. With
``CORES=2`` it took 1071 s, against the sum of 2131 s of single runs. On 8 cores it will
not come near one minute, because three single runs are about five minutes each:
startup_codes at tt (306 s), startup_codes at tt, 105 C (322 s) and ripple (307 s).
signoff starts the runs in the order of the rows, so startup_codes starts after the mismatch
samples. Replaying the measured run times in that order on 8 cores gives 447 s, and
322 s is the floor with the longest runs first. The earlier loop over the benches, one
call each, replays to 1090 s on 8 cores. We left the benches alone, so shorter start-up and
ripple windows are still open. The run times were taken while another simulation was
running on the machine, so they are approximate.

signoff sim's exit status mixes missed rows with broken runs
------------------------------------------------------------

``signoff sim`` ends with status 1 both when a row is missed and when a run breaks, and at
tt four rows are missed today (supply_rejection, centring_fast_hot,
headroom_mismatch_fast_hot and the stretch row noise_stretch). Its status alone would fail
every typical run. tools/typical.tcl therefore reads signoff's own lines instead. It fails
on a bench summary that names a fault, on a row that is not measured, on a missing
table.md and on any status other than 0 or 1. It was checked on copies of a real run's
files with a broken ringing run written in and with table.md removed, and both failed.


Separation in the wrong order found nothing
-------------------------------------------

The first wide-metal runset took the space from the wide part of each metal to the whole
metal (``wide.separation(metal, ...)``). On the first test run every case that should
have given one marker gave none, 22 tests in all, on every metal level and on TopMetal2.
With the same layout, ``metal.separation(wide, ...)`` gives the marker, so the operands
now go that way round, and the runset says why.

No Minkowski sum on a DRC layer
-------------------------------

The LU.b runset takes the reach of the ties as their Minkowski sum with a 20 um disk,
because a sized region with octagon or square corners is off by up to 1.5 um on the
diagonals. KLayout's DRC layer has no ``minkowski_sum``, so the first run stopped with an
undefined method. The sum is now taken on the layer's region (``ties.data``) and wrapped
back into a DRC layer. The diagonal cases in tests/rules.test (18.4 um and 21.2 um away)
show the difference.

A failed runset still leaves a report
-------------------------------------

When that first LU.b run stopped, KLayout had already written an empty report database
with no category in it. A driver that only counted items would have read 0 and passed
the stage. rules/check.tcl therefore deletes each report before the run, trusts a report
only when KLayout exits with 0, and needs every category of the runset in it, with the
requested top cell.

Both runsets in one KLayout process hide errors
-----------------------------------------------

Each KLayout start takes about 3 s, so the test file took 7.5 minutes at first. We tried
running both runsets in one process, the first with ``-rm`` and the second with ``-r``.
An error in the ``-rm`` script still leaves exit status 0, so the driver keeps one
process for each runset. The width-limit cases are drawn on Metal1 and Metal2 only,
because Metal3 to Metal5 share Metal2's rules, which brings the file down to about six
minutes.

Sign-off needs a cell and the netlist
-------------------------------------

The first sign-off runs failed on the rules bench twice. A command bench must name its
cell, and it must read ``$SIGNOFF_NETLIST``, or its figures are not taken as the
circuit's. The bench names kobclk_stage, and the driver takes ``-netlist`` and fails
unless the GDS's top cell is a subcircuit of that netlist. With ``no_corners`` alone the
command still ran once for each of the four corners, so both rows are measured at tt
only, with the reason given in the row, and the driver now runs once.

The clock plot's key over a peak
--------------------------------

The first picture of the restored clock had its key in the top right corner, where the
output's peaks ran into it. The vertical range is now 1.5 times the largest output in the
window shown, so the key sits above the trace.

Supply rejection differs between two runs
-----------------------------------------

CI's run of revision 81ec0bc read ripple_ratio 7.33 at ff_cold and the run of the next
revision, whose circuit and ripple bench are the same, read 7.42. Of the other figures in the two runs' tables only 18 of the 30 duty samples
moved, by at most 0.02 of a percent point. A likely cause is that each fresh clone redraws and re-extracts
the stage and Magic then writes the same capacitors in another order, which changes the
order of ngspice's matrix and the time steps of the long ripple transient. This has not
been checked yet, so the ripple figures carry about 1 % of run-to-run spread until it is.

The inductor model
------------------

The notes below were met while the Verilog-A inductor model, its chain and the model bench
were built, each with its cause and the fix. Figures are fpeak_error_pct of the model
bench, the largest peak error of codes 0, 8 and 15, on the extracted stage, from runs of
signoff sim in a working copy before commit.

Gain 5 dB high with equation 2 alone
------------------------------------

With Lp and Rp taken from Ou and Ferreira's equations 1 and 2 as printed, the model's
chain peaked 4.5 to 5.6 % below the repeater at tt and gave 5 dB more gain at every
code. Their small-signal model has no capacitance between X and G, while ours has about
20 fF of it (M1's gate-drain overlap and M2's drain junction, which sits in the well on
X). X then drives G through that capacitance in phase, and M1 gives back gm1 times that
share as a loss at X, about 0.6 mS at mid code against the 0.5 mS of Rsh. The term
cxg (gm1 - gm2 - 2 gds2) / cg now joins equation 2, and cxg^2 / cg comes off C at X. The
model's gain came within 1.4 dB of the repeater's.

Lp 2 to 4 % high
----------------

Equation 1 leaves out M2's gds, which also carries X's voltage into G and takes G's
voltage off M1. At mid code gds2 is 5 % of gm2, so Lp read 2 to 4 % above the value
fitted to the repeater's Im(Y_X). The product gm1 gm2 became (gm1 - gds2)(gm2 + gds2),
and the error at tt fell from 4.9 to 3.2 %.

The added loss taken back out
-----------------------------

The first run with the coupling loss gave the very same peaks as the run without it. The
conductance left at X beside the inductor had been computed as the total less 1/Rp, so it
took the new loss straight back out. It is now the total less gm2, gds2 and gds1 (the
device part of equation 2) plus the cross pair's gm.

C correction not in the total
-----------------------------

In the first run at four corners (3.69 % worst, at ss_hot) the cxg^2 / cg correction went
into the inductor's Cp and, with the opposite sign, into the rest of C at X, so the total
never changed. The rest of C at X is now taken from the device sum alone. Worst case
3.04 % at ss_hot after the fix.

Numbers broken by ngspice's messages
------------------------------------

The first rig deck printed its node voltages while the operating point ran, and a
gmin-stepping note landed in the middle of a printed number (v(xdut.vbn2) = 3.980Note:
...). The bench now runs ngspice through stdbuf with its messages in their own file
(rig.err beside rig.log), reads values only from whole "name = number" lines and fails on
any line that it cannot read. In the same run a wrdata to gain_code$code.txt asked for
a variable named code.txt, and the error went unseen because \b in a Tcl regular
expression is a backspace, not a word boundary. The names are now gain_code{$code}.txt and
the error pattern uses \y.

Files written to the project root
---------------------------------

ngspice writes its wrdata files to its working folder, which was the project root, so
the first full run left gain_code*.txt there and then could not find them. The bench
reads every netlist by absolute path first and then works in $SIGNOFF_DIR.

The model's peaks 2 to 3 % low: the inductor's series loss
----------------------------------------

The model still reads every peak 2 to 3 % low. Its Im(Y_X)/omega at stage 1's X, fitted
as C - 1/(omega^2 L) within an octave of the peak, is 4 to 12 fF above the repeater's
(265.6 against 256.8 fF at code 8, tt), but that is mostly the fit and not C. The static
sums are right: lone copies of the six devices on X, driven by AC at their operating
point, gave the op-point sums within 0.1 fF, and above the peak the two admittances
differ by less than 4 fF. Below the peak the repeater's X is lossier than the model's
(2.69 against 2.00 mS at 0.8 GHz, code 8, tt). G has its own conductance (gds2 and the
sink's gds, about 60 uS as read from the repeater's loss at 0.2 GHz), which puts about
20 Ohm in series with Lp. Its loss grows as the frequency falls, so it tilts the
repeater's peak upwards, and the parallel L, R and C of the model can't carry it. A
series resistance g_G / ((gm1 - gds2)(gm2 + gds2)) in the model's inductor branch is the
next step if the row needs more room. It holds with 2 % to spare today, so we left it
out.

One side deck for every code
----------------------------

The tuning table's first point took 48 s, 33 s of it in the side deck of lone copies,
which held all 16 codes at once (about 960 devices). A printed op-point value makes
ngspice search every device of the deck, so the deck's time grew with the square of its
size: 26 ms a printed device with 16 codes, 2.5 ms with one. The bench now writes one side
deck per code (bench::side_values), which brought the point to 34 s. An ngspice start with
the kit's models takes about 0.36 s, so fewer, larger decks would not gain.

The model is no faster for an AC table
--------------------------------------

The tuning table sweeps 16 codes at 27 points. The model's sweeps take 0.34 s a point, 39
times less than the transistor chain's 13.4 s, but the model's values come from the
repeater's operating point and from lone device copies at each code, which take 17.2 s a
point, so the whole model takes 1.31 times the transistor chain's time (make tuning-table
on revision 940a285, whose times the tuning table prints; the run on c973dc6 gave 1.44
times, with every peak and gain the same, so the times carry some 10 % of load spread). An AC sweep of this repeater is cheap; the
model pays off only where its values can be reused, such as transients or a code search,
and as the equations that say what sets each peak.

The model's best code one above the transistors'
------------------------------------------------

At ss and ff, 1.2 V, 27 C the tuning table's model picks code 6 and 3 where the transistor
chain picks 5 and 2, and at tt both pick 4. The model reads every peak 2.4 to 2.7 % low and
its gain at 1.25 GHz up to 1.4 dB high at the upper codes, so where two codes lie within a
few tenths of a dB of each other the model's choice moves one code up. The tuning table
prints both best codes at the points where the transistors ran, and the datasheet takes
the best code from the transistor benches, not from the model.

Start-up at the end codes took a third of CI
--------------------------------------------

CI's run of 54573ed spent 2547 s of its 8675 s of bench runs in startup_codes, two
300 ns transients at a 10 ps largest step in each of five runs, and its last run ended
the spec check. The other transient benches take 20 ps. With 20 ps, in ``signoff sim
signoff/kobclk.toml startup_codes --corner tt,ss_hot,ss_cold,ff_cold --samples 0`` on
c973dc6 with the step changed in a copy, edge_settle_ns read 107.05 (tt), 125.47 (ss_hot),
181.50 (ss_cold), 83.82 (ff_cold) and 70.19 ns (ff, 105 C), against 107.05, 126.27,
181.50, 83.82 and 69.39 ns in that CI run; code 15 moved by at most 1.6 ns. The edges
are judged once a cycle, so a shift of one or two 0.8 ns cycles is the step's whole
effect, and the worst corner did not move. A run takes about 160 s on a free core instead
of about 300 s. The bench now steps at 20 ps; ripple keeps 10 ps, because its figure is
an edge shift of a few ps.

Second revision: supply rejection
---------------------------------

The second revision cascodes the I2 sinks on a vss-referenced vcas, moves C_G to vdd,
gives both pair tails a 1.04 um channel, makes the cross pair's tail a long stack, and
cascodes the bias block so that its currents do not follow the supply. These notes are
the failures met while it was built, in the order they were met.

A long cross tail that did not match the DAC
--------------------------------------------

The plan gave the cross pair's tail a channel near 1 um at the same W/L as the 0.26 um
DAC diode. In the prototype an 84/1.04 um tail carried 10 times I2 at code 0 and 3.9
times at code 8 at tt, against about 2.5 times wanted, because the longer channel has a
lower threshold and the ratio in weak inversion goes as its exponential. The tail is now
a series stack of 0.26 um devices, which is a longer channel with the diode's threshold.
Four of them carried 2.0 to 2.6 times I2 at tt and 2.4 to 3.6 times at ss_cold, as the
single 21/0.26 um tail did. The stack is now two 64 um devices (see Code 0 slow to
start). The headroom bench holds the stack's top device, because the one under it is in
triode by design.

A vcas replica that ran away
----------------------------

vcas first came from a quarter-size copy of the DAC feeding a diode-connected narrow
cascode over a replica sink. The feed and the replica sink were two current sources in
series, so their middle node was set by mismatch and output conductance. At ss_cold,
code 0 it floated up to 0.40 V and vcas to 0.93 V, and through the DAC diode's own
cascode this raised the diode's VDS, lowered vbn2 and weakened the replica sink further.
vcas is now the DAC diode's gate voltage plus the DAC's base current through an rppd
(3.6 units through 0.5/122 um at first, 9 units through 0.5/49 um now). That drop follows the core's current times an rppd, so it tracks
VDS,sat over process and temperature, and vcas follows the code through the diode's
VGS. No second copy of the DAC is needed.

The DAC diode's cascode
-----------------------

The diode's VGS is the only room for its cascode. At ff, 105 C, code 0 the diode's VGS is
near 0.17 V, so its cascode cannot be saturated there and the diode sits about 40 mV
below the sinks' VDS. The headroom bench prints both margins but does not hold them. The
sinks carry a few percent more than the diode at that point, which the tuning rows
absorb.

Room for the sink and its cascode at ss, 105 C
----------------------------------------------

With M1 at 40 um the sink and cascode at ss_hot, code 15 had 99 mV between them against
the 100 mV that two 50 mV margins need, and the cascode read -9 mV. G is vdd less VSG1,
so only M1 sets it. M1 is now 64 um (52 um was enough until the tail current went back
to 0.85 mA), the cascode 28/0.26 um (a lower VDS,sat than 16/0.5 um for the same drain
capacitance) and the sinks 20 um. A wider M1 takes nothing from M1
and M2 together at fast and hot, because their sum is VSG1 less both VDS,sat, which moved
by only 6 mV from 44 to 48 um.

Lone copies that no longer matched
----------------------------------

While the cascode and the sinks were resized, the headroom bench's lone copies were
changed by pattern, and one pattern caught the sinks as well as the cascodes. The sinks'
margins then read 20 mV high. The copies are now set by instance name.

The C_G plate's strap
---------------------

The 52 um M1 moved C_G's plate above the top of the vdd rail, and the strap from the rail
to the plate became a 0.07 um sliver of Metal3 (M3.a). A vertical strap now joins the
rail and the plate's via.

The cascoded core still followed the supply
-------------------------------------------

The landed core moved about 47 %/V. A PMOS cascode on the mirror's output side alone
left 13 %/V at tt (``ngspice`` on the bias cell alone, vdd swept from 1.08 to 1.32 V).
Three things were left: the NMOS cascode's gate came from an uncascoded PMOS copy of iref
and moved 18 mV, that cascode's drain (vbp) follows vdd so its DIBL moved MB's drain by
10 mV more, and the PMOS mirror's two sides sat at different VSD, one of them near the
edge of saturation. A constant-gm core divides any such threshold shift by its own small
drop across RS (about 70 mV), so a millivolt is 1.5 %. Both sides of the PMOS mirror are
now identical cascoded stacks with the diode taken at the cascode's drain, so their VSD
match whatever vbpc is, and the NMOS cascode's gate is a second diode stacked on the iref
diode, which does not move because iref is a current. The bias_supply bench reads 3.3 to
4.5 %/V over the four corners with the currents held at a fixed drain voltage. Through the
stages' own output conductance the same currents move more (tt, code 15: pair tail 8,
sink 11, stacked cross tail 24 and CML tail 14 %/V), which the ripple bench sees.

Knock-outs of the ripple path
-----------------------------

After the revision the ripple bench at ff_cold read 0.50 ps/mV at 300 MHz on the
extracted stage against 0.146 for the inverters. Runs on copies, each at ff_cold:

.. list-table::
   :header-rows: 1

   * - Copy
     - 300 MHz (ps/mV)
     - ripple_ratio
   * - as built, extracted stage
     - 0.502
     - 3.43
   * - bias and DAC on a clean supply, vb following vdd exactly
     - 0.452
     - 3.08
   * - the same with vb held still
     - 1.134
     - 7.74
   * - as built, schematic stage
     - 0.365
     - 2.49
   * - schematic, cross tails on a filtered line of their own inside the stage (20 kOhm, 1 pF)
     - 0.300
     - 2.06
   * - schematic, 4 pF more on vbn2
     - 0.327
     - 2.23
   * - schematic, C_G doubled to 48 fF
     - 0.347
     - 2.39

So the bias now carries about a tenth of the 300 MHz shift, vb must follow vdd (it does,
through its decoupling), and the rest is the stage itself. Two parts of it were measured
on an earlier prototype: the cascode's drain capacitance on G (a 16 um cascode in place of
32 um took 0.25 to 0.20 ps/mV), which holds part of G to vss, and the cross tails' gate
coupling into vbn2. The extracted stage reads 0.14 ps/mV worse than its schematic, which
puts G's wiring to the substrate on the same path. The higher Q that the gain rows needed
(1.5 to 1.86 at tt) stretches every one of these, because the phase moves by the group
delay times the fractional shift of the resonance.

Code 0 slow to start
--------------------

With the first revised DAC and bias, startup_codes failed at code 0 at every corner but
ff, 105 C: the edges still moved 250 ns after the ramp. Two nodes were slewing on the
code-0 current. vbn2 carried 2 pF of filter and about 2.4 pF of gates from the four
128 um devices of each cross tail, charged by 3.6 units of base current, and vb, now
decoupled to vdd by 0.35 pF, was pulled down only by its replica's sink at I2/4. The
fixes, in the order they were tried: vcas's 0.6 pF now sits across Rv instead of to
vss, so vcas follows the diode at power-up; the cross tail is two 64 um devices in
series, a quarter of the gate area; the base cell is 9 units (Rv shrinks to keep the
same vcas drop); the filter is 13 kOhm into 1 pF (13 ns as before) and vb's
decoupling is 0.2 pF, still ten times its wire to vss. A stronger start current in the
core (four times MST) made ss_cold start faster but moved the core's current by a third,
so it was taken back.

The X drop's follower loop
--------------------------

The dense PMOS of the X drop (MXA) is not a plain diode, because at 1.08 V its cascoded
sink had no room under a full VSG. An NMOS follower from its drain holds its gate, which
lifts the drain by a VGS. That is a loop of two devices, and without the 5x5 um MIM on the
drain node the operating point rang and did not converge. The loop's phase margin, with
the loop opened at MXA's gate through 1 MH and driven through 1 F, is 50 to 58 degrees
at every corner and at ff, 105 C (row drop_loop).

M1 and M2 share one budget at fast and hot
------------------------------------------

M1's and M2's margins add up to VSG1 less both VDS,sat, whatever the drop, and at ff,
105 C that sum is only 101 to 110 mV with M1 at 64 um. The drop can split it, but a
drop that moved 19 mV between 1.08 and 1.32 V (MXB at 0.18 um, whose drain on vss sees
the whole supply) left M2 at 14 mV at 1.32 V. With MXB at 0.5 um the drop moves 13 mV,
and MXA at 0.72 um splits the sum into 45 and 59 mV at 1.08 V and 58 and 45 mV at
1.32 V. A narrower M1 widens the sum but takes G down at ss, 105 C, where the cascode and
sink then lose their 50 mV (M1 at 56 um left the cascode 36 mV). These three tries are
the attempts recorded for headroom_fast_hot in signoff/pending.

Gain against Q
--------------

The wider M1 and the cascodes' drains on G cost gain, and the first full run of the
revision read 11.27 dB at ff_cold against 12. A 4.7 kOhm shunt (3.9 before) and a wider
cross pair brought it to 13.2 dB at ff_cold and 12.0 dB at ff, 105 C, 1.08 V, and the
crossing at ss, 1.08 V, -40 C with best-case passives to 13.27 dB. Q at the best code
rose from about 1.5 to 1.9 at tt and 2.4 at ss_cold, which the noise row (carrier
compression) and the ripple bench (group delay) both pay for.

Smaller failures of the second revision
---------------------------------------

- The first bias_supply bench read each current through a copy at the stage's own drain
  voltage, so the stacked cross tail's and the cascoded sink's output conductance (24 and
  11 %/V at tt) hid the bias's 3.9 %/V. The copies now sit at a fixed drain voltage, and
  the stages' part is the ripple bench's. Its first form also used ``max(a, b)`` of two
  vectors, which ngspice does not take as an element-wise maximum; it compares with
  ``if`` now.
- A 6 pF filter on vbn2 (3.3 kOhm, the same 20 ns) took the ripple at ff_cold from 2.49
  to 2.23 on the schematic, but code 0 then charged it for over 300 ns at its own current,
  so the filter went back to 1 pF.
- While the bias was drawn, a vbpc taken from the core left the core at zero current at
  ss_cold, and an RC start pulse on vb and vbn2 dragged xr down and overshot vbn2. vbpc and
  the start current now come from the iref leg, and vb has no pulse.
- xschem printed a Tcl_AppInit error for some cells when the shell's PDK named another
  kit, and make carried on. The Makefile exports PDK=ihp-sg13g2.
- The redrawn stage's M2 wells are 57.6 um2 with 35.1 um of edge (13.16 x 4.38 um), but
  the junctions in the top still had the first layout's 47.8 um2 until they were measured
  again on the GDS. The top now carries the new size.
- Noise at ss_cold went from -132.3 to -130.5 dBc/Hz with the higher gain and Q. A 30 %
  larger CML tail (-130.65), a 4.2 kOhm shunt (-130.78) and a 37 fF C_G with a larger LSB
  (-130.27) did not bring it back, so it stands in signoff/pending.

The next repeater as load
-------------------------

Figures in this note come from ``signoff sim`` and ``signoff run`` with the stage
extracted, on the trees from 7b9277c to 1ab674f and on copies of them that differ only
in the CML or the rig's load.

The rig first loaded the repeater with a lone kobclk_stage whose outputs were open and
which lacked the M2 well junctions of the top. On the chip the CML drives a whole next
repeater, whose first stage carries stage 2's input, its wells and wire on X, and the
CML sees that through the pair's gate-drain capacitance. At ff, best-case passives,
1.08 V, 105 C and code 4 the gain from the source read 12.02 dB with the lone stage,
11.95 dB with its wells and 8 fF on its X, and 11.73 dB with a whole next repeater. Once
the rig's load was a whole repeater (with 100 fF on its own outputs), gain_fast_hot read
11.72 dB and the same process at -40 C, which no row held then, 11.79 dB. That point is
now the row gain_fast_cold_low_supply.

Each tuned stage gives about 0.5 dB less at 1.08 V than at 1.32 V there. M1 keeps only
45 mV above its VDS,sat (headroom bench) and the pair's VDS falls from 0.71 to 0.50 V,
which takes its gm/gds from 14.7 to 12.4 (code 4, read on the schematic stage, where
device probes work). Both come out of the M1 and M2 budget that headroom_fast_hot
already lacks, so the stage was left as drawn. The CML was the other part. Its output
sees about 170 fF a side with the next repeater, a pole near 1.9 GHz at tt with its
485 Ohm, and at
-40 C its tail follows the core down to 0.66 mA, so it gave -0.84 dB at 1.25 GHz against
-0.06 dB at 105 C (code 4).

The first attempt put a MIM capacitor across the CML's sources, to bypass the
degeneration near that pole. With its side at 10, 13 and 16 um the gain at code 4 rose by
0.17, 0.46 and 0.92 dB at -40 C and by 0.16, 0.47 and 0.96 dB at 105 C, and 14 um
(296 fF) gave 12.40 and 12.33 dB at the best code. But startup_codes at tt, code 0 went
from 197.4 to 201.4 ns, and every side from 11 to 16 um gave 200.6 to 202.2 ns, against
at most 200. At code 0 the core and vbn2 come up slowly, so the pair tails pull X down to
about 0.25 V before the I2 sinks wake. When they do, X swings up to 1.15 V, kicks vb and,
through Cc and Rb, lifts vcm2 and vcmc to the supply. The edges then carry a tail of
about 2 ps while vb slews back on its replica's code-0 current and the vcm nodes recover,
and the zero changed how the output edges follow that tail. The capacitor was taken
back. It also added a device, which moves the mismatch draws of every device after it
(headroom_mismatch_fast_hot read 26.1 mV with it, and the same with a 2 x 2 um
capacitor).

The second attempt raised the CML's load from 4.4 to 5 um (600 to 660 Ohm): 12.39 and
12.27 dB, with startup_codes at tt at 199.05 ns, one cycle from its limit. The third
lowered the degeneration from 4/2 um (147 Ohm at tt) to 4/1.7 um, which gave 12.20 and
12.19 dB, and to 4/1.4 um (108 Ohm), which gave 12.64 dB at -40 C and 12.69 dB at
105 C. Both left startup_codes at tt at 197.4 ns. At 4/1.4 um noise at ss_cold reads
-131.00 dBc/Hz against -131.16 with the new load alone, and the ripple ratio at ff_cold
4.164. That is the circuit now, with gm R of the CML pair near 0.5.

The inverter reference of the ripple bench drives a copy of the rig's load. With a whole
repeater there (and the capacitor of the first attempt in place) its worst shift at
ff_cold rose from 0.1467 to 0.1486 ps/mV against the first stage alone, and the ratio
at the four corners went from 2.073, 0.918, 1.025 and 4.229 to 2.082, 0.932, 1.105 and
4.174 (tt, ss_hot, ss_cold, ff_cold).
