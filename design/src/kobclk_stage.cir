.subckt kobclk_stage inp inn outp outn vcm vtail vbn2 vb vdd vss
.pininfo inp:in inn:in outp:out outn:out vcm:in vtail:in vbn2:in vb:in vdd:inout vss:inout
* input coupling
XCCP inp gp cap_cmim w=16.3u l=16.3u ; 400 fF against about 50 fF of pair gate with its Miller part
XCCN inn gn cap_cmim w=16.3u l=16.3u ; 400 fF against about 50 fF of pair gate with its Miller part
XRBP gp vcm vss rppd w=0.5u l=9.5u b=0 ; 5 kOhm, Rb Cc 2 ns, so a step's coupling tail is gone 10 ns later
XRBN gn vcm vss rppd w=0.5u l=9.5u b=0 ; 5 kOhm, Rb Cc 2 ns, so a step's coupling tail is gone 10 ns later
* pair
XMP outn gp tail vss sg13_lv_nmos w=40u l=0.13u ng=20 ; gm/ID 12.6, ID/W 10 A/m at 0.4 mA (sg13_lv_nmos l=0.13 table)
XMN outp gn tail vss sg13_lv_nmos w=40u l=0.13u ng=20 ; gm/ID 12.6, ID/W 10 A/m at 0.4 mA (sg13_lv_nmos l=0.13 table)
* tail
XMT tail vtail vss vss sg13_lv_nmos w=80u l=0.26u ng=20 ; gm/ID 12, ID/W 9.6 A/m, VDS,sat 0.17 V, 22 times the bias diode
* differential load
XRSH outp outn vss rppd w=0.5u l=4.6u b=0 ; 2.4 kOhm, with gm2 compensated it sets most of the loss at X
* inductor on outp
XM1P outp gap vdd vdd sg13_lv_pmos w=24u l=0.18u ng=12 ; gm/ID 6.4, ID/W 17 A/m at 0.42 mA (sg13_lv_pmos l=0.18 table), L 0.18 for half the gds of 0.13
XM2P gap vb outp outp sg13_lv_pmos w=48u l=0.13u ng=24 ; gm/ID 21, ID/W 0.75 A/m at mid code (sg13_lv_pmos l=0.13 table), bulk on X in its own well
XMSP gap vbn2 vss vss sg13_lv_nmos w=16u l=0.26u ng=8 ; gm/ID 19, ID/W 2.1 A/m at mid code (sg13_lv_nmos l=0.26 table), 1:1 with the DAC diode
XCGP gap vss cap_cmim w=2.6u l=2.6u ; 10 fF on top of M1's own gate capacitance
* inductor on outn
XM1N outn gan vdd vdd sg13_lv_pmos w=24u l=0.18u ng=12 ; gm/ID 6.4, ID/W 17 A/m at 0.42 mA (sg13_lv_pmos l=0.18 table), L 0.18 for half the gds of 0.13
XM2N gan vb outn outn sg13_lv_pmos w=48u l=0.13u ng=24 ; gm/ID 21, ID/W 0.75 A/m at mid code (sg13_lv_pmos l=0.13 table), bulk on X in its own well
XMSN gan vbn2 vss vss sg13_lv_nmos w=16u l=0.26u ng=8 ; gm/ID 19, ID/W 2.1 A/m at mid code (sg13_lv_nmos l=0.26 table), 1:1 with the DAC diode
XCGN gan vss cap_cmim w=2.6u l=2.6u ; 10 fF on top of M1's own gate capacitance
* loss compensation, current set with I2
XMXP outp outn xs vss sg13_lv_nmos w=10u l=0.13u ng=2 ; gm/ID 17 at mid code (sg13_lv_nmos l=0.13 table), weak inversion so gm follows I2 as gm2 does
XMXN outn outp xs vss sg13_lv_nmos w=10u l=0.13u ng=2 ; gm/ID 17 at mid code (sg13_lv_nmos l=0.13 table), weak inversion so gm follows I2 as gm2 does
XMXT xs vbn2 vss vss sg13_lv_nmos w=40u l=0.26u ng=20 ; 2.5 I2, same density as the I2 sinks
.ends
