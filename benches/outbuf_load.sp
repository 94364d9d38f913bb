PICTIL outbuf: vcobuf and outbuf into the 200 fF mixer load across the LO range
.include header.spice
.include cells.spice
.include coils.spice
.include stdcells.spice

.param part = 1
.param tstop = 14n
.param tmax = 4p

.csparam part = {part}
.csparam tstop = {tstop}
.csparam tmax = {tmax}

* SUPPLIES
* outbuf has a supply of its own, so that its current is measured alone.
vsup vdd 0 {vdd}
vlo vdd_lo 0 {vdd}
vaux vdda 0 {vdd}
vgnd vss 0 0

* VCO TANK AND ARRAY CODE
* The bench script puts in place of the line below a sine of amplitude vin about
* vdd on each side, whose phase is the integral of a stepped frequency, and the
* array bits as PWL sources.
* PROGRAMMED DRIVE
xrtp tankp_s tankp vss rppd w=2u l=0.5u b=0                    $ 100 ohm
xrtn tankn_s tankn vss rppd w=2u l=0.5u b=0

* BIAS
* The bias cell feeds the blocks as in the loop, each output through an ammeter. Its
* current follows the rppd corner (45 uA at ss).
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias en ibias_cp ibias_vco ibias_buf ibias_ilfd ibias_out vmid vdd vss bias
vacp ibias_cp load_cp 0
vavco ibias_vco load_vco 0
vabuf ibias_buf feed_buf 0
vailfd ibias_ilfd feed_ilfd 0
vaout ibias_out feed_out 0
xlcp load_cp load_cp vss vss sg13_lv_nmos w=12u l=0.5u ng=2   $ pump reference
xlvco load_vco load_vco vss vss sg13_lv_nmos w=2u l=0.5u ng=1  $ VCO reference
xcvmid vmid vss cap_cmim w=10u l=10u

* VCOBUF AND OUTBUF
xbuf tankp tankn buf_p buf_n feed_buf vdd vss vcobuf
xout buf_p buf_n lo_p lo_n feed_out vdd_lo vss outbuf

* MIXER LOAD
* 200 fF a side, the same capacitor as in the loop deck
xclp lo_p vss cap_cmim w=11.5u l=11.5u
xcln lo_n vss cap_cmim w=11.5u l=11.5u

* ILFD, TRANSFORMER AND PRESCALER ON VCOBUF
xilfd buf_p buf_n dp dn sp sn tail array2 array1 array0 feed_ilfd vdd vss ilfd_core
xxfmr dp dn vdd sp sn tail vss ilfd_xfmr
xpre dp dn fb vdda vss prescaler

* START-UP KICK
* A balanced divider never leaves its symmetric operating point in simulation, so
* a current pulse into dp starts it.
ikick dp 0 pulse(0 1m 20p 20p 20p 100p 1)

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
xcw_fb fb vss cparasitic c=10f
xcw_ivco ibias_vco vss cparasitic c=20f
xcw_ibuf ibias_buf vss cparasitic c=20f
xcw_iilfd ibias_ilfd vss cparasitic c=20f
xcw_iout ibias_out vss cparasitic c=20f

.control
set noaskquit
set numdgt=12
option method=trap

* BIAS CURRENTS
op
let ivco_ua = i(vavco) * 1e6
let ibuf_ua = i(vabuf) * 1e6
let iilfd_ua = i(vailfd) * 1e6
let iout_ua = i(vaout) * 1e6
print ivco_ua ibuf_ua iilfd_ua iout_ua
if part = 0
  quit 0
end

* DRIVEN RUN
save v(lo_p) v(lo_n) v(buf_p) v(buf_n) i(vlo)
* STRESS NODES
tran $&tmax $&tstop 0 $&tmax
write outbuf.raw
quit 0
.endc
.end
