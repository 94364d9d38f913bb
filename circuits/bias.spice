.subckt bias en ibias_cp ibias_vco ibias_buf ibias_ilfd ibias_out vmid vdd vss

* ENABLE
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u               ; static inverter, size is irrelevant
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoffcore core_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u        ; core mirror off
xoffref ref_gate en vdd vdd sg13_lv_pmos w=1u l=0.13u          ; output mirrors off
xofftail tail_bias enb vss vss sg13_lv_nmos w=1u l=0.13u       ; amplifier tails off
xoffstart start enb vss vss sg13_lv_nmos w=1u l=0.13u          ; start-up held off

* BANDGAP CORE
xpa vbe_unit core_gate vdd vdd sg13_lv_pmos w=36u l=4u ng=4    ; 12 uA, large area for matching
xpb ptat_top core_gate vdd vdd sg13_lv_pmos w=36u l=4u ng=4
xpc vbg core_gate vdd vdd sg13_lv_pmos w=36u l=4u ng=4
xq1_1 vbe_unit vbe_unit vss vss npn13G2 Nx=1                    ; four units, because each instance carries its own area mismatch
xq1_2 vbe_unit vbe_unit vss vss npn13G2 Nx=1
xq1_3 vbe_unit vbe_unit vss vss npn13G2 Nx=1
xq1_4 vbe_unit vbe_unit vss vss npn13G2 Nx=1
xq2_1 vbe_octal vbe_octal vss vss npn13G2 Nx=1                  ; 32 units for VT ln 8
xq2_2 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_3 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_4 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_5 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_6 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_7 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_8 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_9 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_10 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_11 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_12 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_13 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_14 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_15 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_16 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_17 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_18 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_19 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_20 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_21 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_22 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_23 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_24 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_25 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_26 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_27 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_28 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_29 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_30 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_31 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xq2_32 vbe_octal vbe_octal vss vss npn13G2 Nx=1
xrptat ptat_top vbe_octal vss rppd w=1u l=52u b=0           ; 13.5 kohm, 4 uA PTAT
xrctata vbe_unit vss vss rppd w=1u l=366u b=0             ; ratio to the PTAT resistor cancels the VBE slope
xrctatb ptat_top vss vss rppd w=1u l=366u b=0
xrout vbg vss vss rppd w=1u l=209u b=0                      ; 0.60 V reference
xrzero core_gate core_zero vss rppd w=1u l=30u b=0                ; 7.9 kohm, zero near the crossover
xcapcore core_zero vdd cap_cmim w=36.5u l=36.5u                  ; 2 pF, dominant pole of the core loop

* CORE AMPLIFIER
xn1a amp1_mirror ptat_top amp1_tail vss sg13_lv_nmos w=52u l=4u    ; weak inversion, area for a low offset
xn1b core_gate vbe_unit amp1_tail vss sg13_lv_nmos w=52u l=4u
xp1a amp1_mirror amp1_mirror vdd vdd sg13_lv_pmos w=7.6u l=2u ng=1        ; same current per square as the core mirror, no systematic offset
xp1b core_gate amp1_mirror vdd vdd sg13_lv_pmos w=7.6u l=2u ng=1
xn1t amp1_tail tail_bias vss vss sg13_lv_nmos w=4u l=1u              ; gm/ID 13, L 1: 2.5 uA/um

* TAIL BIAS
* The tails run from a resistor rather than from the core mirror. A tail that follows the core current
* latches both amplifiers at their rails when the core comes up in its high state.
xpt tail_top enb vdd vdd sg13_lv_pmos w=1u l=0.13u              ; switch
xrt tail_top tail_bias vss rppd w=0.5u l=160u b=0               ; 10 uA
xnt tail_bias tail_bias vss vss sg13_lv_nmos w=4u l=1u          ; gm/ID 13, L 1: 2.5 uA/um

* START-UP
xpsd start enb vdd vdd sg13_lv_pmos w=0.3u l=10u                ; weak pull-up, 1 uA
xnsd start vbe_unit vss vss sg13_lv_nmos w=1u l=0.5u           ; wins once the diode conducts
xnsu core_gate start vss vss sg13_lv_nmos w=0.5u l=1u            ; pulls the core on from the zero state

* REFERENCE AMPLIFIER
xn2a amp2_mirror ref_node amp2_tail vss sg13_lv_nmos w=13u l=2u     ; weak inversion, area for a low offset
xn2b ref_gate vbg amp2_tail vss sg13_lv_nmos w=13u l=2u
xp2a amp2_mirror amp2_mirror vdd vdd sg13_lv_pmos w=3.4u l=1u     ; density of the output mirror
xp2b ref_gate amp2_mirror vdd vdd sg13_lv_pmos w=3.4u l=1u
xn2t amp2_tail tail_bias vss vss sg13_lv_nmos w=4u l=1u
xcapref ref_gate vdd cap_cmim w=26u l=26u                        ; 1 pF, dominant pole of the reference loop

* ICP REFERENCE
xmirref ref_drain ref_gate vdd vdd sg13_lv_pmos w=16.8u l=1u ng=4 m=3       ; gm/ID 10, L 1: 1.5 uA/um, area for matching
xcasref ref_node cascode_gate ref_drain vdd sg13_lv_pmos w=8.8u l=0.26u ng=2 m=3  ; gm/ID 12, L 0.26: 3.2 uA/um
xrref ref_node vss vss rppd w=1u l=31.1u b=0                     ; 8.1 kohm, same width as the loop filter R1

* CASCODE BIAS
xncb cascode_gate tail_bias vss vss sg13_lv_nmos w=4u l=1u       ; copy of the tail, 10 uA
xpcb cascode_gate cascode_gate vdd vdd sg13_lv_pmos w=0.8u l=1u   ; gm/ID 4, L 1: leaves 0.2 to 0.4 V on the mirrors

* OUTPUTS
xmircp cp_drain ref_gate vdd vdd sg13_lv_pmos w=16.8u l=1u ng=4 m=3         ; 75 uA, as the reference
xcascp ibias_cp cascode_gate cp_drain vdd sg13_lv_pmos w=8.8u l=0.26u ng=2 m=3
xmirvco vco_drain ref_gate vdd vdd sg13_lv_pmos w=16.8u l=1u ng=4 m=2       ; 50 uA, two units of three
xcasvco ibias_vco cascode_gate vco_drain vdd sg13_lv_pmos w=8.8u l=0.26u ng=2 m=2
xmirbuf buf_drain ref_gate vdd vdd sg13_lv_pmos w=16.8u l=1u ng=4 m=2
xcasbuf ibias_buf cascode_gate buf_drain vdd sg13_lv_pmos w=8.8u l=0.26u ng=2 m=2
xmirilfd ilfd_drain ref_gate vdd vdd sg13_lv_pmos w=16.8u l=1u ng=4 m=2
xcasilfd ibias_ilfd cascode_gate ilfd_drain vdd sg13_lv_pmos w=8.8u l=0.26u ng=2 m=2
xmirout out_drain ref_gate vdd vdd sg13_lv_pmos w=16.8u l=1u ng=4 m=2
xcasout ibias_out cascode_gate out_drain vdd sg13_lv_pmos w=8.8u l=0.26u ng=2 m=2

* MIDPOINT
xpmid divider_top enb vdd vdd sg13_lv_pmos w=4u l=0.13u          ; wide, so the switch drop stays small
xrmidt divider_top vmid vss rppd w=0.5u l=190u b=0               ; 2 x 100 kohm, 6 uA
xrmidb vmid vss vss rppd w=0.5u l=190u b=0

* WIRE LOADS
xcw_enb enb vss cparasitic c=2f
xcw_core_gate core_gate vss cparasitic c=3f
xcw_core_zero core_zero vss cparasitic c=1f
xcw_vbe_unit vbe_unit vss cparasitic c=2f
xcw_vbe_octal vbe_octal vss cparasitic c=2f
xcw_ptat_top ptat_top vss cparasitic c=2f
xcw_vbg vbg vss cparasitic c=3f
xcw_amp1_mirror amp1_mirror vss cparasitic c=1f
xcw_amp1_tail amp1_tail vss cparasitic c=1f
xcw_amp2_mirror amp2_mirror vss cparasitic c=1f
xcw_amp2_tail amp2_tail vss cparasitic c=1f
xcw_tail_bias tail_bias vss cparasitic c=3f
xcw_tail_top tail_top vss cparasitic c=1f
xcw_start start vss cparasitic c=1f
xcw_ref_gate ref_gate vss cparasitic c=5f
xcw_ref_node ref_node vss cparasitic c=2f
xcw_ref_drain ref_drain vss cparasitic c=1f
xcw_cascode_gate cascode_gate vss cparasitic c=5f
xcw_cp_drain cp_drain vss cparasitic c=1f
xcw_vco_drain vco_drain vss cparasitic c=1f
xcw_buf_drain buf_drain vss cparasitic c=1f
xcw_ilfd_drain ilfd_drain vss cparasitic c=1f
xcw_out_drain out_drain vss cparasitic c=1f
xcw_divider_top divider_top vss cparasitic c=1f
.ends bias
