PICTIL vcobuf: swing into the ILFD quad and the outbuf pre-driver
.include header.spice
.include cells.spice
.include coils.spice
.include stdcells.spice

.param fin = 6.4e9
.param vin = 0.5
.param array = 3
.param tstop = 12n
.param twin = 8n

.csparam tstop = {tstop}
.csparam twin = {twin}

.param bit2 = {floor(array/4)}
.param bit1 = {floor(array/2) - 2*floor(array/4)}
.param bit0 = {array - 2*floor(array/2)}

* SUPPLIES
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}
vgnd vss 0 0

* VCO TANK SOURCE
vtp tankp_s 0 sin({vdd} {vin} {fin} 0 0 0)
vtn tankn_s 0 sin({vdd} {vin} {fin} 0 0 180)
rtp tankp_s tankp 100
rtn tankn_s tankn 100

* BIAS
* The bias cell feeds vcobuf and its loads as in the loop, from vdda so that idd_ma
* counts vcobuf alone. The pump's and the VCO's outputs sink into their cells'
* reference diodes.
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

* DEVICE UNDER TEST
xbuf tankp tankn buf_p buf_n ibias_buf vdd vss vcobuf

* OUTBUF
xout buf_p buf_n lo_p lo_n ibias_out vdda vss outbuf
xclp lo_p vss cap_cmim w=11.55u l=11.55u
xcln lo_n vss cap_cmim w=11.55u l=11.55u

* ILFD WITH ITS TRANSFORMER AND PRESCALER
vc2 array2 0 {vdd*bit2}
vc1 array1 0 {vdd*bit1}
vc0 array0 0 {vdd*bit0}
xilfd buf_p buf_n dp dn sp sn tail array2 array1 array0 ibias_ilfd vdda vss ilfd_core
xxfmr dp dn vdda sp sn tail vss ilfd_xfmr
xpre dp dn fb vdda vss prescaler
ikick dp 0 pulse(0 100u 50p 50p 50p 100p 1)

.control
option method=trap
tran 6p $&tstop 0 6p
set tw = "$&twin"
set tend = "$&tstop"

* SWING AND SUPPLY
let bmax = -1
let bmin = -1
let isup = 1
meas tran bmax max v(buf_p) from=$tw to=$tend > /dev/null
meas tran bmin min v(buf_p) from=$tw to=$tend > /dev/null
meas tran isup avg i(vsup) from=$tw to=$tend > /dev/null
if bmax < 0 or bmin < 0 or isup > 0
  echo "error: swing or supply not measured"
end
let swing = (bmax - bmin)/2
let idd = -isup*1e3

* DEVICE STRESS
let pk = vector(7)
let pk[0] = vecmax(abs(v(tankp) - v(xbuf.tail)))
let pk[1] = vecmax(abs(v(tankp) - v(buf_n)))
let pk[2] = vecmax(abs(v(buf_n) - v(xbuf.tail)))
let pk[3] = vecmax(abs(v(tankn) - v(xbuf.tail)))
let pk[4] = vecmax(abs(v(tankn) - v(buf_p)))
let pk[5] = vecmax(abs(v(buf_p) - v(xbuf.tail)))
let pk[6] = vecmax(abs(v(ibias_buf) - v(xbuf.tail)))
let vmax = vecmax(pk)

echo "swing_v = $&swing"
echo "idd_ma = $&idd"
echo "vmax_v = $&vmax"

* The outbuf bench reaches 0.8 Vpp from 0.2 V of drive, and the stress limit is 1.65 V
let criterion_met = (swing ge 0.2) * (vmax le 1.65)
echo "criterion_met = $&criterion_met"
.endc
.end
