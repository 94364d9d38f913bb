PICTIL ilfd: vcobuf and TF-ILFD divide-by-2 lock
.include header.spice
.include cells.spice
.include coils.spice
.include stdcells.spice

.param fin = 6.4e9
.param vin = 0.5
.param array = 3
.param sweep = 0
.param loads = 0
.param tstop = 25n
.param twin = 15n

.csparam tstop = {tstop}
.csparam twin = {twin}
.csparam fin = {fin}
.csparam array = {array}
.csparam sweep = {sweep}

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

* BIAS FEEDS
ibuf vdda ibias_buf 50u
iilfd vdd ibias_ilfd 50u

* ARRAY CODE
vc2 array2 0 {vdd*bit2}
vc1 array1 0 {vdd*bit1}
vc0 array0 0 {vdd*bit0}

* VCOBUF
xbuf tankp tankn buf_p buf_n ibias_buf vdda vss vcobuf

* OUTBUF PRE-DRIVER LOAD
* The real outbuf and prescaler triple the run time, so by default buf_p buf_n and
* dp dn see copies of their input stages built from kit devices. Set loads = 1 to
* check against the real cells.
.if (loads == 1)
ibout vdda ibias_out 50u
xout buf_p buf_n lo_p lo_n ibias_out vdda vss outbuf
xclp lo_p vss cap_cmim w=11.55u l=11.55u
xcln lo_n vss cap_cmim w=11.55u l=11.55u
.else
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
* a short current pulse into dp starts the oscillation.
ikick dp 0 pulse(0 100u 50p 50p 50p 100p 1)

* PRESCALER INPUT
.if (loads == 1)
xpre dp dn fb vdda vss prescaler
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

.control
option method=trap
let fmhz = fin/1e6
set codes = ( $&array )
set freqs = ( $&fmhz )
if sweep > 0.5
  set codes = ( 0 1 2 3 4 5 6 7 )
  set freqs = ( 5900 5950 6000 6050 6100 6150 6200 6250 6300 6350 6400 6450 6500 6550 6600 6650 6700 6750 6800 6850 6900 )
end
set tend = "$&tstop"
set tw = "$&twin"
set mode = "$&sweep"

foreach code $codes
  foreach f $freqs
    if $mode > 0.5
      alterparam fin = {$f*1e6}
      alterparam array = $code
      reset
    end
    tran 6p $tend 0 6p

    * PHASE AGAINST THE INPUT
    * Locked means the output crossings move by less than 3 degrees against the
    * input over six points of the late window and the mean output is fin/2.
    let vdiff = v(dp) - v(dn)
    let period = 2/($f*1e6)
    let tstart = $tw
    let step = ($tend - $tw - 3*period)/5
    let phase = vector(6)
    let k = 0
    while k < 6
      let tx = -1
      let tdk = tstart + k*step
      meas tran tx when vdiff=0 rise=1 td=$&tdk > /dev/null
      if tx < 0
        echo "error: no output crossing after $&tdk s"
      end
      let phase[k] = tx/period - floor(tx/period)
      let k = k + 1
    end
    let drift = phase - phase[0]
    let drift = abs(drift - floor(drift + 0.5))*360
    let worst = vecmax(drift)

    * OUTPUT FREQUENCY
    let crossings = floor(0.7*($tend - $tw)/period)
    let ta = -1
    let tb = -1
    meas tran ta when vdiff=0 rise=1 td=$tw > /dev/null
    meas tran tb when vdiff=0 rise=$&crossings td=$tw > /dev/null
    if ta < 0 or tb < 0
      echo "error: output frequency not measured"
    end
    let fout = (crossings - 1)/(tb - ta)
    let locked = 0
    if worst < 3 and abs(fout*period - 1) < 1e-3
      let locked = 1
    end

    if $mode > 0.5
      set tag = "_f$f"
      echo "lock_a$code$tag = $&locked"
    else
      * SWING, SUPPLY AND DEVICE STRESS
      let dpmax = -1
      let isup = 1
      meas tran dpmax max v(dp) from=$tw to=$tend > /dev/null
      meas tran isup avg i(vsup) from=$tw to=$tend > /dev/null
      if dpmax < 0 or isup > 0
        echo "error: swing or supply not measured"
      end
      let amp = dpmax - vecmax(v(vdd))
      let idd = -isup*1e3
      let fghz = fout/1e9
      let pk = vector(33)
      let pk[0] = vecmax(abs(v(xilfd.gp) - v(sp)))
      let pk[1] = vecmax(abs(v(xilfd.gp) - v(dp)))
      let pk[2] = vecmax(abs(v(dp) - v(sp)))
      let pk[3] = vecmax(abs(v(xilfd.gn) - v(sp)))
      let pk[4] = vecmax(abs(v(xilfd.gn) - v(dn)))
      let pk[5] = vecmax(abs(v(dn) - v(sp)))
      let pk[6] = vecmax(abs(v(xilfd.gn) - v(sn)))
      let pk[7] = vecmax(abs(v(xilfd.gn) - v(dp)))
      let pk[8] = vecmax(abs(v(dp) - v(sn)))
      let pk[9] = vecmax(abs(v(xilfd.gp) - v(sn)))
      let pk[10] = vecmax(abs(v(xilfd.gp) - v(dn)))
      let pk[11] = vecmax(abs(v(dn) - v(sn)))
      let pk[12] = vecmax(abs(v(dp) - v(dn)))
      let pk[13] = vecmax(abs(v(tail)))
      let pk[14] = vecmax(abs(v(ibias_ilfd) - v(tail)))
      let pk[15] = vecmax(abs(v(array0) - v(xilfd.xa0)))
      let pk[16] = vecmax(abs(v(array0) - v(xilfd.ya0)))
      let pk[17] = vecmax(abs(v(xilfd.xa0) - v(xilfd.ya0)))
      let pk[18] = vecmax(abs(v(array1) - v(xilfd.xa1)))
      let pk[19] = vecmax(abs(v(array1) - v(xilfd.ya1)))
      let pk[20] = vecmax(abs(v(xilfd.xa1) - v(xilfd.ya1)))
      let pk[21] = vecmax(abs(v(array2) - v(xilfd.xa2)))
      let pk[22] = vecmax(abs(v(array2) - v(xilfd.ya2)))
      let pk[23] = vecmax(abs(v(xilfd.xa2) - v(xilfd.ya2)))
      let pk[24] = vecmax(abs(v(tankp) - v(xbuf.tail)))
      let pk[25] = vecmax(abs(v(tankp) - v(buf_n)))
      let pk[26] = vecmax(abs(v(buf_n) - v(xbuf.tail)))
      let pk[27] = vecmax(abs(v(tankn) - v(xbuf.tail)))
      let pk[28] = vecmax(abs(v(tankn) - v(buf_p)))
      let pk[29] = vecmax(abs(v(buf_p) - v(xbuf.tail)))
      let pk[30] = vecmax(abs(v(xbuf.tail)))
      let pk[31] = vecmax(abs(v(ibias_buf) - v(xbuf.tail)))
      let pk[32] = vecmax(abs(v(ibias_ilfd)))
      let vmax = vecmax(pk)
      echo "fout_ghz = $&fghz"
      echo "locked = $&locked"
      echo "drift_deg = $&worst"
      echo "amp_v = $&amp"
      echo "idd_ma = $&idd"
      echo "vmax_v = $&vmax"
    end
    destroy all
  end
end
.endc
.end
