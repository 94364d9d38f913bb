.subckt pfd ref fb up upb dn dnb hold vdd vss

* PHASE FLIP-FLOPS
xffup qup qupn ref vdd rstn vdd vss sg13g2_dfrbp_1           $ kit flop, D tied high
xffdn qdn qdnn fb vdd rstn vdd vss sg13g2_dfrbp_1

* RESET DELAY
* Both Q high to rstn low takes 160 ps at tt. The flop's own reset to Q adds
* about 270 ps, so the shortest up and dn pulses are near 430 ps.
xnand both_n qup qdn vdd vss sg13g2_nand2_1                  $ kit gate
xnd1 rdel both_n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1   $ small stage for delay, inv table 0.5/1 FO4 81 ps
xpd1 rdel both_n vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1   $ 1.5:1 like the kit inverters
xnd2 rstn rdel vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1     $ drives both reset pins, inv_1 size
xpd2 rstn rdel vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1     $ inv_1 size

* UP DRIVERS
xnua upx qup vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ light load on qup, inv table 0.5/1
xpua upx qup vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1       $ 1.5:1
xnub up upx vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1        $ one 2 um pump switch plus wire, inv table 1/2 FO4 79 ps
xpub up upx vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1        $ inv_1 size

* The complement passes through an always-on transmission gate in place of
* the first inverter, so upb and up see two stages each and cross together.
xnut upt vdd qup vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ same widths as the inverter it replaces
xput upt vss qup vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xnuc upb upt vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1       $ matches the up output stage
xpuc upb upt vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* UP SKEW KEEPER
xnuk1 upb up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        $ weak cross-coupled pair pulls the crossings together
xpuk1 upb up vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1       $ under half the output stage, so it never fights it
xnuk2 up upb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpuk2 up upb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1

* DN DRIVERS
xnda dnx qdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        $ mirror of the up path
xpda dnx qdn vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xndb dn dnx vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xpdb dn dnx vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xndt dnt vdd qdn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdt dnt vss qdn vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xndc dnb dnt vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xpdc dnb dnt vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1

* DN SKEW KEEPER
xndk1 dnb dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        $ as the up keeper
xpdk1 dnb dn vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xndk2 dn dnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdk2 dn dnb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1

* CLOCK LOAD BALANCE
* The guard flops are clocked through a buffer on fb, and ref carries an
* identical dummy buffer, so both phase flops see the same clock edge.
xbuffb fbguard fb vdd vss sg13g2_buf_1                       $ kit buffer, one input load on fb
xbufref refdummy ref vdd vss sg13g2_buf_1                    $ dummy, same input load on ref

* MISSING-REFERENCE GUARD
* Both guard flops are cleared while the up flop is set. The up flop stays set
* until after the next fb edge has been taken, so an fb edge that follows a
* ref edge always lands in the clear window and is never counted.
xffarm armed armed_n fbguard vdd qupn vdd vss sg13g2_dfrbp_1 $ first fb edge with no ref
xffhold hold hold_n fbguard armed qupn vdd vss sg13g2_dfrbp_1 $ second one raises hold

* WIRE LOADS
xcw_qup qup vss cparasitic c=2f
xcw_qupn qupn vss cparasitic c=3f
xcw_qdn qdn vss cparasitic c=2f
xcw_qdnn qdnn vss cparasitic c=1f
xcw_both_n both_n vss cparasitic c=1f
xcw_rdel rdel vss cparasitic c=1f
xcw_rstn rstn vss cparasitic c=2f
xcw_upx upx vss cparasitic c=1f
xcw_upt upt vss cparasitic c=1f
xcw_dnx dnx vss cparasitic c=1f
xcw_dnt dnt vss cparasitic c=1f
xcw_fbguard fbguard vss cparasitic c=2f
xcw_refdummy refdummy vss cparasitic c=2f
xcw_armed armed vss cparasitic c=1f
xcw_armed_n armed_n vss cparasitic c=1f
xcw_hold_n hold_n vss cparasitic c=1f
.ends pfd
