.subckt cp up upb dn dnb hold ibias icp2 icp1 icp0 cp_hold pre vmid vctrl vdd vss

* NMOS REFERENCE
* The cascode gates sit one I x R above the cascode VGS, so every source runs at
* about 0.16 V of VDS and the stacks fit in 0.35 V. The rppd
* is the same kind as the bias resistor that sets ibias, so I x R holds over
* corners and temperature. Every cascode runs at the same current density as the
* diode that biases it.
xnr nr ibias vss vss sg13_lv_nmos w=48u l=2u ng=8         $ unit source, W/L of gm/ID 12 at L 1 (3.3 uA/um), at twice W and L for matching
xnrc ibias ncas nr vss sg13_lv_nmos w=12u l=0.13u ng=3    $ unit cascode at the pump's density

* CASCODE BIAS
* The pcas branch hangs on ibias alone and the ncas branch copies it, so the
* bias starts up with no other help.
xnq pcas ibias vss vss sg13_lv_nmos w=12u l=2u ng=2       $ quarter unit
xrpq vdd prb vss rppd w=1u l=30.8u b=0                    $ 8 kohm, 0.16 V at a quarter unit
xpcd pcas pcas prb vdd sg13_lv_pmos w=6u l=0.13u ng=2     $ quarter PMOS cascode as a diode
xrpn vdd prn vss rppd w=1u l=30.8u b=0
xpq ncas pcas prn vdd sg13_lv_pmos w=6u l=0.13u ng=2
xncd ncas ncas nrb vss sg13_lv_nmos w=3u l=0.13u ng=1     $ quarter NMOS cascode as a diode
xrnq nrb vss vss rppd w=1u l=30.8u b=0

* PMOS REFERENCE
xns ns ibias vss vss sg13_lv_nmos w=48u l=2u ng=8
xnsc pbias ncas ns vss sg13_lv_nmos w=12u l=0.13u ng=3
xpr pr pbias vdd vdd sg13_lv_pmos w=96u l=1u ng=16        $ unit source, W/L of gm/ID 13 at L 0.5 (1.5 uA/um), at twice W and L
xprc pbias pcas pr vdd sg13_lv_pmos w=24u l=0.13u ng=6    $ unit cascode at the pump's density

* CURRENT MATCHING
* A replica of four units, sliced and cascoded like the pump at code 3, meets at
* rep. The amplifier pushes a few uA into pbias until rep sits at vctrl, so the
* up sources match the down sources at the present vctrl, also where their
* output resistance falls near the rails. The rep capacitor sets the dominant
* pole well below the pole of pbias, which carries the gates of every source.
xmn rmn ibias vss vss sg13_lv_nmos w=48u l=2u ng=8
xmn0 rmn ibias vss vss sg13_lv_nmos w=48u l=2u ng=8
xmn1 rmn ibias vss vss sg13_lv_nmos w=96u l=2u ng=16
xmnc rnc ncas rmn vss sg13_lv_nmos w=8u l=0.13u ng=2
xmnc0 rnc ncas rmn vss sg13_lv_nmos w=8u l=0.13u ng=2
xmnc1 rnc ncas rmn vss sg13_lv_nmos w=16u l=0.13u ng=4
xmnc2 rnc ncas rmn vss sg13_lv_nmos w=16u l=0.13u ng=4
xmsn rep vdd rnc vss sg13_lv_nmos w=12u l=0.13u ng=3      $ the pump's switch
xmp rmp pbias vdd vdd sg13_lv_pmos w=96u l=1u ng=16
xmp0 rmp pbias vdd vdd sg13_lv_pmos w=96u l=1u ng=16
xmp1 rmp pbias vdd vdd sg13_lv_pmos w=192u l=1u ng=32
xmpc rpc pcas rmp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmpc0 rpc pcas rmp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmpc1 rpc pcas rmp vdd sg13_lv_pmos w=32u l=0.13u ng=8
xmpc2 rpc pcas rmp vdd sg13_lv_pmos w=32u l=0.13u ng=8
xmsp rep vss rpc rpc sg13_lv_pmos w=24u l=0.13u ng=6      $ the pump's switch
xcrep rep vss cap_cmim w=33u l=33u                        $ 1.6 pF
xant ant ibias vss vss sg13_lv_nmos w=3u l=2u ng=1        $ 4.7 uA tail
xan1 anm rep ant vss sg13_lv_nmos w=2u l=0.3u ng=1        $ gm/ID above 20, L 0.3
xan2 pbias vctrl ant vss sg13_lv_nmos w=2u l=0.3u ng=1
xapm1 anm anm vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xapm2 pbias anm vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xapt apt pbias vdd vdd sg13_lv_pmos w=6u l=1u ng=1        $ 4.7 uA tail
xap1 apm rep apt apt sg13_lv_pmos w=4u l=0.3u ng=1        $ gm/ID 20, L 0.3: 0.63 uA/um
xap2 pbias vctrl apt apt sg13_lv_pmos w=4u l=0.3u ng=1
xanm1 apm apm vss vss sg13_lv_nmos w=1u l=1u ng=1
xanm2 pbias apm vss vss sg13_lv_nmos w=1u l=1u ng=1

* CODE SELECT
* The code only switches source gates, so it costs no headroom in the stacks.
xinv0 icp0b icp0 vdd vss sg13g2_inv_1
xinv1 icp1b icp1 vdd vss sg13g2_inv_1
xinv2 icp2b icp2 vdd vss sg13g2_inv_1
xtn0a ibias icp0 ng0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtn0b ibias icp0b ng0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xon0 ng0 icp0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp0a pbias icp0 pg0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp0b pbias icp0b pg0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xop0 pg0 icp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xtn1a ibias icp1 ng1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtn1b ibias icp1b ng1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xon1 ng1 icp1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp1a pbias icp1 pg1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp1b pbias icp1b pg1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xop1 pg1 icp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xtn2a ibias icp2 ng2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtn2b ibias icp2b ng2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xon2 ng2 icp2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp2a pbias icp2 pg2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp2b pbias icp2b pg2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xop2 pg2 icp2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* UP SOURCES
* The sources join at pus behind one cascode, drawn in slices of one, one, two
* and two units, so the spur bench reads the up current as the sum of their drain
* currents. The cascode is short and sized for six units, so swp carries little
* capacitance and code 7 still leaves the sources in saturation.
xpu pus pbias vdd vdd sg13_lv_pmos w=96u l=1u ng=16      $ always-on unit
xpu0 pus pg0 vdd vdd sg13_lv_pmos w=96u l=1u ng=16       $ bit 0, one unit
xpu1 pus pg1 vdd vdd sg13_lv_pmos w=192u l=1u ng=32      $ bit 1, two units
xpu2 pus pg2 vdd vdd sg13_lv_pmos w=384u l=1u ng=64     $ bit 2, four units
xpuc swp pcas pus vdd sg13_lv_pmos w=16u l=0.13u ng=4     $ gm/ID 12 at six units, L 0.13: 5.5 uA/um
xpuc0 swp pcas pus vdd sg13_lv_pmos w=16u l=0.13u ng=4
xpuc1 swp pcas pus vdd sg13_lv_pmos w=32u l=0.13u ng=8
xpuc2 swp pcas pus vdd sg13_lv_pmos w=32u l=0.13u ng=8

* DOWN SOURCES
xnd dns ibias vss vss sg13_lv_nmos w=48u l=2u ng=8        $ always-on unit
xnd0 dns ng0 vss vss sg13_lv_nmos w=48u l=2u ng=8
xnd1 dns ng1 vss vss sg13_lv_nmos w=96u l=2u ng=16
xnd2 dns ng2 vss vss sg13_lv_nmos w=192u l=2u ng=32
xndc swn ncas dns vss sg13_lv_nmos w=8u l=0.13u ng=2      $ gm/ID 12 at six units, L 0.13: 11.7 uA/um
xndc0 swn ncas dns vss sg13_lv_nmos w=8u l=0.13u ng=2
xndc1 swn ncas dns vss sg13_lv_nmos w=16u l=0.13u ng=4
xndc2 swn ncas dns vss sg13_lv_nmos w=16u l=0.13u ng=4

* SWITCHES
* The PMOS switches sit in a well of their own at swp. With hold asserted swp
* follows dump and vctrl, so the drain junction on vctrl has almost no reverse
* bias and leaks well under 1 nA at 125 C.
xspv vctrl gupv swp swp sg13_lv_pmos w=24u l=0.13u ng=6   $ 0.1 V drop at 300 uA
xspd dump gupd swp swp sg13_lv_pmos w=24u l=0.13u ng=6
xsnv vctrl gdnv swn vss sg13_lv_nmos w=12u l=0.13u ng=3   $ 0.1 V drop at 300 uA
xsnd dump gdnd swn vss sg13_lv_nmos w=12u l=0.13u ng=3

* SWITCH DRIVERS
* The four drivers are the same circuit with the same load, and every pump
* input drives exactly one of them. upb drives the up vctrl switches, up the up
* dump switches, dn the down vctrl switches and dnb the down dump switches, so
* the driver delays cancel within each side at every corner. hold turns the
* vctrl switches off through a header or footer and a forcing device. The dump
* drivers carry the same devices tied off.
* The output PMOS of the up vctrl driver is two thirds as wide as the others.
* Its slower rising edge ends the up charge about 2 ps later, which moves the
* static offset from 2.0 ps to 0.3 ps at tt.
xhnor holdn hold cp_hold vdd vss sg13g2_nor2_1
xhinv holdx holdn vdd vss sg13g2_inv_1

xhuv huv holdx vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4          $ header, twice the input device
xpuv nuv upb huv vdd sg13_lv_pmos w=6u l=0.13u ng=2             $ inv table 1/2 tripled for matching
xnuv nuv upb fuv vss sg13_lv_nmos w=3u l=0.13u ng=1
xfuv fuv vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=2             $ footer
xknuv nuv holdx vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xkpuv nuv vdd vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpouv gupv nuv vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4           $ offset trim, see above
xnouv gupv nuv vss vss sg13_lv_nmos w=9u l=0.13u ng=3

xhud hud vss vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xpud nud up hud vdd sg13_lv_pmos w=6u l=0.13u ng=2
xnud nud up fud vss sg13_lv_nmos w=3u l=0.13u ng=1
xfud fud holdn vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xknud nud vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xkpud nud holdn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpoud gupd nud vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6          $ 45 fF of switch gate, inv table 2/4 tripled for matching
xnoud gupd nud vss vss sg13_lv_nmos w=9u l=0.13u ng=3

xhdv hdv vss vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xpdv ndv dn hdv vdd sg13_lv_pmos w=6u l=0.13u ng=2
xndv ndv dn fdv vss sg13_lv_nmos w=3u l=0.13u ng=1
xfdv fdv holdn vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xkndv ndv vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xkpdv ndv holdn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpodv gdnv ndv vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6
xnodv gdnv ndv vss vss sg13_lv_nmos w=9u l=0.13u ng=3

xhdd hdd holdx vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xpdd ndd dnb hdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xndd ndd dnb fdd vss sg13_lv_nmos w=3u l=0.13u ng=1
xfdd fdd vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xkndd ndd holdx vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xkpdd ndd vdd vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpodd gdnd ndd vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6
xnodd gdnd ndd vss vss sg13_lv_nmos w=9u l=0.13u ng=3

* DUMP BUFFER
* Two five-transistor OTAs share the output, so one input pair always works from
* vctrl of 0.3 V up to vdd - 0.3 V.
xbnt bnt ibias vss vss sg13_lv_nmos w=12u l=2u ng=2       $ 19 uA tail
xbn1 bnm vctrl bnt vss sg13_lv_nmos w=8u l=0.6u ng=2      $ W/L of gm/ID 18 at L 0.3 (2.5 uA/um), at twice W and L
xbn2 dump dump bnt vss sg13_lv_nmos w=8u l=0.6u ng=2
xbpm1 bnm bnm vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xbpm2 dump bnm vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xbpt bpt pbias vdd vdd sg13_lv_pmos w=24u l=1u ng=4       $ 19 uA tail
xbp1 bpm vctrl bpt bpt sg13_lv_pmos w=16u l=0.6u ng=4     $ W/L of gm/ID 17 at L 0.3 (1.1 uA/um), at twice W and L
xbp2 dump dump bpt bpt sg13_lv_pmos w=16u l=0.6u ng=4
xbnm1 bpm bpm vss vss sg13_lv_nmos w=4u l=1u ng=1
xbnm2 dump bpm vss vss sg13_lv_nmos w=4u l=1u ng=1
xcdump dump vss cap_cmim w=18u l=18u                      $ 0.49 pF

* PRECHARGE
xpinv preb pre vdd vss sg13g2_inv_1
xprn vctrl pre vmid vss sg13_lv_nmos w=2u l=0.2u ng=1
xprp vctrl preb vmid vdd sg13_lv_pmos w=1u l=0.13u ng=1    $ narrow, its drain junction leaks into vctrl

* WIRE LOADS
xcw_nr nr vss cparasitic c=2f
xcw_ncas ncas vss cparasitic c=10f
xcw_pcas pcas vss cparasitic c=10f
xcw_prb prb vss cparasitic c=1f
xcw_prn prn vss cparasitic c=1f
xcw_nrb nrb vss cparasitic c=1f
xcw_ns ns vss cparasitic c=2f
xcw_pr pr vss cparasitic c=2f
xcw_rmn rmn vss cparasitic c=1f
xcw_rmp rmp vss cparasitic c=1f
xcw_rep rep vss cparasitic c=3f
xcw_ant ant vss cparasitic c=1f
xcw_anm anm vss cparasitic c=1f
xcw_apt apt vss cparasitic c=1f
xcw_apm apm vss cparasitic c=1f
xcw_pbias pbias vss cparasitic c=10f
xcw_icp0b icp0b vss cparasitic c=1f
xcw_icp1b icp1b vss cparasitic c=1f
xcw_icp2b icp2b vss cparasitic c=1f
xcw_ng0 ng0 vss cparasitic c=2f
xcw_ng1 ng1 vss cparasitic c=2f
xcw_ng2 ng2 vss cparasitic c=3f
xcw_pg0 pg0 vss cparasitic c=2f
xcw_pg1 pg1 vss cparasitic c=2f
xcw_pg2 pg2 vss cparasitic c=3f
xcw_holdn holdn vss cparasitic c=2f
xcw_holdx holdx vss cparasitic c=2f
xcw_gupv gupv vss cparasitic c=4f
xcw_gupd gupd vss cparasitic c=4f
xcw_gdnv gdnv vss cparasitic c=4f
xcw_gdnd gdnd vss cparasitic c=4f
xcw_rnc rnc vss cparasitic c=1f
xcw_rpc rpc vss cparasitic c=1f
xcw_huv huv vss cparasitic c=1f
xcw_fuv fuv vss cparasitic c=1f
xcw_nuv nuv vss cparasitic c=1f
xcw_hud hud vss cparasitic c=1f
xcw_fud fud vss cparasitic c=1f
xcw_nud nud vss cparasitic c=1f
xcw_hdv hdv vss cparasitic c=1f
xcw_fdv fdv vss cparasitic c=1f
xcw_ndv ndv vss cparasitic c=1f
xcw_hdd hdd vss cparasitic c=1f
xcw_fdd fdd vss cparasitic c=1f
xcw_ndd ndd vss cparasitic c=1f
xcw_pus pus vss cparasitic c=6f
xcw_swp swp vss cparasitic c=4f
xcw_dns dns vss cparasitic c=5f
xcw_swn swn vss cparasitic c=3f
xcw_dump dump vss cparasitic c=6f
xcw_bnt bnt vss cparasitic c=1f
xcw_bnm bnm vss cparasitic c=1f
xcw_bpt bpt vss cparasitic c=1f
xcw_bpm bpm vss cparasitic c=1f
xcw_preb preb vss cparasitic c=1f
.ends cp
