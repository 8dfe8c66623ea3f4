* kobclk clock repeater, top level
.subckt kobclk inp inn outp outn d0 d1 d2 d3 iref vdd vss

* tuned stages
xs1 inp inn o1p o1n vcm1 vtail vbn2 vcas vb vdd vss kobclk_stage
xs2 o1p o1n o2p o2n vcm2 vtail vbn2 vcas vb vdd vss kobclk_stage

* output buffer
xc o2p o2n outp outn vcmc vtailc vdd vss kobclk_cml

* tuning DAC and bias
xd d0 d1 d2 d3 vbp vbpc vbn2 vcas vdd vss kobclk_dac
xb iref vbn2 vtail vtailc vcm1 vcm2 vcmc vb vbp vbpc vdd vss kobclk_bias

* M2 well junctions
* Each stage's M2 sits in an n-well tied to X (57.6 um2, 35.1 um of edge in the
* drawn stage). Neither the stage's schematic nor its extraction carries that
* junction, so it is placed here as the kit's n-well diode on each X.
xw1p o1p vss ddnwpsub w=13.16u l=4.38u
xw1n o1n vss ddnwpsub w=13.16u l=4.38u
xw2p o2p vss ddnwpsub w=13.16u l=4.38u
xw2n o2n vss ddnwpsub w=13.16u l=4.38u

* wire-load estimates
* Signal routes between stages are about 40 um of Metal3 on each side, bias
* routes about 150 um. Each estimate goes away once its block is drawn.
cw1p o1p vss 8f
cw1n o1n vss 8f
cw2p o2p vss 8f
cw2n o2n vss 8f
cwvt vtail vss 20f
cwvn vbn2 vss 20f
cwvb vb vss 20f
cwc1 vcm1 vss 15f
cwc2 vcm2 vss 15f
cwcc vcmc vss 15f
cwtc vtailc vss 15f
.ends
