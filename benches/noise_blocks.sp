PICTIL noise: .noise of refbuf, the pump, the filter, the ILFD and the prescaler at their operating points
.include header.spice
.include cells.spice
.include coils.spice
.include stdcells.spice

.param case = 1                ; 1 refbuf, 2 pump, 3 filter, 4 ilfd, 5 prescaler
.param vc = 0.6                ; lock vctrl
.param code = 3
.param array = 3
.param fdiv = 3.2e9            ; ILFD output frequency
.param fstart = 1k
.param fstop = 100g
.param perdecade = 5

.csparam case_bench = {case}
.csparam vddv = {vdd}
.csparam fdiv_bench = {fdiv}
.csparam fstart_bench = {fstart}
.csparam fstop_bench = {fstop}
.csparam perdecade_bench = {perdecade}

* SUPPLIES
vsup vdd 0 {vdd}
vaux vdda 0 {vdd}

.if (case == 1)
* REFBUF
* The 50 ohm source is quiet, and the gate is held at the level that puts the
* first stage at vdd/2 through an inductor far above every impedance of the
* band, so the operating point is that of an input crossing. The detector and
* the logic's clock input load the output as in refbuf's own bench.
vsrc src 0 dc 0 ac 1
rsrc src ref_in 50
xrefbuf ref_in ref_out vdd 0 refbuf
lhold xrefbuf.gate gate_set 1meg
vgate gate_set 0 dc {vdd/2}
xpfd ref_out 0 up upb dn dnb hold vdda 0 pfd
xlogic ref_out 0 cparasitic c=5f
.endif

.if (case == 2)
* PUMP
* The pump takes its current from the bias cell as in the loop, so the bias
* noise reaches vctrl through it. Its output sits at the lock vctrl, and the
* noise is the current into that source.
xbias vdd ibias_cp ibias_vco ibias_buf ibias_ilfd ibias_out vmid vdd 0 bias
xlvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlilfd ibias_ilfd ibias_ilfd 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlout ibias_out ibias_out 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
vupc upc 0 {vdd}
rupc upc upi 1k
xbup up upi vdda 0 sg13g2_buf_2
xiup upb upi vdda 0 sg13g2_inv_2
vdnc dnc 0 {vdd}
rdnc dnc dni 1k
xbdn dn dni vdda 0 sg13g2_buf_2
xidn dnb dni vdda 0 sg13g2_inv_2
rhold hold 0 1k
vb2 b2 0 {vdd*floor(code/4)}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
rb2 b2 icp2 1k
rb1 b1 icp1 1k
rb0 b0 icp0 1k
rcph cp_hold 0 1k
rpre pre 0 1k
xcp up upb dn dnb hold ibias_cp icp2 icp1 icp0 cp_hold pre vmid vctrl vdd 0 cp
vvc vcs 0 dc {vc} ac 1
vsense vcs vctrl 0
hout out 0 vsense 1
.endif

.if (case == 3)
* FILTER
* vctrl carries the filter, the varactor pair and the idle pump as in the model's
* filter fit, and is left open: 10 Gohm sets its level. The pump takes its
* current and vmid from the bias cell, as in the loop.
xlpf vctrl vdd 0 lpf
xvar_p vctrl vdd vctrl 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=36 rfmode=1
xvar_n vctrl vdd vctrl 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=36 rfmode=1
xbias vdd ibias ibias_vco ibias_buf ibias_ilfd ibias_out vmid vdd 0 bias
xlvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlilfd ibias_ilfd ibias_ilfd 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlout ibias_out ibias_out 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
rup up 0 1k
rupb upb vdd 1k
rdn dn 0 1k
rdnb dnb vdd 1k
rhold hold 0 1k
ri2 icp2 0 1k
ri1 icp1 vdd 1k
ri0 icp0 vdd 1k
rcph cp_hold 0 1k
rpre pre 0 1k
xcp up upb dn dnb hold ibias icp2 icp1 icp0 cp_hold pre vmid vctrl vdd 0 cp
vlevel level 0 dc {vc} ac 1
rlevel level vctrl 10G
.endif

.if (case == 4)
* ILFD
* vcobuf drives the quad from a quiet tank at vdd and carries outbuf, and the
* prescaler loads the primary. A 1 nF capacitor in series with the sense source
* shorts the primary at the ILFD's frequency, so the noise is the current the
* tank would get. The admittance run then turns the tail off and opens the short.
* The bias cell feeds the three blocks as in the loop, from vdda. Its ILFD output
* has a 1 Tohm path to ground, which the admittance run makes 1 mohm to turn the
* tail off.
vtp tankp 0 dc {vdd} ac 1
vtn tankn 0 dc {vdd}
xbias vdda ibias_cp ibias_vco ibias_buf ibias_ilfd ibias_out vmid vdda 0 bias
xlcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=12u l=0.5u ng=2
xlvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xcvmid vmid 0 cap_cmim w=10u l=10u
rtailoff ibias_ilfd 0 1e12
xbuf tankp tankn buf_p buf_n ibias_buf vdda 0 vcobuf
xout buf_p buf_n lo_p lo_n ibias_out vdda 0 outbuf
xclp lo_p 0 cap_cmim w=11.55u l=11.55u
xcln lo_n 0 cap_cmim w=11.55u l=11.55u
xilfd buf_p buf_n dp dn sp sn tail array2 array1 array0 ibias_ilfd vdd 0 ilfd_core
xxfmr dp dn vdd sp sn tail 0 ilfd_xfmr
va2 array2 0 {vdd*floor(array/4)}
va1 array1 0 {vdd*(floor(array/2) - 2*floor(array/4))}
va0 array0 0 {vdd*(array - 2*floor(array/2))}
xpre dp dn fb vdda 0 prescaler
xcw_fb fb 0 cparasitic c=10f
cshort dp short 1n
vshort short dn 0
hout out 0 vshort 1
iprobe dn dp dc 0 ac 1
.endif

.if (case == 5)
* PRESCALER
* The input is driven from vdd through 100 ohm, about the primary's impedance
* off resonance, and the output of the noise is the self-biased inverter.
vpin pin_s 0 dc {vdd} ac 1
vnin nin_s 0 dc {vdd}
xrp pin_s dp 0 rppd w=2u l=0.5u b=0
xrn nin_s dn 0 rppd w=2u l=0.5u b=0
xpre dp dn fb vdd 0 prescaler
xcw_fb fb 0 cparasitic c=10f
.endif

.control
set noaskquit
set filetype=ascii
* KLU gives wrong .noise results, so the runs keep Sparse
option sparse
let half = vddv / 2

if case_bench = 1
  * Gate level that puts the first stage at vdd/2, from a coarse and a fine sweep
  dc vgate 0 $&vddv 2m
  meas dc coarse when v(xrefbuf.stage1)=$&half cross=1
  let value = coarse - 4m
  set from = $&value
  let value = coarse + 4m
  set to = $&value
  destroy all
  dc vgate $from $to 20u
  meas dc fine when v(xrefbuf.stage1)=$&half cross=1
  set gate_level = $&fine
  destroy all
  alter vgate dc = $gate_level
  op
  let stage1 = v(xrefbuf.stage1)
  echo refbuf_gate_v = $gate_level
  echo refbuf_stage1_v = $&stage1
  destroy all
  noise v(xrefbuf.stage1) vsrc dec $&perdecade_bench $&fstart_bench $&fstop_bench 1
  setplot noise1
  write noise_refbuf.raw
end

if case_bench = 2
  noise v(out) vvc dec $&perdecade_bench $&fstart_bench $&fstop_bench 1
  setplot noise1
  write noise_pump_on.raw
  destroy all
  alter vupc dc = 0
  alter vdnc dc = 0
  noise v(out) vvc dec $&perdecade_bench $&fstart_bench $&fstop_bench 1
  setplot noise1
  write noise_pump_off.raw
end

if case_bench = 3
  noise v(vctrl) vlevel dec $&perdecade_bench $&fstart_bench $&fstop_bench 1
  setplot noise1
  write noise_lpf.raw
end

if case_bench = 4
  noise v(out) vtp dec $&perdecade_bench $&fstart_bench $&fstop_bench 1
  setplot noise1
  write noise_ilfd.raw
  destroy all
  alter rtailoff r = 1e-3
  alter cshort c = 1e-21
  let f_low = 0.99 * fdiv_bench
  let f_high = 1.01 * fdiv_bench
  ac lin 3 $&f_low $&f_high
  let y = 1 / (v(dp) - v(dn))
  let omega = 2 * pi * frequency
  let ilfd_g_s = real(y[1])
  let ilfd_c_f = (imag(y[2]) - imag(y[0])) / (omega[2] - omega[0]) / 2
  if ilfd_g_s <= 0
    echo "error: the ILFD tank shows no loss"
    quit 1
  end
  echo ilfd_g_s = $&ilfd_g_s
  echo ilfd_c_f = $&ilfd_c_f
end

if case_bench = 5
  noise v(xpre.sp) vpin dec $&perdecade_bench $&fstart_bench $&fstop_bench 1
  setplot noise1
  write noise_prescaler.raw
end
echo noise_case = $&case_bench
quit 0
.endc
.end
