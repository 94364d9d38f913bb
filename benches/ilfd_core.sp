PICTIL ilfd_core: the divider core alone behind the VCO buffer's output resistance
.include header.spice
.include cells.spice
.include coils.spice
.include stdcells.spice

.param part = 2
.param vin = 0.4
.param fin = 6.4e9
.param rtest = 0
.param level = 0.9
.param rsrc = 175
.param kres = 1
.param array = 3
.param tstop = 30n
.param tskip = 5n
.param tmax = 6p

.csparam tstop = {tstop}
.csparam tskip = {tskip}
.csparam tmax = {tmax}
.csparam part = {part}

* SUPPLIES
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}
vgnd vss 0 0

* BIAS
* The bias cell feeds each block in the deck as in the loop, from vdda so that
* core_idd_ma counts the core alone. Every output with no block of its own here
* sinks into the reference diode of the cell it feeds.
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

* KIT RESISTOR PROBE
* The same rppd geometry at 0.1 V gives this corner's resistance, which sizes the
* source resistors below.
vprobe probe 0 0.1
xrprobe probe 0 vss rppd w=2u l=2u b=0

.if (part == 0)

* VCO BUFFER WITH OUTBUF, DRIVEN AT THE VCO SWING
vtp tankp_s 0 sin({vdd} {vin} {fin} 0 0 0)
vtn tankn_s 0 sin({vdd} {vin} {fin} 0 0 180)
xrtp tankp_s tankp vss rppd w=2u l=0.5u b=0                    $ 100 ohm
xrtn tankn_s tankn vss rppd w=2u l=0.5u b=0
xbuf tankp tankn buf_p buf_n ibias_buf vdda vss vcobuf
xout buf_p buf_n lo_p lo_n ibias_out vdda vss outbuf
xclp lo_p vss cap_cmim w=11.55u l=11.55u
xcln lo_n vss cap_cmim w=11.55u l=11.55u
xcw_tp tankp vss cparasitic c=5f
xcw_tn tankn vss cparasitic c=5f
xcw_bp buf_p vss cparasitic c=8f
xcw_bn buf_n vss cparasitic c=8f
xlilfd ibias_ilfd ibias_ilfd vss vss sg13_lv_nmos w=1u l=0.5u ng=1
.if (rtest > 0)
xrtest buf_p buf_n vss rppd w=2u l={(rtest/kres - 35.1)*2/258*1e-6} b=0
.endif

.else

* SOURCE WITH THE BUFFER'S OUTPUT RESISTANCE
* With part = 1 the bench script puts in place of the line below a sine of
* amplitude vin about the buffer's output level on each side, and the array bits.
.if (part == 1)
* PROGRAMMED DRIVE
.else
vtp tankp_s 0 sin({level} {vin} {fin} 0 0 0)
vtn tankn_s 0 sin({level} {vin} {fin} 0 0 180)
vc2 array2 0 {vdd*floor(array/4)}
vc1 array1 0 {vdd*(floor(array/2) - 2*floor(array/4))}
vc0 array0 0 {vdd*(array - 2*floor(array/2))}
.endif
xrsp tankp_s buf_p vss rppd w=2u l={(rsrc/kres - 35.1)*2/258*1e-6} b=0
xrsn tankn_s buf_n vss rppd w=2u l={(rsrc/kres - 35.1)*2/258*1e-6} b=0
xcw_bp buf_p vss cparasitic c=8f
xcw_bn buf_n vss cparasitic c=8f

* CORE, TRANSFORMER AND PRESCALER
xlbuf ibias_buf ibias_buf vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xlout ibias_out ibias_out vss vss sg13_lv_nmos w=4u l=0.3u ng=2
xilfd buf_p buf_n dp dn sp sn tail array2 array1 array0 ibias_ilfd vdd vss ilfd_core
xxfmr dp dn vdd sp sn tail vss ilfd_xfmr
xpre dp dn fb vdda vss prescaler
xcw_dp dp vss cparasitic c=4f
xcw_dn dn vss cparasitic c=4f
xcw_sp sp vss cparasitic c=3f
xcw_sn sn vss cparasitic c=3f
xcw_tail tail vss cparasitic c=3f
xcw_fb fb vss cparasitic c=10f

* START-UP KICK
* A balanced circuit never leaves its symmetric operating point in simulation, so
* a current pulse into dp starts the oscillation.
ikick dp 0 pulse(0 1m 20p 20p 20p 100p 1)
.endif

.control
set noaskquit
* Twelve digits in wrdata: near a code change the step can fall below 1e-13 s, and
* six digits then print equal times.
set numdgt=12
* KLU, because with the bias cell in the deck Sparse took 35 s for a free-running
* run that KLU finishes in 22 s, at the same time points.
option method=trap klu

* The probe is read at the transient's operating point, since a separate op takes
* as long again with the bias cell.
if part = 0
  save v(buf_p) v(buf_n) i(vprobe)
  tran $&tmax $&tstop 0 $&tmax
  let probe = i(vprobe)
  let rprobe = 0.1/abs(probe[0])
  echo "probe_ohm = $&rprobe"
  let vdiff = v(buf_p) - v(buf_n)
  wrdata buffer.txt vdiff
  meas tran level avg v(buf_p) from=$&tskip to=$&tstop
  echo "level_v = $&level"
  quit 0
end
save v(dp) v(dn) i(vsup) i(vprobe)
* STRESS NODES
tran $&tmax $&tstop 0 $&tmax
write ilfd.raw
let probe = i(vprobe)
let rprobe = 0.1/abs(probe[0])
echo "probe_ohm = $&rprobe"
let vdiff = v(dp) - v(dn)
wrdata ilfd.txt vdiff

meas tran iavg avg i(vsup) from=$&tskip to=$&tstop
let idd = -iavg*1e3
echo "core_idd_ma = $&idd"
quit 0
.endc
.end
