.subckt ilfd_core inp inn dp dn sp sn tail array2 array1 array0 ibias vdd vss

* INJECTION COUPLING
xcip inp gp cap_cmim w=10u l=10u                              $ 150 fF, about four times the quad gate load
xcin inn gn cap_cmim w=10u l=10u
xrgp vdd gp vss rppd w=0.5u l=20u b=0                          $ 10 kohm, gates held at vdd
xrgn vdd gn vss rppd w=0.5u l=20u b=0

* SWITCHING QUAD
* Drains on the primary and sources on the secondary, so each device mixes the
* 6.4 GHz gate drive with the 3.2 GHz secondary voltage.
xm1 dp gp sp vss sg13_lv_nmos w=12u l=0.13u ng=6               $ gm/ID 11, L 0.13: 15 uA/um, sized for lock range at ss
xm2 dn gn sp vss sg13_lv_nmos w=12u l=0.13u ng=6
xm3 dp gn sn vss sg13_lv_nmos w=12u l=0.13u ng=6
xm4 dn gp sn vss sg13_lv_nmos w=12u l=0.13u ng=6

* CROSS-COUPLED PAIR
* The source of each device sits on the secondary end that swings with its drain,
* which raises its gate drive to (1 + 1/N) times the primary swing.
xm5 dp dn sp vss sg13_lv_nmos w=32u l=0.13u ng=16              $ gm/ID 11, L 0.13: 15 uA/um, still starts at code 7 at ss
xm6 dn dp sn vss sg13_lv_nmos w=32u l=0.13u ng=16

* TAIL
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=1        $ gm/ID 5, L 0.5: 45 uA/um, 50 uA in
xmtail tail ibias vss vss sg13_lv_nmos w=38u l=0.5u ng=38      $ 1.9 mA into the secondary tap

* FIXED TANK CAPACITANCE
xcfix dp dn cap_cmim w=14.25u l=14.25u                         $ 305 fF across the primary

* ARRAY
* Code 0 leaves every branch off and gives the highest frequency. The bottom
* plates are held at vss through large resistors so that the off branches barely
* load the tank.
xca0p dp xa0 cap_cmim w=6.14u l=6.14u                          $ 57 fF
xca0n dn ya0 cap_cmim w=6.14u l=6.14u
xsa0 xa0 array0 ya0 vss sg13_lv_nmos w=15u l=0.13u ng=8
xra0p xa0 vss vss rppd w=0.5u l=190u b=0                       $ 98 kohm
xra0n ya0 vss vss rppd w=0.5u l=190u b=0
xca1p dp xa1 cap_cmim w=8.68u l=8.68u                          $ 113 fF
xca1n dn ya1 cap_cmim w=8.68u l=8.68u
xsa1 xa1 array1 ya1 vss sg13_lv_nmos w=30u l=0.13u ng=15
xra1p xa1 vss vss rppd w=0.5u l=190u b=0
xra1n ya1 vss vss rppd w=0.5u l=190u b=0
xca2p dp xa2 cap_cmim w=12.27u l=12.27u                        $ 226 fF
xca2n dn ya2 cap_cmim w=12.27u l=12.27u
xsa2 xa2 array2 ya2 vss sg13_lv_nmos w=60u l=0.13u ng=30
xra2p xa2 vss vss rppd w=0.5u l=190u b=0
xra2n ya2 vss vss rppd w=0.5u l=190u b=0

* WIRE LOADS
xcw_dp dp vss cparasitic c=5f
xcw_dn dn vss cparasitic c=5f
xcw_sp sp vss cparasitic c=3f
xcw_sn sn vss cparasitic c=3f
xcw_gp gp vss cparasitic c=3f
xcw_gn gn vss cparasitic c=3f

* ARRAY BOTTOM PLATES
* Each bottom plate carries about 5 percent of its MIM capacitor, because the
* cap_cmim model leaves the plate parasitic to extraction.
xcw_xa0 xa0 vss cparasitic c=3f
xcw_ya0 ya0 vss cparasitic c=3f
xcw_xa1 xa1 vss cparasitic c=6f
xcw_ya1 ya1 vss cparasitic c=6f
xcw_xa2 xa2 vss cparasitic c=11f
xcw_ya2 ya2 vss cparasitic c=11f
.ends ilfd_core
