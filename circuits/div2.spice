.subckt div2 in out vdd vss

* TSPC STAGE
xmp1 pa q vdd vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5, 4.35 GHz at ss against 200 MHz
xmp2 a in pa vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xmn3 a q vss vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xmp4 b in vdd vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xmn5 b a nb vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xmn6 nb in vss vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xmp7 q b vdd vdd sg13_lv_pmos w=1u l=0.13u ; tspc row 0.5
xmn8 q in nq vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5
xmn9 nq b vss vss sg13_lv_nmos w=0.5u l=0.13u ; tspc row 0.5

* OUTPUT BUFFER
* q floats while in is low, so it sees only the small input of a kit buffer.
xbuf out q vdd vss sg13g2_buf_2 ; logic clock pin and route, about 10 fF

* WIRE LOADS
xcw_pa pa vss cparasitic c=1f
xcw_a a vss cparasitic c=1f
xcw_b b vss cparasitic c=1f
xcw_nb nb vss cparasitic c=1f
xcw_nq nq vss cparasitic c=1f
xcw_q q vss cparasitic c=1f

.ends div2
