PICTIL reference spur testbench
.include header.spice
.include cells.spice
.include coils.spice
.include stdcells.spice

.param tskew = 0
.param vc0 = 0.6
.param withvco = 1
.param code = 3
.param band = 16
.param tmax = 50p
.param tfb0 = 210p
.csparam vddv = {vdd}
.csparam vcoon = {withvco}
.csparam stepv = {withvco > 0 ? 3e-12 : tmax}

* SUPPLIES
vsup vdd 0 {vdd}
vaux aux 0 {vdd}
vpll vdd vddpll 0

* REFERENCE
vrefs refs 0 sin(0 0.4 200meg)
rrefs refs ref_in 50
xrefbuf ref_in ref vddpll 0 refbuf

* FEEDBACK CLOCK
vfbs fbs 0 pulse(0 {vdd} {2.5n + tfb0 + tskew} 50p 50p 2.45n 5n)
rfbs fbs fbi 1k
xfbbuf fb fbi aux 0 sg13g2_buf_2

* DETECTOR AND PUMP
xpfd ref fb up upb dn dnb hold vddpll 0 pfd
xcp up upb dn dnb hold ibias_cp icp2 icp1 icp0 cp_hold pre vmid vctrl_cp vddpll 0 cp
vqnet vctrl_cp vctrl 0

* PUMP BIAS AND CODES
iref pref 0 75u
xpm1 pref pref aux aux sg13_lv_pmos w=48u l=0.5u ng=8
xpm2 ibias_cp pref aux aux sg13_lv_pmos w=48u l=0.5u ng=8
vb2 b2 0 {vdd*floor(code/4)}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
rb2 b2 icp2 1k
rb1 b1 icp1 1k
rb0 b0 icp0 1k
rcph cp_hold 0 1k
rpre pre 0 1k
vvmid vmidc 0 {vdd/2}
rvmid vmidc vmid 10k

* LOOP FILTER
xlpf vctrl vdd 0 lpf

* VCO OR ITS VARACTOR
.if (withvco > 0)
xvco outp outn vctrl band4 band3 band2 band1 band0 ibias_vco lp ln vdd 0 vco
xcoil lp ln vdd 0 vco_coil
iref_vco prefv 0 50u
xpv1 prefv prefv aux aux sg13_lv_pmos w=4u l=0.5u ng=2
xpv2 ibias_vco prefv aux aux sg13_lv_pmos w=4u l=0.5u ng=2
vb4 s4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vb3 s3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vbb2 s2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vbb1 s1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vbb0 s0 0 {vdd*(band - 2*floor(band/2))}
rs4 s4 band4 1k
rs3 s3 band3 1k
rs2 s2 band2 1k
rs1 s1 band1 1k
rs0 s0 band0 1k
ikick outp 0 pulse(0 3m 20p 20p 20p 40p 1)
.else
* The varactor pair of the vco, with its gates at the tank's DC level.
xvar_p vctrl vdd vctrl 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=36 rfmode=1
xvar_n vctrl vdd vctrl 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=36 rfmode=1
.endif

.ic v(vctrl)={vc0} v(xlpf.zero)={vc0}

.control
set noaskquit
save v(vctrl) i(vqnet) i(vpll) v(hold) v(ref) v(fb)
if vcoon > 0
  save v(outp)
end
tran $&stepv 100n

* LAST TEN CYCLES
meas tran qnet integ i(vqnet) from=50n to=100n
meas tran ipll avg i(vpll) from=50n to=100n
meas tran vavg avg v(vctrl) from=50n to=100n
meas tran holdmax max v(hold) from=10n to=100n
let half = vddv / 2
meas tran tref when v(ref)=$&half rise=last
meas tran tfb when v(fb)=$&half rise=last
if holdmax > 0.5
  echo error: missing-reference guard fired
  quit 1
end
if vcoon > 0
  meas tran tcycles trig v(outp) val=$&vddv rise=1 td=90n targ v(outp) val=$&vddv rise=21 td=90n
  let value = 20 / tcycles / 1e9
  set vco_ghz = "$&value"
end

let value = qnet / 10 * 1e15
set qnet_fc = "$&value"
let value = 1e6 * ipll * vddv
set power_uw = "$&value"
set vctrl_v = "$&vavg"
let value = 1e12 * (tfb - tref)
set skew_ps = "$&value"

* RIPPLE WITHOUT DRIFT
linearize v(vctrl)
let t = time
let vc = v(vctrl)
let first = length(t) - 1 - floor(50e-9 / stepv)
let total = length(t) - 1
let tw = t[first, total]
let vw = vc[first, total]
let tmean = mean(tw)
let vmean = mean(vw)
let slope = mean((tw - tmean) * (vw - vmean)) / mean((tw - tmean) * (tw - tmean))
let resid = vw - vmean - slope * (tw - tmean)
let re = 2 * mean(resid * cos(2 * pi * 200e6 * tw))
let im = 2 * mean(resid * sin(2 * pi * 200e6 * tw))
let ripple_mv = 1e3 * sqrt(re * re + im * im)
let drift_mv = 1e3 * slope * 5e-9
echo qnet_fc = $qnet_fc
echo ripple_mv = $&ripple_mv
echo vctrl_v = $vctrl_v
echo drift_mv = $&drift_mv
echo skew_ps = $skew_ps
if vcoon > 0
  echo vco_ghz = $vco_ghz
end
echo power_uw = $power_uw
quit 0
.endc
.end
