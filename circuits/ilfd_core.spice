.subckt ilfd_core inp inn dp dn sp sn tail array2 array1 array0 ibias vdd vss

* INJECTION COUPLING
* The top plates face the gates, so that the bottom plates' load falls on the driven inputs.
* At 150 fF the drawn gate wiring (9 to 11 fF, 3 fF of it to the drains) narrowed each
* code's lock range by 9 %, and 216 fF gives it back.
xcip gp inp cap_cmim w=12u l=12u                              $ 216 fF, about five times the quad gate load
xcin gn inn cap_cmim w=12u l=12u
xrgp vdd gp vss rppd w=0.5u l=20u b=0                          $ 10 kohm, gates held at vdd
xrgn vdd gn vss rppd w=0.5u l=20u b=0

* SWITCHING QUAD
* Drains on the primary and sources on the secondary, so each device mixes the
* 6.4 GHz gate drive with the 3.2 GHz secondary voltage. Every finger is a device of its
* own in the extracted netlist, so the fingers here and in the tail and switches are
* drawn wide: with 2 um fingers the benches ran four times as long as on the schematic.
xm1 dp gp sp vss sg13_lv_nmos w=12u l=0.13u ng=3               $ gm/ID 11, L 0.13: 15 uA/um, sized for lock range at ss
xm2 dn gn sp vss sg13_lv_nmos w=12u l=0.13u ng=3
xm3 dp gn sn vss sg13_lv_nmos w=12u l=0.13u ng=3
xm4 dn gp sn vss sg13_lv_nmos w=12u l=0.13u ng=3

* CROSS-COUPLED PAIR
* The source of each device sits on the secondary end that swings with its drain,
* which raises its gate drive to (1 + 1/N) times the primary swing.
xm5 dp dn sp vss sg13_lv_nmos w=32u l=0.13u ng=8               $ gm/ID 11, L 0.13: 15 uA/um, still starts at code 7 at ss
xm6 dn dp sn vss sg13_lv_nmos w=32u l=0.13u ng=8

* TAIL
xmref ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=1        $ gm/ID 5, L 0.5: 45 uA/um, 50 uA in
* The 4.25 um tail fingers carry more current per um than the 1 um reference, so 34 um
* gives the 1.8 mA that 38 fingers of 1 um gave (within 1.2% at tt, ss and ff).
xmtail tail ibias vss vss sg13_lv_nmos w=34u l=0.5u ng=8       $ 1.8 mA into the secondary tap

* FIXED TANK CAPACITANCE
* Two halves with opposite plates, so that dp and dn each carry one bottom plate. The
* halves and the array capacitors are sized on the extracted layout, whose wiring adds
* about 32 fF across the primary. At 9.55 um every code ran free within 4 MHz of the
* schematic with estimated wire loads, at tt. The drawn wiring does not follow the
* capacitor corner, so against the VCO bands the codes moved up at ss and down at ff.
* 9.6 um moves every code 20 MHz lower, which balances the band lock margins.
xcfixp dp dn cap_cmim w=9.6u l=9.6u                            $ 138 fF, half of 276 fF across the primary
xcfixn dn dp cap_cmim w=9.6u l=9.6u

* ARRAY
* Code 0 leaves every branch off and gives the highest frequency. The bottom
* plates are held at vss through large resistors so that the off branches barely
* load the tank.
xca0p dp xa0 cap_cmim w=6.1u l=6.1u                            $ 56 fF
xca0n dn ya0 cap_cmim w=6.1u l=6.1u
xsa0 xa0 array0 ya0 vss sg13_lv_nmos w=15u l=0.13u ng=4
xra0p xa0 vss vss rppd w=0.5u l=190u b=0                       $ 98 kohm
xra0n ya0 vss vss rppd w=0.5u l=190u b=0
xca1p dp xa1 cap_cmim w=8.7u l=8.7u                            $ 114 fF
xca1n dn ya1 cap_cmim w=8.7u l=8.7u
xsa1 xa1 array1 ya1 vss sg13_lv_nmos w=30u l=0.13u ng=6
xra1p xa1 vss vss rppd w=0.5u l=190u b=0
xra1n ya1 vss vss rppd w=0.5u l=190u b=0
xca2p dp xa2 cap_cmim w=12.42u l=12.42u                        $ 231 fF
xca2n dn ya2 cap_cmim w=12.42u l=12.42u
xsa2 xa2 array2 ya2 vss sg13_lv_nmos w=60u l=0.13u ng=8
xra2p xa2 vss vss rppd w=0.5u l=190u b=0
xra2n ya2 vss vss rppd w=0.5u l=190u b=0

.ends ilfd_core
