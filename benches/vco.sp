PICTIL vco: LC VCO with its coil, loaded by vcobuf and its loads as in the loop
.include header.spice
.include cells.spice
.include coils.spice
.include stdcells.spice

.param band = 16
.param vctrl = 0.6
.param sweep = 0
.param bands = 65536          ; bit mask of the bands in a sweep
.param vfirst = 0.3
.param vstep = 0.3
.param vlast = {vdd}
.param levels = 3
.param lead = 0.8n
.param dwell = 0.95n
.param stress = 0           ; 1 keeps the .save lines of a stress run
.param kick = 20m
.param calibrate = 1
.param target = 6.4            ; GHz, aim of a band search
.param array = {floor(band/4)}
.param fall = 1u               ; vco_en falls here in an enable run, beyond every other run
.param off = 20n
.param on = 50n
.param noise = 1u              ; A for 100 ps at vco_en's rise

.csparam vdd_bench = {vdd}
.csparam sweep_bench = {sweep}
.csparam bands_bench = {bands}
.csparam vfirst_bench = {vfirst}
.csparam vstep_bench = {vstep}
.csparam vlast_bench = {vlast}
.csparam levels_bench = {levels}
.csparam lead_bench = {lead}
.csparam dwell_bench = {dwell}
.csparam stress_bench = {stress}
.csparam kick_bench = {kick}
.csparam calibrate_bench = {calibrate}
.csparam target_bench = {target}
.csparam fall_bench = {fall}
.csparam off_bench = {off}
.csparam on_bench = {on}

* SUPPLIES
vsup vdd 0 {vdd}
vaux aux 0 {vdd}

* VCO AND COIL
xvco outp outn vctrl band4 band3 band2 band1 band0 ibias_vco vco_en lp ln vdd 0 vco
xcoil lp ln vdd 0 vco_coil

* VCO ENABLE
* vco_en comes from a kit inverter, as the register of the logic drives it, and
* is high unless an enable run moves its input.
ven_b vco_en_b 0 pwl(0 0 {fall} 0 {fall+100p} {vdd} {fall+off} {vdd} {fall+off+100p} 0)
xinv_en vco_en vco_en_b aux 0 sg13g2_inv_1
xcw_en vco_en 0 cparasitic c=5f

* BIAS
* The bias cell feeds the VCO and vcobuf's loads as in the loop. It sits on aux, so
* that idd_ma counts the VCO alone, and its pump output sinks into the pump's
* reference diode.
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias en ibias_cp ibias_vco ibias_buf ibias_ilfd ibias_out vmid aux 0 bias
xlcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=12u l=0.5u ng=2
xcvmid vmid 0 cap_cmim w=10u l=10u
xcw_ivco ibias_vco 0 cparasitic c=20f
xcw_ibuf ibias_buf 0 cparasitic c=20f
xcw_iilfd ibias_ilfd 0 cparasitic c=20f
xcw_iout ibias_out 0 cparasitic c=20f

* CONTROL VOLTAGE
* A sweep steps vtune from level to level, so the source is made stiff (40 ps)
* to let each level settle within a few VCO periods.
vtune tune_source 0 pwl(0 {vctrl} 1u {vctrl})
rtune tune_source vctrl 20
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
xbuf outp outn buf_p buf_n ibias_buf aux 0 vcobuf

* VCOBUF LOADS AS IN THE LOOP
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
* A 1.2 pC kick starts the tank near its final swing, since the swing otherwise
* takes about 2 ns to grow and the frequency follows it.
ikick outp 0 pulse(0 {kick} 20p 20p 20p 40p 1)

* NOISE STAND-IN
* A tank that has decayed to its exact balanced state would never start again,
* where a real one starts from its own noise. At vco_en's rise a differential
* 0.1 fC (1 uA for 100 ps) stands in for that noise, the size of sqrt(kT/C) on
* about 1 pF of tank. A larger kick would shorten the restart falsely.
inoise outp outn pulse(0 {noise} {fall+off} 10p 10p 90p 1)

* SOLVER
* KLU runs the deck with the bias cell in it about a fifth faster than Sparse. It is
* a card, since an option set in the control block is lost at every reset.
.options klu

.control
set noaskquit
option method=trap
let supply = vdd_bench

* ENABLE RUN
* vco_en falls once the swing has settled after the start-up kick, stays low for
* off and is high again for on. The bench script measures the written run.
if sweep_bench = 3
  save v(outp) v(outn) v(buf_p) v(buf_n) v(vco_en) i(vsup)
  let t_stop = fall_bench + off_bench + on_bench
  tran 3p $&t_stop 0 3p
  let t_end = time[length(time) - 1]
  if t_end < t_stop - 1p
    echo "error: the enable run stopped at $&t_end s"
    quit 1
  end
  write vco_enable.raw
  echo wrote_enable = 1
  quit 0
end

* SINGLE POINT
* The swing still falls after the kick, so amp_v comes from the first peaks after
* 1.6 ns. Eight periods give the same swing as twenty and a frequency within
* 0.3 MHz of it.
if sweep_bench = 0
  save v(outp) v(outn) v(vctrl) i(vsup)
  let t_start = 1.6n
  let t_stop = 3.2n
  tran 3p $&t_stop 0 3p
  let diff = v(outp) - v(outn)
  let span = -1
  meas tran span trig diff val=0 rise=1 td=$&t_start targ diff val=0 rise=9 td=$&t_start
  meas tran v_top max v(outp) from=$&t_start to=$&t_stop
  meas tran v_bottom min v(outp) from=$&t_start to=$&t_stop
  meas tran i_supply avg i(vsup) from=$&t_start to=$&t_stop
  if span <= 0
    echo "error: no 8 periods"
    quit 1
  end
  let freq = 8 / span / 1e9
  let amp = (v_top - v_bottom) / 2
  let idd = -i_supply * 1e3
  if amp < 0.1
    echo "error: no oscillation"
    quit 1
  end
  echo freq_ghz = $&freq
  echo amp_v = $&amp
  echo idd_ma = $&idd
  quit 0
end

* LEVELS
* vctrl holds each level for one dwell, the first also through the start-up interval, and
* ramps to the next in 20 ps.
let count = levels_bench
let lead = lead_bench
let dwell = dwell_bench
let t_stop = lead + count * dwell
let pw = vector(4 * count)
let pw[0] = 0
let pw[1] = vfirst_bench
let k = 1
while k < count
  let pw[4 * k - 2] = lead + k * dwell
  let pw[4 * k - 1] = min(vfirst_bench + (k - 1) * vstep_bench, vlast_bench)
  let pw[4 * k] = lead + k * dwell + 20p
  let pw[4 * k + 1] = min(vfirst_bench + k * vstep_bench, vlast_bench)
  let k = k + 1
end
let pw[4 * count - 2] = t_stop + 1n
let pw[4 * count - 1] = min(vfirst_bench + (count - 1) * vstep_bench, vlast_bench)

* KICK CALIBRATION
* The frequency follows the swing, which relaxes slowly. The kick is therefore
* scaled after every band so that the swing just after it equals the swing 1 ns
* later, and the first band runs once at its first level for that alone. Runs
* shorter than 1.1 ns keep the kick. The kick is printed for later runs.
let flat = vector(4)
let flat[1] = vfirst_bench
let flat[2] = 1u
let flat[3] = vfirst_bench
let kick_pulse = vector(7)
let kick_pulse[1] = kick_bench
let kick_pulse[2] = 20p
let kick_pulse[3] = 20p
let kick_pulse[4] = 20p
let kick_pulse[5] = 40p
let kick_pulse[6] = 1
set kick_value = $&kick_bench
let calibrating = calibrate_bench

* BANDS
* A sweep runs every band of the mask. A search (sweep 2) runs single levels as
* the band search of the logic does, from band 15 down the binary tree, and
* then whichever end of the last bracket it has not yet run.
let mask = bands_bench
let code = 0
let weight = 1
if sweep_bench = 2
  let code = 15
  set low_value = 0
  set high_value = 31
  set tried_value = 0
end
while code < 32
  let chosen = floor(mask / weight) - 2 * floor(mask / (2 * weight))
  if sweep_bench = 2
    let chosen = 1
  end
  if chosen = 1
    * A second transient after an altered pwl stalled at 15 ps, so every band
    * starts from a reset circuit. The reset also drops the save list.
    reset
    if stress_bench = 0
      save v(outp) v(outn) v(vctrl)
    end
    let kick_pulse[1] = $kick_value
    alter @ikick[pulse] = kick_pulse
    alter @vb4[dc] = supply * (floor(code / 16) - 2 * floor(code / 32))
    alter @vb3[dc] = supply * (floor(code / 8) - 2 * floor(code / 16))
    alter @vb2[dc] = supply * (floor(code / 4) - 2 * floor(code / 8))
    alter @vb1[dc] = supply * (floor(code / 2) - 2 * floor(code / 4))
    alter @vb0[dc] = supply * (code - 2 * floor(code / 2))
    let code_array = floor(code / 4)
    alter @va2[dc] = supply * floor(code_array / 4)
    alter @va1[dc] = supply * (floor(code_array / 2) - 2 * floor(code_array / 4))
    alter @va0[dc] = supply * (code_array - 2 * floor(code_array / 2))
    if calibrating = 1
      alter @vtune[pwl] = flat
      tran 3p 1.1n 0 3p
    else
      alter @vtune[pwl] = pw
      tran 3p $&t_stop 0 3p
    end
    let t_end = time[length(time) - 1]
    let t_want = t_stop
    if calibrating = 1
      let t_want = 1.1n
    end
    if t_end < t_want - 1p
      echo "error: the transient of band $&code stopped at $&t_end s"
      quit 1
    end
    let swing = v(outp) - v(outn)
    meas tran swing_kick max swing from=0.1n to=0.3n
    if calibrating = 0
      if sweep_bench = 1
        write vco_b{$&code}.raw
        echo wrote_b{$&code} = 1
      end
    end
    if swing_kick < 0.05
      echo "error: no swing after the kick in band $&code"
      quit 1
    end
    if calibrating + (t_stop > 1.1n) > 0
      meas tran swing_end max swing from=0.8n to=1.1n
      let kick_new = kick_pulse[1] * swing_end / swing_kick
      set kick_value = $&kick_new
    end

    * SEARCH STEP
    if sweep_bench = 2
      if calibrating = 0
        meas tran try_span trig swing val=0 rise=1 td=$&lead targ swing val=0 rise=3 td=$&lead
        let try_freq = 2 / try_span / 1e9
        echo try_b{$&code} = $&try_freq
        let low = $low_value
        let high = $high_value
        let tried = $tried_value + 2^code
        if try_freq > target_bench
          let low = code
        else
          let high = code
        end
        let next = 32
        if high - low > 1
          let next = floor((low + high) / 2)
        else
          if floor(tried / 2^low) - 2 * floor(tried / 2^(low + 1)) = 0
            let next = low
          else
            if floor(tried / 2^high) - 2 * floor(tried / 2^(high + 1)) = 0
              let next = high
            end
          end
        end
        set low_value = $&low
        set high_value = $&high
        set tried_value = $&tried
        set next_value = $&next
      end
    end
    destroy all
    if calibrating = 1
      let calibrating = 0
    else
      if sweep_bench = 2
        let code = $next_value
      else
        let code = code + 1
        let weight = 2 * weight
      end
    end
  else
    let code = code + 1
    let weight = 2 * weight
  end
end
echo kick_a = $kick_value
quit 0
.endc
.end
