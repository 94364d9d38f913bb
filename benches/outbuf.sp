outbuf testbench: vcobuf-like drive, 200 fF mixer load a side
.include header.spice
.include cells.spice

.param fin = 6.4e9
.param vin = 0.3
.param vcm = 0.9
.param sweep = 0
.param cycles = 64
.param window = 8
.csparam fin = {fin}
.csparam vin = {vin}
.csparam sweep = {sweep}
.csparam cycles = {cycles}
.csparam window = {window}
.csparam vddval = {vdd}

* SUPPLIES
vsup vdd 0 {vdd}
vbias_sup vdd_bias 0 {vdd}

* BIAS
* The bias cell feeds outbuf as in the loop, from its own supply so that idd counts
* outbuf alone. Its other outputs sink into the reference diodes of their cells.
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias en ibias_cp ibias_vco ibias_buf ibias_ilfd ibias vmid vdd_bias 0 bias
xlcp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=12u l=0.5u ng=2
xlvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xlbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xlilfd ibias_ilfd ibias_ilfd 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xcvmid vmid 0 cap_cmim w=10u l=10u
xcw_iout ibias 0 cparasitic c=20f

* VCOBUF-LIKE SOURCE
vsrcp srcp 0 dc {vcm} sin({vcm} {vin} {fin})
vsrcn srcn 0 dc {vcm} sin({vcm} {-vin} {fin})
rsrcp srcp inp 200
rsrcn srcn inn 200

* DEVICE UNDER TEST
xdut inp inn lop lon ibias vdd 0 outbuf

* MIXER LOAD
xclp lop 0 cap_cmim w=11.55u l=11.55u
xcln lon 0 cap_cmim w=11.55u l=11.55u

.control
set num_threads=1
option method=trap
let pass = 1

* OPERATING POINTS
let run_count = 1
if sweep > 0
  let run_count = 6
end
let freq_list = vector(6)
let vin_list = vector(6)
let freq_list[0] = fin
let vin_list[0] = vin
let freq_list[1] = 6.25e9
let vin_list[1] = vin
let freq_list[2] = 6.55e9
let vin_list[2] = vin
let freq_list[3] = 6.25e9
let vin_list[3] = 0.2
let freq_list[4] = 6.4e9
let vin_list[4] = 0.2
let freq_list[5] = 6.55e9
let vin_list[5] = 0.2

let index = 0
let least_swing = 10
while index < run_count
  let f = freq_list[index]
  let a = vin_list[index]
  alterparam fin = $&f
  alterparam vin = $&a
  reset
  let tstep = 1 / (50 * f)
  let tstop = cycles / f
  tran $&tstep $&tstop 0 $&tstep
  linearize

  * MEASUREMENT WINDOW
  let inside = time gt (tstop - window / f)
  let before = (time gt (tstop - 2 * window / f)) * (1 - inside)
  let outside = 1 - inside
  let count = mean(inside)
  let diff = v(lop) - v(lon)
  let swing = vecmax(diff * inside - 10 * outside) - vecmin(diff * inside + 10 * outside)
  let idd = -mean(i(vsup) * inside) / count
  let drift = abs(mean(v(lop) * inside) / count - mean(v(lop) * before) / mean(before))

  * INPUT ADMITTANCE
  let w = 2 * pi * f
  let c = cos(w * time) * inside
  let s = sin(w * time) * inside
  let current = (v(srcp) - v(inp)) / 200
  let vc = mean(v(inp) * c)
  let vs = mean(v(inp) * s)
  let ic = mean(current * c)
  let is = mean(current * s)
  let cin = (vs * ic - vc * is) / (vc^2 + vs^2) / w

  * NODE SPAN
  * Highest minus lowest node voltage in the cell, an upper bound on every VGS, VGD and VDS.
  let top = vddval
  let bottom = 0
  foreach node lop lon xdut.gate_p xdut.gate_n xdut.tail xdut.pre_p xdut.pre_n xdut.mid_p xdut.mid_n xdut.mid_ngate_p xdut.mid_pgate_p xdut.mid_ngate_n xdut.mid_pgate_n xdut.drv_ngate_p xdut.drv_pgate_p xdut.drv_ngate_n xdut.drv_pgate_n
    let node_max = vecmax(v($node) * inside - 10 * outside)
    let node_min = vecmin(v($node) * inside + 10 * outside)
    if node_max > top
      let top = node_max
    end
    if node_min < bottom
      let bottom = node_min
    end
  end
  let span = top - bottom

  if index = 0
    let swing_vpp = swing
    let idd_ma = idd * 1e3
    let power_mw = idd * vddval * 1e3
    let cin_ff = cin * 1e15
    let node_span_v = span
    let settle_mv = drift * 1e3
    print swing_vpp idd_ma power_mw cin_ff node_span_v settle_mv
  end
  set result{$&index} = "$&swing"
  if swing lt least_swing
    let least_swing = swing
  end
  if swing le 0 or swing gt 5 or idd le 0 or cin le 0 or drift gt 0.002 or span gt 1.65
    let pass = 0
  end
  let index = index + 1
end

* SWEEP
if sweep > 0
  let swing_6g25_vin0p3 = $result1
  let swing_6g55_vin0p3 = $result2
  let swing_6g25_vin0p2 = $result3
  let swing_6g40_vin0p2 = $result4
  let swing_6g55_vin0p2 = $result5
  print swing_6g25_vin0p3 swing_6g55_vin0p3 swing_6g25_vin0p2 swing_6g40_vin0p2 swing_6g55_vin0p2
end

* At least 0.8 Vpp differential at every point run
let criterion_met = least_swing ge 0.8
echo "least_swing = $&least_swing"
echo "criterion_met = $&criterion_met"

if pass = 0
  echo "error: outbuf measurement out of range"
  quit 1
end
quit 0
.endc
.end
