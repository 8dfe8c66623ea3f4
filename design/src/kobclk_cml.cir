.subckt kobclk_cml inp inn outp outn vcm vtailc vdd vss
.pininfo inp:in inn:in outp:out outn:out vcm:in vtailc:in vdd:inout vss:inout
* input coupling
XCCP inp gp cap_cmim w=16.3u l=16.3u ; 400 fF, as in the stages
XCCN inn gn cap_cmim w=16.3u l=16.3u ; 400 fF, as in the stages
XRBP gp vcm vss rppd w=0.5u l=13.3u b=0 ; 7 kOhm
XRBN gn vcm vss rppd w=0.5u l=13.3u b=0 ; 7 kOhm
* degenerated pair
XMP outn gp sp vss sg13_lv_nmos w=24u l=0.13u ng=12 ; gm/ID 11.4, ID/W 13 A/m at 0.3 mA (sg13_lv_nmos l=0.13 table)
XMN outp gn sn vss sg13_lv_nmos w=24u l=0.13u ng=12 ; gm/ID 11.4, ID/W 13 A/m at 0.3 mA (sg13_lv_nmos l=0.13 table)
XRDP sp tail vss rppd w=4u l=0.5u b=0 ; 50 Ohm, gm R about 0.2, keeps the buffer linear at 300 mVpp
XRDN sn tail vss rppd w=4u l=0.5u b=0 ; 50 Ohm, gm R about 0.2, keeps the buffer linear at 300 mVpp
* tail
XMT tail vtailc vss vss sg13_lv_nmos w=80u l=0.26u ng=20 ; gm/ID 13, 0.61 mA, 18 times the bias diode
* loads
XRLP outp vdd vss rppd w=2u l=4.4u b=0 ; 600 Ohm, 2.8 GHz into 95 fF
XRLN outn vdd vss rppd w=2u l=4.4u b=0 ; 600 Ohm, 2.8 GHz into 95 fF
.ends
