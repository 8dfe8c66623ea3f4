.subckt kobclk_bias iref vbn2 vtail vtailc vcm1 vcm2 vcmc vb vbp vbpc vdd vss
.pininfo iref:in vbn2:in vtail:out vtailc:out vcm1:out vcm2:out vcmc:out vb:out vbp:out vbpc:out vdd:inout vss:inout
* reference input
XMR iref iref vss vss sg13_lv_nmos w=4u l=2u ng=1 ; 10 uA diode, long for matching
* start-up from iref
XMST vbp iref vss vss sg13_lv_nmos w=2u l=2u ng=1 ; 5 uA always pulled from the core's PMOS diode
* constant-gm core
XMPC vbp vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; gm/ID 11.5 at 1 A/m (sg13_lv_pmos l=1.0 table), sets the DAC unit
XMPD ncore vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; 1:1 into the core diode
XMA ncore ncore vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ; gm/ID 14, ID/W 3.8 A/m (sg13_lv_nmos l=0.5 table)
XMB vbp ncore sres vss sg13_lv_nmos w=40u l=0.5u ng=8 ; K = 4, gm/ID 22
XRS sres vss vss rppd w=1u l=10u b=0 ; 2.65 kOhm for 39 uA, so the core's gm goes as 1/R
* tail bias
XMPT vtail vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; 1:1 leg, 39 uA
XMTD vtail vtail vss vss sg13_lv_nmos w=3.6u l=0.26u ng=1 ; 1:22 of the stage tail, 0.77 mA there
XMPTC vtailc vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; 1:1 leg, 39 uA
XMTDC vtailc vtailc vss vss sg13_lv_nmos w=4.4u l=0.26u ng=1 ; 1:18 of the CML tail, 0.61 mA there
* DAC cascode bias
XMCB vbpc ncore vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; half of the core diode, 20 uA
XMCD vbpc vbpc vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; 5 A/m, vbpc about 0.22 V below vbp
* common-mode replicas of the stage pairs
XMP1 vcm1 vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; half leg, 19 uA
XMR1 vcm1 vcm1 s1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; the pair's 10 A/m
XRR1 s1 vss vss rppd w=0.5u l=28.9u b=0 ; 15 kOhm, 0.3 V for the tail
XMP2 vcm2 vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; half leg, 19 uA
XMR2 vcm2 vcm2 s2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ; the pair's 10 A/m
XRR2 s2 vss vss rppd w=0.5u l=28.9u b=0 ; 15 kOhm, 0.3 V for the tail
* common-mode replica of the CML pair
XMPC3 vcmc vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; half leg, 19 uA
XMR3 vcmc vcmc s3 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ; the CML pair's 13 A/m
XRR3 s3 vss vss rppd w=0.5u l=30.6u b=0 ; 17.5 x 50 Ohm degeneration plus 15 kOhm
* vb replica
XRX vdd xr vss rppd w=1u l=10.6u b=0 ; 2.8 kOhm, X sits 0.39 V below vdd at tt
XMX xr ncore vss vss sg13_lv_nmos w=36u l=1u ng=6 ; 0.14 mA from the core, so the drop grows with M1's VDS,sat when hot; L 1 keeps it off the supply
XM2R vb vb xr xr sg13_lv_pmos w=6u l=0.13u ng=3 ; M2 at one eighth, same density, so X stays at xr at every code
XMSR vb vbn2 vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; I2 over 8, same density as the stage sinks
* decoupling, MOS gates of about 0.2 pF each
XDT vss vtail vss vss sg13_lv_nmos w=10u l=2u ng=2
XDTC vss vtailc vss vss sg13_lv_nmos w=10u l=2u ng=2
XD1 vss vcm1 vss vss sg13_lv_nmos w=10u l=2u ng=2
XD2 vss vcm2 vss vss sg13_lv_nmos w=10u l=2u ng=2
XD3 vss vcmc vss vss sg13_lv_nmos w=10u l=2u ng=2
XDB vss vb vss vss sg13_lv_nmos w=10u l=2u ng=2
XDN vss vbn2 vss vss sg13_lv_nmos w=10u l=2u ng=2
XDP vdd vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XDPC vdd vbpc vdd vdd sg13_lv_pmos w=10u l=2u ng=2
.ends
