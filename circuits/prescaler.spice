.subckt prescaler inp inn out vdd vss

* INPUT COUPLING
* The primary sits at vdd and swings above it, so only the MIM plate sees it.
xcc_p inp gp cap_cmim w=8.2u l=8.2u ; 100 fF, ten times the inverter gate
xcc_n inn gn cap_cmim w=8.2u l=8.2u ; dummy side, same load on dn

* SELF-BIASED INVERTERS
xrf_p sp gp vss rppd w=0.5u l=40u b=0 ; 20 kohm, high-pass corner near 70 MHz
xmi_pn sp gp vss vss sg13_lv_nmos w=2u l=0.13u ; gm/ID 10 at VGS 0.6, 20 uA/um
xmi_pp sp gp vdd vdd sg13_lv_pmos w=4u l=0.13u ; gm/ID 10, 10 uA/um, trip near vdd/2
xrf_n sn gn vss rppd w=0.5u l=40u b=0 ; dummy
xmi_nn sn gn vss vss sg13_lv_nmos w=2u l=0.13u ; dummy
xmi_np sn gn vdd vdd sg13_lv_pmos w=4u l=0.13u ; dummy

* CLOCK SHAPING
* Two more inverters after the biased one give full edges down to 0.1 V of input.
xmg_pn mp sp vss vss sg13_lv_nmos w=2u l=0.13u ; same as the biased inverter, same trip
xmg_pp mp sp vdd vdd sg13_lv_pmos w=4u l=0.13u
xmg_nn dd sn vss vss sg13_lv_nmos w=2u l=0.13u ; dummy, keeps the Miller load of sn equal
xmg_np dd sn vdd vdd sg13_lv_pmos w=4u l=0.13u ; dummy
xmd_pn c1 mp vss vss sg13_lv_nmos w=3u l=0.13u ; drives 12 um of clock gates, inv row 2.0
xmd_pp c1 mp vdd vdd sg13_lv_pmos w=6u l=0.13u

* STAGE 1
xm1p1 pa1 q1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; tspc row 2.0, 4.48 GHz at ss
xm1p2 a1 c1 pa1 vdd sg13_lv_pmos w=4u l=0.13u ; tspc row 2.0
xm1n3 a1 q1 vss vss sg13_lv_nmos w=2u l=0.13u ; tspc row 2.0
xm1p4 b1 c1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; tspc row 2.0
xm1n5 b1 a1 nb1 vss sg13_lv_nmos w=2u l=0.13u ; tspc row 2.0
xm1n6 nb1 c1 vss vss sg13_lv_nmos w=2u l=0.13u ; tspc row 2.0
xm1p7 q1 b1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; tspc row 2.0
xm1n8 q1 c1 nq1 vss sg13_lv_nmos w=2u l=0.13u ; tspc row 2.0
xm1n9 nq1 b1 vss vss sg13_lv_nmos w=2u l=0.13u ; tspc row 2.0

* STAGE 1 RESTORE
* q1 rises slower than it falls and sags near the toggle limit, so it is
* squared up before it clocks stage 2.
xmk1n k1 q1 vss vss sg13_lv_nmos w=1u l=0.13u ; inv row 1.0, 3 um of stage 2 clock gates
xmk1p k1 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; inv row 1.0

* STAGE 2
xm2p1 pa2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5, 4.35 GHz at ss
xm2p2 a2 k1 pa2 vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xm2n3 a2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xm2p4 b2 k1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xm2n5 b2 a2 nb2 vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xm2n6 nb2 k1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xm2p7 q2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xm2n8 q2 k1 nq2 vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xm2n9 nq2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5

* STAGE 3
xm3p1 pa3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xm3p2 a3 q2 pa3 vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xm3n3 a3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xm3p4 b3 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xm3n5 b3 a3 nb3 vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xm3n6 nb3 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xm3p7 q3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xm3n8 q3 q2 nq3 vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xm3n9 nq3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5

* STAGE 4
xm4p1 pa4 q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xm4p2 a4 q3 pa4 vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xm4n3 a4 q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xm4p4 b4 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xm4n5 b4 a4 nb4 vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xm4n6 nb4 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xm4p7 q4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xm4n8 q4 q3 nq4 vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xm4n9 nq4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5

* OUTPUT BUFFER
xmo1n ob q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ; inv row 0.5, light load on q4
xmo1p ob q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ; inv row 0.5
xmo2n out ob vss vss sg13_lv_nmos w=2u l=0.13u ; inv row 2.0, fan-out 4, about 15 fF of pfd, div2 and route
xmo2p out ob vdd vdd sg13_lv_pmos w=4u l=0.13u ; inv row 2.0

* WIRE LOADS
xcw_gp gp vss cparasitic c=1f
xcw_gn gn vss cparasitic c=1f
xcw_sp sp vss cparasitic c=1f
xcw_sn sn vss cparasitic c=1f
xcw_mp mp vss cparasitic c=1f
xcw_dd dd vss cparasitic c=1f
xcw_c1 c1 vss cparasitic c=2f
xcw_pa1 pa1 vss cparasitic c=1f
xcw_a1 a1 vss cparasitic c=1f
xcw_b1 b1 vss cparasitic c=1f
xcw_nb1 nb1 vss cparasitic c=1f
xcw_nq1 nq1 vss cparasitic c=1f
xcw_q1 q1 vss cparasitic c=1f
xcw_k1 k1 vss cparasitic c=1f
xcw_pa2 pa2 vss cparasitic c=1f
xcw_a2 a2 vss cparasitic c=1f
xcw_b2 b2 vss cparasitic c=1f
xcw_nb2 nb2 vss cparasitic c=1f
xcw_nq2 nq2 vss cparasitic c=1f
xcw_q2 q2 vss cparasitic c=1f
xcw_pa3 pa3 vss cparasitic c=1f
xcw_a3 a3 vss cparasitic c=1f
xcw_b3 b3 vss cparasitic c=1f
xcw_nb3 nb3 vss cparasitic c=1f
xcw_nq3 nq3 vss cparasitic c=1f
xcw_q3 q3 vss cparasitic c=1f
xcw_pa4 pa4 vss cparasitic c=1f
xcw_a4 a4 vss cparasitic c=1f
xcw_b4 b4 vss cparasitic c=1f
xcw_nb4 nb4 vss cparasitic c=1f
xcw_nq4 nq4 vss cparasitic c=1f
xcw_q4 q4 vss cparasitic c=1f
xcw_ob ob vss cparasitic c=1f

.ends prescaler
