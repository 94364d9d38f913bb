PICTIL vco: LC VCO with its coil, loaded by vcobuf and its loads as in the loop
.include header.spice
.include cells.spice
.include coils.spice
.include stdcells.spice

.param band = 16
.param vctrl = 0.6
.param sweep = 0
.param near = 16
.param width = 1
.param array = {floor(band/4)}

.csparam vdd_bench = {vdd}
.csparam band_bench = {band}
.csparam vctrl_bench = {vctrl}
.csparam sweep_bench = {sweep}
.csparam near_bench = {near}
.csparam width_bench = {width}

* SUPPLIES
vsup vdd 0 {vdd}
vaux aux 0 {vdd}

* VCO AND COIL
xvco outp outn vctrl band4 band3 band2 band1 band0 ibias lp ln vdd 0 vco
xcoil lp ln vdd 0 vco_coil

* BIAS MIRROR
iref pref 0 50u
xpref pref pref aux aux sg13_lv_pmos w=4u l=0.5u ng=2
xpout ibias pref aux aux sg13_lv_pmos w=4u l=0.5u ng=2

* LOOP FILTER SOURCE
vtune tune_source 0 {vctrl}
rtune tune_source vctrl 4.7k
ctune vctrl 0 2p

* BAND BITS
vb4 bit4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vb3 bit3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vb2 bit2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb1 bit1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb0 bit0 0 {vdd*(band - 2*floor(band/2))}
rb4 bit4 band4 1k
rb3 bit3 band3 1k
rb2 bit2 band2 1k
rb1 bit1 band1 1k
rb0 bit0 band0 1k

* VCOBUF
ibuf aux ibias_buf 50u
xbuf outp outn buf_p buf_n ibias_buf aux 0 vcobuf

* VCOBUF LOADS AS IN THE LOOP
iilfd aux ibias_ilfd 50u
iout aux ibias_out 50u
xilfd buf_p buf_n dp dn sp sn ilfd_tail array2 array1 array0 ibias_ilfd aux 0 ilfd_core
xxfmr dp dn aux sp sn ilfd_tail 0 ilfd_xfmr
xout buf_p buf_n lo_p lo_n ibias_out aux 0 outbuf
xmixer_p lo_p 0 cap_cmim w=11.55u l=11.55u
xmixer_n lo_n 0 cap_cmim w=11.55u l=11.55u
va2 array2 0 {vdd*floor(array/4)}
va1 array1 0 {vdd*(floor(array/2) - 2*floor(array/4))}
va0 array0 0 {vdd*(array - 2*floor(array/2))}
xcpre_p dp pre_in_p cap_cmim w=5.8u l=5.8u
xcpre_n dn pre_in_n cap_cmim w=5.8u l=5.8u
xipre_p pre_out_p pre_in_p aux 0 sg13g2_inv_1
xipre_n pre_out_n pre_in_n aux 0 sg13g2_inv_1
xrpre_p pre_out_p pre_in_p 0 rppd w=0.5u l=40u b=0
xrpre_n pre_out_n pre_in_n 0 rppd w=0.5u l=40u b=0

* START-UP KICK
* A 120 fC kick starts the tank close to its final swing, which lets the count start
* at 1.6 ns.
ikick outp 0 pulse(0 3m 20p 20p 20p 40p 1)

.control
set noaskquit
option method=trap
save v(outp) v(outn) v(vctrl) v(xvco.tail) i(vsup)
foreach bit 0 1 2 3 4
  save v(band$bit) v(xvco.bp$bit) v(xvco.bn$bit)
end

* RUN LIST
let mode = sweep_bench
let supply = vdd_bench
if mode = 0
  let band_first = band_bench
  let band_last = band_bench
  let points = 1
  let vlist = vector(2)
  let vlist[0] = vctrl_bench
end
if mode = 1
  let band_first = 0
  let band_last = 31
  let points = 3
  let vlist = vector(3)
  let vlist[0] = 0.3
  let vlist[1] = supply / 2
  let vlist[2] = supply - 0.3
end
if mode = 3
  let band_first = near_bench
  let band_last = near_bench
  let points = 3
  let vlist = vector(3)
  let vlist[0] = 0.3
  let vlist[1] = supply / 2
  let vlist[2] = supply - 0.3
end
if mode = 2
  let band_first = max(near_bench - width_bench, 0)
  let band_last = min(near_bench + width_bench, 31)
  let points = floor(supply / 0.1 + 1e-6) + 1
  let vlist = vector(points) * 0.1
  if vlist[points - 1] < supply - 1e-6
    let points = points + 1
    let vlist = vector(points) * 0.1
    let vlist[points - 1] = supply
  end
end

* SWEEP
let t_start = 1.6n
let t_stop = 5.6n
let code = band_first
while code <= band_last
  let k = 0
  while k < points
    let setting = vlist[k]
    alterparam band = $&code
    alterparam vctrl = $&setting
    reset
    tran 3p $&t_stop 0 3p
    let diff = v(outp) - v(outn)
    let span = -1
    meas tran span trig diff val=0 rise=1 td=$&t_start targ diff val=0 rise=21 td=$&t_start
    meas tran v_top max v(outp) from=$&t_start to=$&t_stop
    meas tran v_bottom min v(outp) from=$&t_start to=$&t_stop
    if span <= 0
      echo "error: no 20 periods in band $&code at vctrl $&setting"
      quit 1
    end
    let freq = 20 / span / 1e9
    let amp = (v_top - v_bottom) / 2
    if amp < 0.1
      echo "error: no oscillation in band $&code at vctrl $&setting"
      quit 1
    end

    * SUPPLY AND DEVICE STRESS
    if mode = 0
      meas tran i_supply avg i(vsup) from=$&t_start to=$&t_stop
      let idd = -i_supply * 1e3
      let stress = vector(4) * 0
      let st = abs(v(outp) - v(outn))
      meas tran stress_pair max st from=0.5n to=$&t_stop
      let st = abs(v(outp) - v(xvco.tail))
      meas tran stress_drain max st from=0.5n to=$&t_stop
      let st = abs(v(outp) - v(vctrl))
      meas tran stress_var_p max st from=0.5n to=$&t_stop
      let st = abs(v(outn) - v(vctrl))
      meas tran stress_var_n max st from=0.5n to=$&t_stop
      let stress[0] = stress_pair
      let stress[1] = stress_drain
      let stress[2] = max(stress_var_p, stress_var_n)
      let worst_switch = 0
      foreach bit 0 1 2 3 4
        let st = abs(v(band$bit) - v(xvco.bp$bit))
        meas tran sg max st from=0.5n to=$&t_stop
        let st = abs(v(xvco.bp$bit) - v(xvco.bn$bit))
        meas tran sd max st from=0.5n to=$&t_stop
        let worst_switch = max(worst_switch, max(sg, sd))
      end
      let stress[3] = worst_switch
      let vmax = vecmax(stress)
      echo freq_ghz = $&freq
      echo amp_v = $&amp
      echo idd_ma = $&idd
      echo vmax_v = $&vmax
    end
    * FIGURES
    if mode = 1 | mode = 3
      if k = 0
        echo freq_b{$&code}_lo = $&freq
      end
      if k = 1
        echo freq_b{$&code}_mid = $&freq
      end
      if k = 2
        echo freq_b{$&code}_hi = $&freq
      end
    end
    if mode = 2
      let millivolt = floor(setting * 1000 + 0.5)
      echo freq_b{$&code}_v$&millivolt = $&freq
    end
    destroy all
    let k = k + 1
  end
  let code = code + 1
end
quit 0
.endc
.end
