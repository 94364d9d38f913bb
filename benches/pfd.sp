pfd testbench
.include header.spice
.include cells.spice
.include stdcells.spice

.param case = 0
.param tskew = 200p
.param fref = 200e6
.param vctrl_hold = 0.6
.param code = 3
.param tstart = {case == 2 ? 0.2n : 1n}
.param tstop = {case == 0 ? 40n : (case == 1 ? 70n : tstart + 1/fref + 1.5n)}
.param tstep = {case == 1 ? 10p : 5p}
.csparam case = {case}
.csparam vhalf = {vdd/2}
.csparam fref = {fref}
.csparam tstart = {tstart}
.csparam tstop = {tstop}
.csparam tstep = {tstep}
.csparam skew = {tskew}
.csparam units = {code + 1}

* SUPPLIES
vsup vdd 0 {vdd}
vsup0 vdd0 0 {vdd}
vaux vaux 0 {vdd}

* REFERENCE AND FEEDBACK CLOCKS
* Case 2 is one short run for the model's fit, with the skew set to zero from outside. It reads
* the second reference cycle, since the first leaves the flip-flops' power-up state, and
* stops 1.5 ns after that cycle starts.
* In case 1 the reference is gated off after five cycles and back on for the
* eleventh, with the gate edges placed half a cycle away from the clock edges.
vclk clk 0 pulse(0 {vdd} {tstart} 100p 100p {0.5/fref-100p} {1/fref})
vfbclk fbclk 0 pulse(0 {vdd} {tstart+tskew} 100p 100p {0.5/fref-100p} {1/fref})
vgate refgate 0 pwl(0 1 {tstart+4.6/fref} 1 {tstart+4.6/fref+10p} {1-case}
+ {tstart+9.6/fref} {1-case} {tstart+9.6/fref+10p} 1)
bref refsrc 0 v = v(clk) * v(refgate)

rref refsrc refin 1k
xbref ref refin vaux 0 sg13g2_buf_1
rfb fbclk fbin 1k
xbfb fb fbin vaux 0 sg13g2_buf_1

* PUMP LOAD
* The pump takes its current and vmid from a bias cell of its own, as in the loop, and the
* other bias outputs sink into diodes of their blocks' size.
.subckt pumpload up upb dn dnb hold vctrl vdd
xbias vdd ibiasm ibias_vco ibias_buf ibias_ilfd ibias_out vmid vdd 0 bias
xlvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlilfd ibias_ilfd ibias_ilfd 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlout ibias_out ibias_out 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
vib ibiasm ibias 0
vicp2 icp2 0 {vdd*floor(code/4)}
vicp1 icp1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vicp0 icp0 0 {vdd*(code - 2*floor(code/2))}
vcphold cp_hold 0 0
vpre pre 0 0
xcp up upb dn dnb hold ibias icp2 icp1 icp0 cp_hold pre vmid vctrl vdd 0 cp
.ends pumpload

* DEVICE UNDER TEST
xdut ref fb up upb dn dnb hold vdd 0 pfd
xload up upb dn dnb hold vctrl vaux pumpload
vvctrl vctrl 0 {vctrl_hold}

* ZERO-SKEW COPY
.if (case == 0)
rref0 clk refin0 1k
xbref0 ref0 refin0 vaux 0 sg13g2_buf_1
rfb0 clk fbin0 1k
xbfb0 fb0 fbin0 vaux 0 sg13g2_buf_1
xdut0 ref0 fb0 up0 upb0 dn0 dnb0 hold0 vdd0 0 pfd
xload0 up0 upb0 dn0 dnb0 hold0 vctrl0 vaux pumpload
vvctrl0 vctrl0 0 {vctrl_hold}
.endif

.control
set num_threads=1
option method=trap
tran $&tstep $&tstop 0 $&tstep

if case = 0
  let t0 = tstart + 5 / fref
  meas tran up_on when v(up)=$&vhalf rise=1 td=$&t0
  meas tran up_off when v(up)=$&vhalf fall=1 td=$&up_on
  meas tran dn_on when v(dn)=$&vhalf rise=1 td=$&t0
  meas tran dn_off when v(dn)=$&vhalf fall=1 td=$&dn_on
  let up_width_ps = 1e12 * (up_off - up_on)
  let dn_width_ps = 1e12 * (dn_off - dn_on)

  meas tran upb_off when v(upb)=$&vhalf fall=1 td=$&t0
  meas tran upb_on when v(upb)=$&vhalf rise=1 td=$&upb_off
  meas tran dnb_off when v(dnb)=$&vhalf fall=1 td=$&t0
  meas tran dnb_on when v(dnb)=$&vhalf rise=1 td=$&dnb_off
  let up_skew_ps = 1e12 * abs(upb_off - up_on)
  if 1e12 * abs(upb_on - up_off) > up_skew_ps
    let up_skew_ps = 1e12 * abs(upb_on - up_off)
  end
  let dn_skew_ps = 1e12 * abs(dnb_off - dn_on)
  if 1e12 * abs(dnb_on - dn_off) > dn_skew_ps
    let dn_skew_ps = 1e12 * abs(dnb_on - dn_off)
  end

  meas tran up0_on when v(up0)=$&vhalf rise=1 td=$&t0
  meas tran up0_off when v(up0)=$&vhalf fall=1 td=$&up0_on
  meas tran dn0_on when v(dn0)=$&vhalf rise=1 td=$&t0
  meas tran dn0_off when v(dn0)=$&vhalf fall=1 td=$&dn0_on
  let reset_ps = 1e12 * (up0_off - up0_on)
  if 1e12 * (dn0_off - dn0_on) < reset_ps
    let reset_ps = 1e12 * (dn0_off - dn0_on)
  end

  * Pump switch turn-on, from the lone up edge to 90 % of Icp into vctrl
  meas tran ibias_avg avg i(v.xload.vib) from=$&tstart to=$&t0
  let icp_on = 0.9 * units * abs(ibias_avg)
  meas tran up_cp_on when i(vvctrl)=$&icp_on rise=1 td=$&up_on
  let pump_on_ps = 1e12 * (up_cp_on - up_on)

  let t1 = t0 + 4 / fref
  meas tran isup avg i(vsup) from=$&t0 to=$&t1
  let pfd_uw = -1e6 * isup * vhalf * 2
  meas tran hold_max max v(hold) from=$&t0 to=$&tstop
  if hold_max > 0.1 * vhalf
    echo "error: hold rose with both clocks running"
  end
  * Reset pulse of 160 to 200 ps and longer than the pump's turn-on, and the skew passed to up
  * and dn within 20 %
  let gain_error = abs(up_width_ps - dn_width_ps - 1e12 * skew) / (1e12 * skew)
  let criterion_met = (reset_ps ge 160) * (reset_ps le 200) * (reset_ps gt pump_on_ps) * (gain_error le 0.2)
  print criterion_met
  print up_width_ps dn_width_ps reset_ps pump_on_ps up_skew_ps dn_skew_ps pfd_uw
end
if case = 2
  let t0 = tstart + 0.9 / fref
  meas tran ref_at when v(ref)=$&vhalf rise=1 td=$&t0
  meas tran fb_at when v(fb)=$&vhalf rise=1 td=$&t0
  meas tran up_on when v(up)=$&vhalf rise=1 td=$&t0
  meas tran up_off when v(up)=$&vhalf fall=1 td=$&up_on
  meas tran dn_on when v(dn)=$&vhalf rise=1 td=$&t0
  meas tran dn_off when v(dn)=$&vhalf fall=1 td=$&dn_on
  let up_delay_ps = 1e12 * (up_on - ref_at)
  let dn_delay_ps = 1e12 * (dn_on - fb_at)
  let up_width_ps = 1e12 * (up_off - up_on)
  let dn_width_ps = 1e12 * (dn_off - dn_on)
  * Time with both pulses high, over which both pump sources reach vctrl
  let both_on = max(up_on, dn_on)
  let both_off = min(up_off, dn_off)
  let overlap_ps = 1e12 * (both_off - both_on)
  print up_delay_ps dn_delay_ps up_width_ps dn_width_ps overlap_ps
end
if case = 1
  meas tran fb_second when v(fb)=$&vhalf rise=7
  meas tran hold_on when v(hold)=$&vhalf rise=1
  let hold_after_ns = 1e9 * (hold_on - fb_second)
  if hold_after_ns < 0
    echo "error: hold rose before the second fb edge with no ref"
  end

  meas tran ref_back when v(ref)=$&vhalf rise=6
  let ta = hold_on + 0.5n
  let tb = ref_back - 0.1n
  meas tran hold_v avg v(hold) from=$&ta to=$&tb
  meas tran icp_avg avg i(vvctrl) from=$&ta to=$&tb
  let icp_hold_ua = 1e6 * icp_avg
  meas tran fb_first when v(fb)=$&vhalf rise=6
  let tc = fb_first + 0.5n
  let td = fb_second - 0.1n
  meas tran icp_open avg i(vvctrl) from=$&tc to=$&td
  let icp_open_ua = 1e6 * icp_open

  meas tran hold_off when v(hold)=$&vhalf fall=1 td=$&ref_back
  let hold_clear_ns = 1e9 * (hold_off - ref_back)
  let te = hold_off + 0.2n
  meas tran hold_late max v(hold) from=$&te to=$&tstop
  if hold_late > 0.1 * vhalf
    echo "error: hold came back after the reference returned"
  end
  print hold_after_ns hold_v icp_hold_ua icp_open_ua hold_clear_ns

  * Pump held within 1 ns of the second lone fb edge, and released within 1 ns of the reference
  let held = (hold_after_ns gt 0) * (hold_after_ns lt 1) * (abs(icp_hold_ua) lt 1)
  let criterion_met = held * (hold_v gt 1.8 * vhalf) * (hold_clear_ns lt 1)
  print criterion_met
end
.endc
.end
