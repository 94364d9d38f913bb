PICTIL reference spur testbench
.include header.spice
.include cells.spice
.include stdcells.spice

.param vc0 = 0.6
.param code = 3

* SEARCH
.param skew = 0
.param offset = 3p
.param gain = 330u
.param hold = 10
.param seek = 2
.param settle = 5
.param approach = 4
.param count = 2
.param extra = 3
.param miss = 1p
.param before = 1.5n
.param after = 3.5n

* TIME STEP
.param edgetol = 1
.param edgechg = 1e-16
.param settletol = 7
.param settlechg = 1e-16
.param window = 1.4n
.param tmax = 50p

.param tfb0 = 2.7n
.param tstop = {(hold + seek + settle + (1 + extra)*approach + (3 + extra)*count)*5n + 1.5n}

.csparam vddv = {vdd}
.csparam skewv = {skew}
.csparam offsetv = {offset}
.csparam gainv = {gain}
.csparam holdc = {hold}
.csparam seekc = {seek}
.csparam settlec = {settle}
.csparam approachc = {approach}
.csparam countc = {count}
.csparam extrac = {extra}
.csparam missv = {miss}
.csparam beforev = {before}
.csparam afterv = {after}
.csparam edgetolv = {edgetol}
.csparam edgechgv = {edgechg}
.csparam settletolv = {settletol}
.csparam settlechgv = {settlechg}
.csparam tfb0v = {tfb0}
.csparam windowv = {window}

* SUPPLIES
vsup vdd 0 {vdd}
vpll vdd vddpll 0

* REFERENCE
vrefs refs 0 sin(0 0.4 200meg)
rrefs refs ref_in 50
xrefbuf ref_in ref vddpll 0 refbuf
xcw_ref ref 0 cparasitic c=5f

* FEEDBACK CLOCK
* The prescaler's output stage gives the edge the detector sees in the loop.
* Its load is the route and the clock gates of div2 (about 3 fF), which are not
* among the bench's cells.
vfbs fbs 0 pulse(0 {vdd} {tfb0 + skew} 50p 50p 2.45n 5n)
rfbs fbs fb_in 1k
xfb1n fb_mid fb_in 0 0 sg13_lv_nmos w=0.5u l=0.13u
xfb1p fb_mid fb_in vddpll vddpll sg13_lv_pmos w=1u l=0.13u
xfb2n fb fb_mid 0 0 sg13_lv_nmos w=2u l=0.13u
xfb2p fb fb_mid vddpll vddpll sg13_lv_pmos w=4u l=0.13u
xcw_fb fb 0 cparasitic c=13f

* DETECTOR AND PUMP
xpfd ref fb up upb dn dnb hold vddpll 0 pfd
xcp up upb dn dnb hold ibias_cp icp2 icp1 icp0 cp_hold pre vmid vctrl_cp vddpll 0 cp
vqnet vctrl_cp vctrl 0

* BIAS
* The pump takes its current and vmid from the bias cell, as in the loop. The
* other outputs sink into diodes of their blocks' input size.
xbias vddpll ibias_cp ibias_vco ibias_buf ibias_ilfd ibias_out vmid vddpll 0 bias
xlvco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlilfd ibias_ilfd ibias_ilfd 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xlout ibias_out ibias_out 0 0 sg13_lv_nmos w=8u l=0.5u ng=2
xcw_icp ibias_cp 0 cparasitic c=20f

* CODES
vb2 b2 0 {vdd*floor(code/4)}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
rb2 b2 icp2 1k
rb1 b1 icp1 1k
rb0 b0 icp0 1k
rpre pre 0 1k

* PUMP HOLD
* The pump is held while the reference buffer's coupling capacitor charges, so
* the wide skew of the first cycles never reaches vctrl.
vhold holds 0 pwl(0 {vdd} {hold*5n} {vdd} {hold*5n + 50p} 0)
rcph holds cp_hold 1k

* LOOP FILTER
xlpf vctrl vdd 0 lpf

* VARACTOR LOAD
* The varactors of the vco, coupled to the tank as in the cell, with the tank
* at its dc level. The low band's pass switches are off at the lock bands and are
* left out.
xcc_hp vdd var_hp cap_cmim w=13.8u l=13.8u
xcc_hn vdd var_hn cap_cmim w=13.8u l=13.8u
xra_hp vdd var_hp 0 rppd w=2u l=3.1u b=0
xra_hn vdd var_hn 0 rppd w=2u l=3.1u b=0
xvar_hp vctrl var_hp vctrl 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=38 rfmode=1
xvar_hn vctrl var_hn vctrl 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=38 rfmode=1
xcc_lp vdd var_lp cap_cmim w=8.7u l=8.7u
xcc_ln vdd var_ln cap_cmim w=8.7u l=8.7u
xra_lp vdd var_lp 0 rppd w=2u l=7.5u b=0
xra_ln vdd var_ln 0 rppd w=2u l=7.5u b=0
xvar_lp vctrl var_lp vctrl 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=8 rfmode=1
xvar_ln vctrl var_ln vctrl 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=8 rfmode=1

.ic v(vctrl)={vc0} v(xlpf.zero)={vc0}

.tran {tmax} {tstop} 0 {tmax}

.control
set noaskquit
save v(ref) v(fb) v(up) v(dn) v(vctrl) i(vqnet) v(hold)
let period = 5n
let half = vddv / 2

* CYCLE PLAN
* Cycle 0 is the last held cycle and places the feedback edge. The pump first
* runs a few cycles at the skew asked for, which place a second skew a little
* off the zero. The pump settles there, placed once more after the first of
* those cycles, and the last cycles are measured. It then moves to the zero
* estimated from them, settles again and the last cycles are measured. While
* those miss the zero of the line through every measured skew by more than
* miss, the pump moves on to that zero, at most extra times.
let second = 1 + seekc + countc
let third = second + settlec + countc
let stage = approachc + countc
let fourth = third + stage
let final = fourth + extrac * stage
let last = fourth
let measured = vector(final + 1) * 0
let tight = vector(final + 1) * 0
let k = second - countc
while k < second
  let measured[k] = 1
  let k = k + 1
end
let finish = third
while finish <= final
  let k = finish - countc
  while k < finish
    let measured[k] = 1
    let tight[k] = 1
    let k = k + 1
  end
  let finish = finish + stage
end
let skews = 1
let value = holdc - 1 + third - countc
echo cycle_$&skews = $&value
let skews = 2
let value = holdc - 1 + fourth - countc
echo cycle_$&skews = $&value

* HOLD
let ahead = (holdc - 1) * period
stop when time > $&ahead
run
delete all
meas tran holdmax max v(hold) from=10n to=$&ahead
if holdmax > 0.5
  echo error: missing-reference guard fired
  quit 1
end
meas tran tref when v(ref)=$&half rise=last
let refnext = tref + period
let delay = tfb0v + skewv
let target = skewv
let skewsum = 0
let chargesum = 0
let fitn = 0
let fitskew = 0
let fitcharge = 0
let fitsquare = 0
let fitproduct = 0
let refmoved = tref
let moved = 0
let refprev = tref
let skewprev = 0
let split = windowv - 100p

* PUMP CYCLES
* The edges of each cycle run at tighter truncation limits, from just ahead of
* the earlier clock edge until the pump currents have settled, and the rest at
* the default limits. ngspice keeps one maximum step for a whole run, and a
* 2 ps limit over whole cycles would cost five times as much.
let k = 0
while k < last
  let cycle = holdc - 1 + k
  let start = refnext - 150p
  let stop = refnext + windowv
  if target < 0
    let start = start + target
  else
    let stop = stop + target
  end
  stop when time > $&start
  resume
  delete all

  * SOURCE CURRENTS
  * Between pulses the pump steers both currents into its dump node, so the
  * cascodes of the up and down sources carry the full currents at vctrl.
  if k = last - 1
    let iup = 0
    foreach dev xpuc xpuc0 xpuc1 xpuc2
      let iup = iup + abs(@n.xcp.{$dev}.nsg13_lv_pmos[ids])
    end
    let idn = 0
    foreach dev xndc xndc0 xndc1 xndc2
      let idn = idn + abs(@n.xcp.{$dev}.nsg13_lv_nmos[ids])
    end
    let value = 1e6 * iup
    echo iup_ua = $&value
    let value = 1e6 * idn
    echo idn_ua = $&value
  end

  if tight[k] > 0
    option trtol=$&edgetolv chgtol=$&edgechgv
  else
    option trtol=$&settletolv chgtol=$&settlechgv
  end
  stop when time > $&stop
  resume
  delete all
  option trtol=7 chgtol=1e-14
  meas tran tref when v(ref)=$&half rise=last
  meas tran tfb when v(fb)=$&half rise=last
  let fbpath = tfb - (cycle * period + delay)
  let refnext = tref + period
  let skewnow = tfb - tref

  * NET CHARGE
  * Each cycle's charge is the trapezoid integral over the bench's own window
  * about the reference edge (before and after). meas integ is not used,
  * because it switches to Simpson's rule on runs of equal steps and was up to
  * 0.35 fC off at the pump's edges. The window of a skew's last cycle is still
  * open when the pump moves, so its end is taken from the cycle before, which
  * agrees to about 0.002 fC.
  if measured[k] > 0
    let qsum = integ(i(vqnet))
    let closed = 0
    let closedskew = vector(2)
    let closedcharge = vector(2)
    let closedtight = vector(2)
    if measured[k - 1] > 0
      let from = refprev - beforev
      let to = refprev + afterv
      meas tran qfrom find qsum at=$&from
      meas tran qto find qsum at=$&to
      let closedskew[closed] = skewprev
      let closedcharge[closed] = qto - qfrom
      let closedtight[closed] = tight[k - 1]
      let closed = closed + 1
    end
    if measured[k + 1] = 0
      let from = tref - beforev
      let to = tref + split
      meas tran qfrom find qsum at=$&from
      meas tran qto find qsum at=$&to
      let qcycle = qto - qfrom
      let from = refprev + split
      let to = refprev + afterv
      meas tran qfrom find qsum at=$&from
      meas tran qto find qsum at=$&to
      let closedskew[closed] = skewnow
      let closedcharge[closed] = qcycle + qto - qfrom
      let closedtight[closed] = tight[k]
      let closed = closed + 1
    end

    * sums for each skew, and for the line through every tight cycle in ps and fC
    let j = 0
    while j < closed
      let skewcycle = closedskew[j]
      let qcycle = closedcharge[j]
      let skewsum = skewsum + skewcycle
      let chargesum = chargesum + qcycle
      let x = 1e12 * skewcycle
      let y = 1e15 * qcycle
      echo charge at $&x ps: $&y fC
      if closedtight[j] > 0
        let fitn = fitn + 1
        let fitskew = fitskew + x
        let fitcharge = fitcharge + y
        let fitsquare = fitsquare + x * x
        let fitproduct = fitproduct + x * y
      end
      let j = j + 1
    end
  end
  let refprev = tref
  let skewprev = skewnow

  * NEXT SKEW
  * The second skew lies offset below or above the zero, on the side where the
  * pump already is, so the step to it stays short.
  let move = 0
  if k = 0
    let move = 1
  end
  if k = second - 1
    let skewnow = skewsum / countc
    let zero = skewnow - chargesum / countc / gainv
    let target = zero - offsetv
    if skewnow > zero
      let target = zero + offsetv
    end
    let move = 1
  end

  * The drift of the first cycles after the hold falls too fast to foresee, so
  * the second skew is placed once more after its first cycle.
  if k = second
    let move = 1
  end

  * A second skew that already lies within half the offset of the zero gives
  * too short a line, so the pump then moves the offset away from it instead,
  * and the check below sends it on to the zero.
  if k = third - 1
    let skewnow = skewsum / countc
    let chargenow = chargesum / countc
    let target = skewnow - chargenow / gainv
    if abs(target - skewnow) < offsetv / 2
      let target = skewnow + offsetv
      if chargenow > 0
        let target = skewnow - offsetv
      end
    end
    let value = 1e12 * target
    echo zero_skew_ps = $&value
    let move = 1
  end

  * The zero lies the line's slope away from the last skew, as the bench takes
  * it, and the pump moves there while the last skew misses it.
  if k = last - 1
    if k > third - 1
      let slope = (fitn * fitproduct - fitskew * fitcharge) / (fitn * fitsquare - fitskew * fitskew)
      if slope <= 0
        echo error: net charge does not rise with skew
        quit 1
      end
      let skewnow = 1e12 * skewsum / countc
      let chargenow = 1e15 * chargesum / countc
      let zero = 1e-12 * (skewnow - chargenow / slope)
      if abs(chargenow) / slope > 1e12 * missv
        if last < final
          let target = zero
          let last = last + stage
          let skews = skews + 1
          let value = holdc - 1 + last - countc
          echo cycle_$&skews = $&value
          let value = 1e12 * target
          echo zero_skew_ps = $&value
          let move = 1
        end
      end
    end
  end

  * The reference buffer still drifts later by a few hundredths of a
  * picosecond a cycle, and the drift decays, so half of the rate since the
  * last move is carried over to the middle of the next measured cycles.
  if move > 0
    let skewsum = 0
    let chargesum = 0
    let ahead = 0
    if k > second
      let drift = (tref - refmoved) / (k - moved) - period
      let ahead = drift * (settlec + countc / 2) / 2
    end
    let refmoved = tref
    let moved = k
    let delay = refnext + ahead + target - fbpath - (cycle + 1) * period
    alter @vfbs[pulse] = [ 0 $&vddv $&delay 50p 50p 2.45n 5n ]
  end
  let k = k + 1
end

* END OF THE LAST CHARGE WINDOW
let stop = tref + 3.6n
stop when time > $&stop
resume
wrdata spur.txt v(ref) v(fb) v(up) v(dn) v(vctrl) i(vqnet)
quit 0
.endc
.end
