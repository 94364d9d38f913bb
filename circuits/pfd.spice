.subckt pfd ref fb up upb dn dnb hold vdd vss

* The phase flops have D tied high, so each needs only an armed node. arm_up
* charges while ref and rst are low, and the ref edge then pulls qbup low. rst
* clears arm_up, which lifts qbup again in two stages, far quicker than the
* reset of a kit flop.

* UP PHASE FLOP
xpua1 ua1 ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          $ inv table 1/2, doubled for the series pair
xpua2 arm_up rst ua1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnua arm_up rst vss vss sg13_lv_nmos w=4u l=0.13u ng=1        $ inv table 2/4 doubled, for the 8 um pull-up gate
xpuq qbup arm_up vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1       $ inv table 2/4 doubled, lifts qbup with its 20 fF
xnuq1 qbup ref uq1 vss sg13_lv_nmos w=4.5u l=0.13u ng=1       $ series pair, 1.5 times inv table 2/4 times 1.5 for the output load
xnuq2 uq1 arm_up vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1
xnuo qup qbup vss vss sg13_lv_nmos w=2u l=0.13u ng=1          $ reset gate, guard and keeper, inv table 2/4
xpuo qup qbup vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* UP KEEPERS
* arm_up and qbup float for up to half a cycle, and for good with the
* reference stopped, so weak long keepers hold both states.
xnuk1 armb_up arm_up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpuk1 armb_up arm_up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnuk2 arm_up armb_up vss vss sg13_lv_nmos w=0.15u l=1u ng=1   $ a tenth of the pull that overrides it
xpuk2 arm_up armb_up vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
xnuk3 qbup qup vss vss sg13_lv_nmos w=0.15u l=1u ng=1
xpuk3 qbup qup vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1

* DN PHASE FLOP
xpda1 da1 fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          $ same as the up flop
xpda2 arm_dn rst da1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnda arm_dn rst vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xpdq qbdn arm_dn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1
xndq1 qbdn fb dq1 vss sg13_lv_nmos w=4.5u l=0.13u ng=1
xndq2 dq1 arm_dn vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1
xndo qdn qbdn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpdo qdn qbdn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* DN KEEPERS
xndk1 armb_dn arm_dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdk1 armb_dn arm_dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xndk2 arm_dn armb_dn vss vss sg13_lv_nmos w=0.15u l=1u ng=1
xpdk2 arm_dn armb_dn vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
xndk3 qbdn qdn vss vss sg13_lv_nmos w=0.15u l=1u ng=1
xpdk3 qbdn qdn vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1

* RESET
* The reset is the AND of the true outputs qup and qdn, so it starts only once
* both qb nodes are down. Its delay is an rppd into cap_cmim and the input of
* the reset driver. R times C moves by 1.5 from ss to ff, a gate chain by 2.
xna1 rstb qup na1 vss sg13_lv_nmos w=3u l=0.13u ng=1          $ series pair, 1.5 times inv table 2/4
xna2 na1 qdn vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xpa1 rstb qup vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        $ release only, half of inv table 0.5/1
xpa2 rstb qdn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrd rstb rdel vss rppd w=1u l=5u b=0                         $ 1.3 kohm
xcd rdel vss cap_cmim w=3u l=3u                               $ 13.5 fF
xnrs rst rdel vss vss sg13_lv_nmos w=3u l=0.13u ng=1          $ four flop gates, inv table 2/4 times 1.5
xprs rst rdel vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1

* UP OUTPUTS
* The complement leaves qb through two inverters and the true output through
* an always-on transmission gate and one inverter, so both see two stages and
* cross together. No device in these paths is narrower than 2 um, because each
* one's random delay goes straight into the static offset.
xnux upx qbup vss vss sg13_lv_nmos w=2u l=0.13u ng=1           $ inv table 2/4
xpux upx qbup vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xnub upb upx vss vss sg13_lv_nmos w=3u l=0.13u ng=1           $ one pump driver plus wire, inv table 2/4 times 1.5
xpub upb upx vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xnut upt vdd qbup vss sg13_lv_nmos w=2u l=0.13u ng=1          $ same widths as the inverter it replaces
xput upt vss qbup vdd sg13_lv_pmos w=4u l=0.13u ng=1
xnuc up upt vss vss sg13_lv_nmos w=3u l=0.13u ng=1            $ matches the complement output stage
xpuc up upt vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1

* DN OUTPUTS
xndx dnx qbdn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpdx dnx qbdn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xndb dnb dnx vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xpdb dnb dnx vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xndt dnt vdd qbdn vss sg13_lv_nmos w=2u l=0.13u ng=1
xpdt dnt vss qbdn vdd sg13_lv_pmos w=4u l=0.13u ng=1
xndc dn dnt vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xpdc dn dnt vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1

* CLOCK LOAD BALANCE
* The guard flops are clocked through a buffer on fb, and ref carries an
* identical dummy buffer, so both phase flops see the same clock edge.
xbuffb fbguard fb vdd vss sg13g2_buf_1                        $ kit buffer, one input load on fb
xbufref refdummy ref vdd vss sg13g2_buf_1                     $ dummy, same input load on ref

* MISSING-REFERENCE GUARD
* Both guard flops are cleared while qup is high and for a delay cell after it
* falls. The up pulse ends about 230 ps after the fb edge at tt, inside the guard
* flops' reset removal time, and the stretch keeps that fb edge from counting.
xdlyup qupd qup vdd vss sg13g2_dlygate4sd3_1
xgclr clrn_up qup qupd vdd vss sg13g2_nor2_1
xdlydn qdnd qdn vdd vss sg13g2_dlygate4sd3_1                  $ dummy, same load on qdn
xgdum clrn_dn qdn qdnd vdd vss sg13g2_nor2_1
xffarm armed armed_n fbguard vdd clrn_up vdd vss sg13g2_dfrbp_1 $ first fb edge with no ref
xffhold hold hold_n fbguard armed clrn_up vdd vss sg13g2_dfrbp_1 $ second one raises hold

* WIRE LOADS
xcw_ua1 ua1 vss cparasitic c=1f
xcw_arm_up arm_up vss cparasitic c=1f
xcw_armb_up armb_up vss cparasitic c=1f
xcw_uq1 uq1 vss cparasitic c=1f
xcw_qbup qbup vss cparasitic c=3f
xcw_qup qup vss cparasitic c=2f
xcw_da1 da1 vss cparasitic c=1f
xcw_arm_dn arm_dn vss cparasitic c=1f
xcw_armb_dn armb_dn vss cparasitic c=1f
xcw_dq1 dq1 vss cparasitic c=1f
xcw_qbdn qbdn vss cparasitic c=3f
xcw_qdn qdn vss cparasitic c=2f
xcw_na1 na1 vss cparasitic c=1f
xcw_rstb rstb vss cparasitic c=1f
xcw_rdel rdel vss cparasitic c=1f
xcw_rst rst vss cparasitic c=3f
xcw_upx upx vss cparasitic c=1f
xcw_upt upt vss cparasitic c=1f
xcw_dnx dnx vss cparasitic c=1f
xcw_dnt dnt vss cparasitic c=1f
xcw_fbguard fbguard vss cparasitic c=2f
xcw_refdummy refdummy vss cparasitic c=2f
xcw_qupd qupd vss cparasitic c=1f
xcw_qdnd qdnd vss cparasitic c=1f
xcw_clrn_up clrn_up vss cparasitic c=2f
xcw_clrn_dn clrn_dn vss cparasitic c=1f
xcw_armed armed vss cparasitic c=1f
xcw_armed_n armed_n vss cparasitic c=1f
xcw_hold_n hold_n vss cparasitic c=1f
.ends pfd
