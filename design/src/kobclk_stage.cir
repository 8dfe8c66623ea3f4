.subckt kobclk_stage inp inn outp outn vcm vtail vbn2 vb vdd vss
.pininfo inp:in inn:in outp:out outn:out vcm:in vtail:in vbn2:in vb:in vdd:inout vss:inout
* input coupling
XCCP inp gp cap_cmim w=16.3u l=16.3u ; 400 fF, about 1 dB of loss into the pair gate
XCCN inn gn cap_cmim w=16.3u l=16.3u ; 400 fF, about 1 dB of loss into the pair gate
XRBP gp vcm vss rppd w=0.5u l=13.3u b=0 ; 7 kOhm, Rb Cc 2.8 ns so 20 lead-in cycles settle
XRBN gn vcm vss rppd w=0.5u l=13.3u b=0 ; 7 kOhm, Rb Cc 2.8 ns so 20 lead-in cycles settle
* pair
XMP outn gp tail vss sg13_lv_nmos w=40u l=0.13u ng=20 ; gm/ID 12 at 0.4 mA, 4.8 mS
XMN outp gn tail vss sg13_lv_nmos w=40u l=0.13u ng=20 ; gm/ID 12 at 0.4 mA, 4.8 mS
* tail
XMT tail vtail vss vss sg13_lv_nmos w=80u l=0.26u ng=20 ; 0.8 mA at gm/ID 11, VDS,sat 0.16 V, 22 times the bias diode
* differential load
XRSH outp outn vss rppd w=0.5u l=15.3u b=0 ; 8 kOhm, sets the loss with the devices gds
XCX outp outn cap_cmim w=5.2u l=5.2u ; 40 fF differential, Q near 0.8 with the device capacitance
* inductor on outp
XM1P outp gap vdd vdd sg13_lv_pmos w=20u l=0.18u ng=10 ; gm/ID 9 at 0.33 mA, L 0.18 halves gds against 0.13
XM2P gap vb outp outp sg13_lv_pmos w=12u l=0.13u ng=6 ; weak inversion, gm2 tunes, bulk on X in its own well
XMSP gap vbn2 vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ; I2 copy of the DAC diode, 1:1
XCGP gap vss cap_cmim w=2.6u l=2.6u ; 10 fF added to M1's gate capacitance
* inductor on outn
XM1N outn gan vdd vdd sg13_lv_pmos w=20u l=0.18u ng=10 ; gm/ID 9 at 0.33 mA, L 0.18 halves gds against 0.13
XM2N gan vb outn outn sg13_lv_pmos w=12u l=0.13u ng=6 ; weak inversion, gm2 tunes, bulk on X in its own well
XMSN gan vbn2 vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ; I2 copy of the DAC diode, 1:1
XCGN gan vss cap_cmim w=2.6u l=2.6u ; 10 fF added to M1's gate capacitance
.ends
