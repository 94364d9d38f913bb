PICTIL charge pump testbench
.include header.spice
.include cells.spice
.include stdcells.spice

.param vc = 0.6
.param code = 3
.param sweep = 0
.param upon = 0
.param dnon = 0
.param holdon = 0
.param fit = 0
.param preon = 0
.csparam vddv = {vdd}
.csparam sweepon = {sweep}
.csparam fiton = {fit}

* SUPPLY
vsup vdd 0 {vdd}
vcell vdd vddcp 0

* BIAS
* The pump takes its current and vmid from the bias cell, as in the loop, so that Icp follows
* the bandgap and the rppd corner. The other outputs sink into diodes of their blocks' size.
xbias vdd ibiasm ibias_vco ibias_buf ibias_ilfd ibias_out vmid vdd 0 bias
xlvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlilfd ibias_ilfd ibias_ilfd 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlout ibias_out ibias_out 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
vib ibiasm ibias 0

* LOGIC DRIVE
vupc upc 0 {vdd*upon}
rupc upc upi 1k
xbup up upi vdd 0 sg13g2_buf_2
xiup upb upi vdd 0 sg13g2_inv_2
vdnc dnc 0 {vdd*dnon}
rdnc dnc dni 1k
xbdn dn dni vdd 0 sg13g2_buf_2
xidn dnb dni vdd 0 sg13g2_inv_2
vholdc holdc 0 {vdd*holdon}
rholdc holdc holdi 1k
xbhold hold holdi vdd 0 sg13g2_buf_1

* CODES AND PRECHARGE
vb2 b2 0 {vdd*floor(code/4)}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
rb2 b2 icp2 1k
rb1 b1 icp1 1k
rb0 b0 icp0 1k
rcph cp_hold 0 1k
vpre prec 0 {vdd*preon}
rpre prec pre 1k

* CONTROL VOLTAGE
vvc vcs 0 {vc}
rsense vcs vctrl 10

xcp up upb dn dnb hold ibias icp2 icp1 icp0 cp_hold pre vmid vctrl vddcp 0 cp

.control
set noaskquit

* MODEL FIT
* With fit = 1 the deck runs only what the model takes: the up and down currents of the loaded
* code from 0 V to vdd, the signed leakage into vctrl with hold, and the precharge resistance to
* vmid. The sources are altered in place, because every reset parses the kit's models again.
* Each analysis starts a plot of its own, so values that cross analyses are kept in shell
* variables.
if fiton > 0
  let value = vddv / 2 + 0.05
  set above = $&value
  let value = vddv / 2 - 0.05
  set below = $&value
  let value = vddv / 2
  set middle = $&value
  alter vholdc dc = 0
  alter vpre dc = 0
  foreach side up dn
    alter vupc dc = 0
    alter vdnc dc = 0
    alter v{$side}c dc = $&vddv
    dc vvc 0 $&vddv 0.05
    let shape = abs(i(vvc))
    let volts = v(vcs)
    let k = 0
    while k < length(shape)
      let millivolt = floor(volts[k] * 1000 + 0.5)
      let value = 1e6 * shape[k]
      echo fit_{$side}_v{$&millivolt}_ua = $&value
      let k = k + 1
    end
  end

  alter vupc dc = 0
  alter vdnc dc = 0
  alter vholdc dc = $&vddv
  alter vvc dc = $middle
  op
  let value = 1e9 * i(vvc)
  echo fit_leak_na = $&value

  alter vholdc dc = 0
  alter vpre dc = $&vddv
  dc vvc $below $above 0.1
  let current = i(vvc)
  let volts = v(vcs)
  let last = length(current) - 1
  let value = -(volts[last] - volts[0]) / (current[last] - current[0])
  echo fit_rpre_ohm = $&value
  quit 0
end

* IDLE AND POWER
op
let value = 1e6 * i(vib)
set ibias_ua = $&value
let value = 1e6 * i(vcell) * vddv
set power_uw = $&value

* CURRENTS AT VC
alterparam upon = 1
reset
op
let value = 1e6 * i(vvc)
set iup_ua = $&value
alterparam upon = 0
alterparam dnon = 1
reset
op
let value = -1e6 * i(vvc)
set idn_ua = $&value

* LEAKAGE WITH HOLD
alterparam holdon = 1
reset
op
let value = 1e9 * abs(i(vvc))
set leak_dn = $&value
alterparam dnon = 0
alterparam upon = 1
reset
op
let leak_up = 1e9 * abs(i(vvc))
let ileak_na = $leak_dn
if leak_up > ileak_na
  let ileak_na = leak_up
end
let iup_ua = $iup_ua
let idn_ua = $idn_ua
let ibias_ua = $ibias_ua
let power_uw = $power_uw
let mismatch_pct = 200 * (iup_ua - idn_ua) / (iup_ua + idn_ua)
alterparam holdon = 0
alterparam upon = 0

if iup_ua < 10 or idn_ua < 10
  echo error: pump current missing
  quit 1
end
if ibias_ua < 50
  echo error: bias current missing
  quit 1
end

echo ibias_ua = $&ibias_ua
echo iup_ua = $&iup_ua
echo idn_ua = $&idn_ua
echo mismatch_pct = $&mismatch_pct
echo ileak_na = $&ileak_na
echo power_uw = $&power_uw

* SWEEP OF VCTRL
if sweepon > 0
  let value = vddv - 0.3
  set vtop = $&value
  alterparam upon = 1
  reset
  dc vvc 0.3 $vtop 0.01
  let sweep_up = i(vvc)
  set upplot = $curplot
  alterparam upon = 0
  alterparam dnon = 1
  reset
  dc vvc 0.3 $vtop 0.01
  let sweep_dn = -i(vvc)
  let sweep_mis = 200 * ({$upplot}.sweep_up - sweep_dn) / ({$upplot}.sweep_up + sweep_dn)
  if length(sweep_mis) < 50
    echo error: vctrl sweep incomplete
    quit 1
  end
  let worst_mismatch_pct = vecmax(abs(sweep_mis))
  let iup_min_ua = 1e6 * vecmin({$upplot}.sweep_up)
  let idn_min_ua = 1e6 * vecmin(sweep_dn)
  echo worst_mismatch_pct = $&worst_mismatch_pct
  echo iup_min_ua = $&iup_min_ua
  echo idn_min_ua = $&idn_min_ua

  * Code 3 within 5 % of four times ibias over the whole sweep
  let icp_min_ua = iup_min_ua
  if idn_min_ua < icp_min_ua
    let icp_min_ua = idn_min_ua
  end
  let icp_max_ua = 1e6 * vecmax({$upplot}.sweep_up)
  if 1e6 * vecmax(sweep_dn) > icp_max_ua
    let icp_max_ua = 1e6 * vecmax(sweep_dn)
  end
  let criterion_met = (icp_min_ua ge 3.8 * $ibias_ua) * (icp_max_ua le 4.2 * $ibias_ua)
  echo icp_max_ua = $&icp_max_ua
  echo criterion_met = $&criterion_met
end
quit 0
.endc
.end
