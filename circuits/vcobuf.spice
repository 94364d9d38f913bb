.subckt vcobuf inp inn outp outn ibias vdd vss

* BIAS
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=1       $ gm/ID 5, L 0.5: 45 uA/um, 50 uA in
xmtail tail ibias vss vss sg13_lv_nmos w=36u l=0.5u ng=36     $ 36 unit fingers, 1.8 mA

* INPUT PAIR
* The gates sit on the VCO tank at vdd, so the pair needs no coupling capacitor.
xm1 outn inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4          $ gm/ID 5, L 0.13: 108 uA/um, switched by the tank swing
xm2 outp inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4

* LOADS
xrp vdd outp vss rppd w=1u l=1.1u b=0                          $ 350 ohm, output pole near 10 GHz with the quad and outbuf
xrn vdd outn vss rppd w=1u l=1.1u b=0

* WIRE LOADS
xcw_tail tail vss cparasitic c=2f
xcw_ibias ibias vss cparasitic c=2f
.ends vcobuf
