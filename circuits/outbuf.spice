.subckt outbuf inp inn lop lon ibias vdd vss

* BIAS
xmdiode ibias ibias vss vss sg13_lv_nmos w=4u l=0.3u ng=2 ; gm/ID 10.5, L 0.3: 12.5 uA/um
xmreplica bias_gate ibias vss vss sg13_lv_nmos w=4u l=0.3u ng=2 ; 50 uA
xrreplica vdd bias_gate vss rppd w=0.5u l=5.5u ; 3 kohm, pre-driver gates about 0.18 V below vdd
xcbias_gate bias_gate vss cap_cmim w=10u l=10u
xmsink bias_p ibias vss vss sg13_lv_nmos w=4u l=0.3u ng=2 ; 50 uA
xmpdiode bias_p bias_p vdd vdd sg13_lv_pmos w=1.33u l=0.13u ng=1 ; gm/ID 5.7, L 0.13: 37 uA/um, reference for every PMOS stage
xcbias_p bias_p vdd cap_cmim w=10u l=10u
xcw_bias_gate bias_gate vss cparasitic c=2f
xcw_bias_p bias_p vss cparasitic c=2f

* INPUT COUPLING
* 200 fF would pass 0.89 of vcobuf's swing to the gates instead of 0.80, but it
* loads vcobuf and takes 2.5 % from the ILFD's injection, so the input stays small.
xcin_p inp gate_p cap_cmim w=8u l=8u ; 96 fF
xcin_n inn gate_n cap_cmim w=8u l=8u
xrgate_p bias_gate gate_p vss rppd w=0.5u l=19u ; 10 kohm
xrgate_n bias_gate gate_n vss rppd w=0.5u l=19u
xcw_gate_p gate_p vss cparasitic c=3f
xcw_gate_n gate_n vss cparasitic c=3f

* PRE-DRIVER
xmtail tail ibias vss vss sg13_lv_nmos w=156u l=0.3u ng=78 ; 1.7 mA, ratio 39 at low VDS, raised because the pre-driver limits the swing at ss
xmpre_p pre_n gate_p tail vss sg13_lv_nmos w=14u l=0.13u ng=6 ; gm/ID 6.7, L 0.13: 60 uA/um
xmpre_n pre_p gate_n tail vss sg13_lv_nmos w=14u l=0.13u ng=6
xrpre_p vdd pre_p vss rppd w=2u l=4.35u ; 600 ohm
xrpre_n vdd pre_n vss rppd w=2u l=4.35u
xcw_tail tail vss cparasitic c=2f
xcw_pre_p pre_p vss cparasitic c=4f
xcw_pre_n pre_n vss cparasitic c=4f

* MIDDLE STAGE
* Each stage is a push-pull pair with its own gate couplings. The PMOS current
* is mirrored from bias_p and the NMOS gate is held at the output level through
* 10 kohm, so the stage current stays fixed over corners where a plain
* self-biased inverter loses most of its gain at ss.
xcmid_np pre_n mid_ngate_p cap_cmim w=14u l=14u ; 296 fF, twice the first cut, 2 % more swing at no current
xcmid_pp pre_n mid_pgate_p cap_cmim w=17u l=17u ; 436 fF
xrmid_np mid_ngate_p mid_p vss rppd w=0.5u l=19u
xrmid_pp bias_p mid_pgate_p vss rppd w=0.5u l=19u
xmmid_np mid_p mid_ngate_p vss vss sg13_lv_nmos w=14u l=0.13u ng=4 ; gm/ID 6.8, L 0.13: 57 uA/um
xmmid_pp mid_p mid_pgate_p vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 ; 0.8 mA, gm/ID 6, L 0.13: 34 uA/um
xcmid_nn pre_p mid_ngate_n cap_cmim w=14u l=14u
xcmid_pn pre_p mid_pgate_n cap_cmim w=17u l=17u
xrmid_nn mid_ngate_n mid_n vss rppd w=0.5u l=19u
xrmid_pn bias_p mid_pgate_n vss rppd w=0.5u l=19u
xmmid_nn mid_n mid_ngate_n vss vss sg13_lv_nmos w=14u l=0.13u ng=4
xmmid_pn mid_n mid_pgate_n vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xcw_mid_ngate_p mid_ngate_p vss cparasitic c=3f
xcw_mid_pgate_p mid_pgate_p vss cparasitic c=3f
xcw_mid_ngate_n mid_ngate_n vss cparasitic c=3f
xcw_mid_pgate_n mid_pgate_n vss cparasitic c=3f
xcw_mid_p mid_p vss cparasitic c=4f
xcw_mid_n mid_n vss cparasitic c=4f

* DRIVER
xcdrv_np mid_p drv_ngate_p cap_cmim w=14u l=14u ; 294 fF
xcdrv_pp mid_p drv_pgate_p cap_cmim w=18u l=18u ; 486 fF
xrdrv_np drv_ngate_p lon vss rppd w=0.5u l=19u
xrdrv_pp bias_p drv_pgate_p vss rppd w=0.5u l=19u
xmdrv_np lon drv_ngate_p vss vss sg13_lv_nmos w=22.5u l=0.13u ng=9 ; gm/ID 6.8, L 0.13: 57 uA/um
xmdrv_pp lon drv_pgate_p vdd vdd sg13_lv_pmos w=37.8u l=0.13u ng=18 ; 1.27 mA, 10 % less to pay for the pre-driver current
xcdrv_nn mid_n drv_ngate_n cap_cmim w=14u l=14u
xcdrv_pn mid_n drv_pgate_n cap_cmim w=18u l=18u
xrdrv_nn drv_ngate_n lop vss rppd w=0.5u l=19u
xrdrv_pn bias_p drv_pgate_n vss rppd w=0.5u l=19u
xmdrv_nn lop drv_ngate_n vss vss sg13_lv_nmos w=22.5u l=0.13u ng=9
xmdrv_pn lop drv_pgate_n vdd vdd sg13_lv_pmos w=37.8u l=0.13u ng=18
xcw_drv_ngate_p drv_ngate_p vss cparasitic c=3f
xcw_drv_pgate_p drv_pgate_p vss cparasitic c=3f
xcw_drv_ngate_n drv_ngate_n vss cparasitic c=3f
xcw_drv_pgate_n drv_pgate_n vss cparasitic c=3f

.ends outbuf
