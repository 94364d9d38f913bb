PICTIL ilfd: vcobuf and the TF-ILFD divide-by-2 under a programmed input frequency and array code
.include header.spice
.include cells.spice
.include coils.spice
.include stdcells.spice

.param vin = 0.4
.param loads = 1
.param drive = 0
.param fin = 6.4e9
.param array = 3
.param tstop = 30n
.param tskip = 5n
.param tmax = 6p

.csparam tstop = {tstop}
.csparam tskip = {tskip}
.csparam tmax = {tmax}

* SUPPLIES
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}
vgnd vss 0 0

* VCO TANK AND ARRAY CODE
* With drive = 1 the bench script puts in place of the line below a sine of
* amplitude vin about vdd on each side, whose phase is the integral of a
* piecewise-linear frequency, and the array bits as PWL sources. With drive = 0
* the deck runs alone at fin and array.
.if (drive == 1)
* PROGRAMMED DRIVE
.else
vtp tankp_s 0 sin({vdd} {vin} {fin} 0 0 0)
vtn tankn_s 0 sin({vdd} {vin} {fin} 0 0 180)
vc2 array2 0 {vdd*floor(array/4)}
vc1 array1 0 {vdd*(floor(array/2) - 2*floor(array/4))}
vc0 array0 0 {vdd*(array - 2*floor(array/2))}
.endif
xrtp tankp_s tankp vss rppd w=2u l=0.5u b=0                    $ 100 ohm
xrtn tankn_s tankn vss rppd w=2u l=0.5u b=0

* BIAS
* The bias cell feeds vcobuf, outbuf and the core as in the loop, from vdda so that
* core_idd_ma counts the core alone. The pump's and the VCO's outputs sink into
* their cells' reference diodes.
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias en ibias_cp ibias_vco ibias_buf ibias_ilfd ibias_out vmid vdda vss bias
xlcp ibias_cp ibias_cp vss vss sg13_lv_nmos w=12u l=0.5u ng=2
xlvco ibias_vco ibias_vco vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xcvmid vmid vss cap_cmim w=10u l=10u
xcw_ivco ibias_vco vss cparasitic c=20f
xcw_ibuf ibias_buf vss cparasitic c=20f
xcw_iilfd ibias_ilfd vss cparasitic c=20f
xcw_iout ibias_out vss cparasitic c=20f

* VCOBUF
xbuf tankp tankn buf_p buf_n ibias_buf vdda vss vcobuf

* OUTBUF
* The real cell is the load by default. The copy of its input stage is kept for
* the comparison of the two, because it understates the load, and outbuf's
* reference diode then takes the bias output.
.if (loads == 1)
xout buf_p buf_n lo_p lo_n ibias_out vdda vss outbuf
xclp lo_p vss cap_cmim w=11.55u l=11.55u
xcln lo_n vss cap_cmim w=11.55u l=11.55u
.else
xlout ibias_out ibias_out vss vss sg13_lv_nmos w=4u l=0.3u ng=2
vob obb 0 {vdd/2}
xcop buf_p obp cap_cmim w=5.2u l=5.2u
xcon buf_n obn cap_cmim w=5.2u l=5.2u
xrop obb obp vss rppd w=0.5u l=40u b=0
xron obb obn vss rppd w=0.5u l=40u b=0
xmop vdda obp vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xmon vdda obn vss vss sg13_lv_nmos w=12u l=0.13u ng=6
.endif

* ILFD CORE AND TRANSFORMER
xilfd buf_p buf_n dp dn sp sn tail array2 array1 array0 ibias_ilfd vdd vss ilfd_core
xxfmr dp dn vdd sp sn tail vss ilfd_xfmr

* START-UP KICK
* A balanced circuit never leaves its symmetric operating point in simulation, so
* a current pulse into dp starts the oscillation. It moves dp by about 0.15 V.
ikick dp 0 pulse(0 1m 20p 20p 20p 100p 1)

* PRESCALER
.if (loads == 1)
xpre dp dn fb vdda vss prescaler
xcw_fb fb vss cparasitic c=10f
.else
xcpp dp pip cap_cmim w=5.8u l=5.8u
xcpn dn pin cap_cmim w=5.8u l=5.8u
xipp pop pip vdda vss sg13g2_inv_1
xipn pon pin vdda vss sg13g2_inv_1
xrpp pop pip vss rppd w=0.5u l=40u b=0
xrpn pon pin vss rppd w=0.5u l=40u b=0
xdpp dpp pop vdda vss sg13g2_inv_2
xdpn dpn pon vdda vss sg13g2_inv_2
.endif

* TOP-LEVEL WIRE LOADS
xcw_tp tankp vss cparasitic c=5f
xcw_tn tankn vss cparasitic c=5f
xcw_bp buf_p vss cparasitic c=8f
xcw_bn buf_n vss cparasitic c=8f
xcw_dp dp vss cparasitic c=4f
xcw_dn dn vss cparasitic c=4f
xcw_sp sp vss cparasitic c=3f
xcw_sn sn vss cparasitic c=3f
xcw_tail tail vss cparasitic c=3f

.control
set noaskquit
* Twelve digits in wrdata: near a code change the step can fall below 1e-13 s, and
* six digits then print equal times.
set numdgt=12
option method=trap
save v(dp) v(dn) i(vsup)
* STRESS NODES
tran $&tmax $&tstop 0 $&tmax
write ilfd.raw
let vdiff = v(dp) - v(dn)
wrdata ilfd.txt vdiff

* SUPPLY OF THE CORE
meas tran iavg avg i(vsup) from=$&tskip to=$&tstop
let idd = -iavg*1e3
echo "core_idd_ma = $&idd"
quit 0
.endc
.end
