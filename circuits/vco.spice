.subckt vco outp outn vctrl band4 band3 band2 band1 band0 ibias en lp ln vdd vss

* FEED LINES
* The coil ends and the tank nodes are separate ports, so they are joined by the
* route resistance rather than a short. A wide silicided strap stands for it,
* because signoff does not take the kit's Rparasitic.
xfeed_p lp outp vss rsil w=40u l=0.5u                          ; 0.31 ohm: 0.09 body, 2 x 0.11 contacts
xfeed_n ln outn vss rsil w=40u l=0.5u

* CROSS-COUPLED PAIR
xcore_p outp outn tail vss sg13_lv_nmos w=40u l=0.13u ng=20 ; gm/ID 8, L 0.13: 38 uA/um, 1.4 mA a side
xcore_n outn outp tail vss sg13_lv_nmos w=40u l=0.13u ng=20

* TAIL MIRROR
xref ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1         ; gm/ID 7, L 0.5: 25 uA/um, 50 uA in
xtail tail ibias vss vss sg13_lv_nmos w=112u l=0.5u ng=56      ; ratio 56, 2.8 mA within the 3.6 mW budget
xctail tail vss cap_cmim w=25u l=25u                           ; 0.94 pF, shorts the tail at 2f

* ENABLE
* With en low the switch pulls the mirror's gate line to vss, so the reference
* diode and the tail are both off and the bias cell's 50 uA flows into the switch.
* Nothing is placed in series with the tail's gate, because a series switch would
* add its thermal noise to the gate line and a drop to the mirror. Off, the switch
* adds only its junction and leakage (under 0.1 % of the 50 uA at ff and 125 C).
xinv_en enb en vdd vss sg13g2_inv_1
xoff ibias enb vss vss sg13_lv_nmos w=4u l=0.13u ng=2          ; L 0.13, vgs 1.2: 208 uA/um at 0.3 V (ss), under 20 mV at 50 uA

* FIXED TANK CAPACITANCE
xcfix outp outn cap_cmim w=14.45u l=14.45u                     ; places band 0 near 6.94 GHz at tt

* VARACTOR
* Each part couples to the tank through a cap_cmim bridged by an rppd, so its gate
* keeps the tank's dc level but sees about 0.7 of the swing. A gate tied straight
* to the tank saw 1.77 V at ff with vctrl at 0 V. The hv part turns over near
* 0.45 V of vctrl and the L 0.5 lv part near 0.8 V, and their sum is flatter than
* either. The rppd settles the gate within 0.15 ns of a vctrl step.
xcc_hp outp var_hp cap_cmim w=13.8u l=13.8u                    ; 286 fF, three times the hv part
xcc_hn outn var_hn cap_cmim w=13.8u l=13.8u
xra_hp outp var_hp vss rppd w=2u l=3.1u b=0                    ; 0.4 kohm
xra_hn outn var_hn vss rppd w=2u l=3.1u b=0
xvar_hp vctrl var_hp vctrl vss sg13_hv_nmos w=1u l=0.45u ng=1 m=38 rfmode=1
xvar_hn vctrl var_hn vctrl vss sg13_hv_nmos w=1u l=0.45u ng=1 m=38 rfmode=1
xcc_lp outp var_lp cap_cmim w=8.7u l=8.7u                      ; 114 fF
xcc_ln outn var_ln cap_cmim w=8.7u l=8.7u
xra_lp outp var_lp vss rppd w=2u l=7.5u b=0                    ; 1.0 kohm
xra_ln outn var_ln vss rppd w=2u l=7.5u b=0
xvar_lp vctrl var_lp vctrl vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 rfmode=1
xvar_ln vctrl var_ln vctrl vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 rfmode=1

* LOW-BAND VARACTOR
* Bands 24 to 31 run up to 12 % below 6.4 GHz, where the gain falls as f cubed.
* A further varactor tunes there, and in the other bands its channel is parked at
* vss. It is then fully inverted, near the capacitance it has at vmid once switched
* in, so the step from band 23 to band 24 stays close to one bank step. Parked at
* vdd, where it is depleted, it added about 30 MHz to that step.
xcc_cp outp var_cp cap_cmim w=5.4u l=5.4u                      ; 44 fF
xcc_cn outn var_cn cap_cmim w=5.4u l=5.4u
xra_cp outp var_cp vss rppd w=1u l=8u b=0                      ; 2.1 kohm
xra_cn outn var_cn vss rppd w=1u l=8u b=0
xvar_cp tune_low var_cp tune_low vss sg13_lv_nmos w=1u l=0.5u ng=1 m=3 rfmode=1
xvar_cn tune_low var_cn tune_low vss sg13_lv_nmos w=1u l=0.5u ng=1 m=3 rfmode=1

* LOW-BAND TUNING SWITCH
* Both halves pass vctrl only when band4 and band3 are set, and either park
* device pulls the channel to vss otherwise.
xpass_n1 vctrl band4 pass_n vss sg13_lv_nmos w=2u l=0.13u ng=1      ; L 0.13, vgs 1.2: 277 uA/um at 0.3 V
xpass_n2 pass_n band3 tune_low vss sg13_lv_nmos w=2u l=0.13u ng=1
xpass_p1 vctrl bandb4 pass_p vdd sg13_lv_pmos w=4u l=0.13u ng=2     ; L 0.13, vgs 1.2: 120 uA/um at 0.3 V
xpass_p2 pass_p bandb3 tune_low vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpark4 tune_low bandb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; L 0.13, vgs 1.2: 277 uA/um, holds only leakage
xpark3 tune_low bandb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xctune_low tune_low vss cap_cmim w=5.8u l=5.8u                 ; 50 fF, a transient at ff stalled at 30 fs without it

* BAND DRIVERS
* bandb pulls the switch drain and source to vss when the bit is set and to vdd
* when it is clear, which turns the switch off hard and reverse-biases its junctions.
xinv_b0 bandb0 band0 vdd vss sg13g2_inv_1
xinv_b1 bandb1 band1 vdd vss sg13g2_inv_1
xinv_b2 bandb2 band2 vdd vss sg13g2_inv_1
xinv_b3 bandb3 band3 vdd vss sg13g2_inv_1
xinv_b4 bandb4 band4 vdd vss sg13g2_inv_1

* BANK BIT 0
xcb0_p outp bp0 cap_cmim w=3.35u l=3.35u                       ; 17 fF, one step of about 33 MHz
xcb0_n outn bn0 cap_cmim w=3.35u l=3.35u
xsw0 bp0 band0 bn0 vss sg13_lv_nmos w=15u l=0.13u ng=8          ; 0.9 um per fF of bank, see bit 4
xrb0_p bp0 bandb0 vss rppd w=0.5u l=20u                         ; 10 kohm
xrb0_n bn0 bandb0 vss rppd w=0.5u l=20u

* BANK BIT 1
xcb1_p outp bp1 cap_cmim w=3.35u l=6.7u
xcb1_n outn bn1 cap_cmim w=3.35u l=6.7u
xsw1 bp1 band1 bn1 vss sg13_lv_nmos w=30u l=0.13u ng=15
xrb1_p bp1 bandb1 vss rppd w=0.5u l=20u
xrb1_n bn1 bandb1 vss rppd w=0.5u l=20u

* BANK BIT 2
xcb2_p outp bp2 cap_cmim w=6.7u l=6.7u
xcb2_n outn bn2 cap_cmim w=6.7u l=6.7u
xsw2 bp2 band2 bn2 vss sg13_lv_nmos w=60u l=0.13u ng=30
xrb2_p bp2 bandb2 vss rppd w=0.5u l=20u
xrb2_n bn2 bandb2 vss rppd w=0.5u l=20u

* BANK BIT 3
xcb3_p outp bp3 cap_cmim w=6.7u l=13.4u
xcb3_n outn bn3 cap_cmim w=6.7u l=13.4u
xsw3 bp3 band3 bn3 vss sg13_lv_nmos w=120u l=0.13u ng=60
xrb3_p bp3 bandb3 vss rppd w=0.5u l=20u
xrb3_n bn3 bandb3 vss rppd w=0.5u l=20u

* BANK BIT 4
* The switches set the swing at ss in the high bands. Widening them past this size
* (3.75 times the first cut) gave little more amplitude for the extra off capacitance.
xcb4_p outp bp4 cap_cmim w=13.4u l=13.4u
xcb4_n outn bn4 cap_cmim w=13.4u l=13.4u
xsw4 bp4 band4 bn4 vss sg13_lv_nmos w=240u l=0.13u ng=120
xrb4_p bp4 bandb4 vss rppd w=0.5u l=20u
xrb4_n bn4 bandb4 vss rppd w=0.5u l=20u

* WIRE LOADS
xcw_tail tail vss cparasitic c=5f
xcw_enb enb vss cparasitic c=2f
xcw_var_hp var_hp vss cparasitic c=3f
xcw_var_hn var_hn vss cparasitic c=3f
xcw_var_lp var_lp vss cparasitic c=2f
xcw_var_ln var_ln vss cparasitic c=2f
xcw_var_cp var_cp vss cparasitic c=1f
xcw_var_cn var_cn vss cparasitic c=1f
xcw_tune_low tune_low vss cparasitic c=3f
xcw_pass_n pass_n vss cparasitic c=1f
xcw_pass_p pass_p vss cparasitic c=1f
xcw_bandb0 bandb0 vss cparasitic c=2f
xcw_bandb1 bandb1 vss cparasitic c=2f
xcw_bandb2 bandb2 vss cparasitic c=2f
xcw_bandb3 bandb3 vss cparasitic c=2f
xcw_bandb4 bandb4 vss cparasitic c=2f
xcw_bp0 bp0 vss cparasitic c=1f
xcw_bn0 bn0 vss cparasitic c=1f
xcw_bp1 bp1 vss cparasitic c=1f
xcw_bn1 bn1 vss cparasitic c=1f
xcw_bp2 bp2 vss cparasitic c=1f
xcw_bn2 bn2 vss cparasitic c=1f
xcw_bp3 bp3 vss cparasitic c=1.5f
xcw_bn3 bn3 vss cparasitic c=1.5f
xcw_bp4 bp4 vss cparasitic c=2f
xcw_bn4 bn4 vss cparasitic c=2f

.ends vco
