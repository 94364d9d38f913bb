PICTIL prescaler testbench

.include header.spice
.include cells.spice
.include stdcells.spice

.param fin = 3.2e9
.param vin = 0.5
.param sweep = 0
.param start = 2748
.param tsettle = 4n

* SUPPLIES
* The flip-flops that stand in for the pfd and the logic have their own supply,
* so idd_ma is the prescaler and div2 together.
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* ILFD PRIMARY
vsp srcp 0 dc {vdd} sin({vdd} {vin} {fin} 0 0 0)
vsn srcn 0 dc {vdd} sin({vdd} {vin} {fin} 0 0 180)
rsp srcp dp 200
rsn srcn dn 200
cdp dp 0 25f
cdn dn 0 25f

* DIVIDERS
xpre dp dn fb vdd 0 prescaler
xdiv fb fbclk vdd 0 div2

* LOADS
xpfd pfd_q pfd_qn fb pfd_qn vdd_logic vdd_logic 0 sg13g2_dfrbp_1
xlogic logic_q logic_qn fbclk logic_qn vdd_logic vdd_logic 0 sg13g2_dfrbp_1

* POWER-UP STATE
* Each bit of start sets one dynamic node of the ripple chain high or low at t = 0,
* because a TSPC chain has no reset and must leave any state it wakes up in.
.func bit(n) {vdd*(floor(start/2**n) - 2*floor(start/2**(n+1)))}
.ic v(xpre.q1)={bit(0)} v(xpre.b1)={bit(1)} v(xpre.a1)={bit(2)}
.ic v(xpre.q2)={bit(3)} v(xpre.b2)={bit(4)} v(xpre.a2)={bit(5)}
.ic v(xpre.q3)={bit(6)} v(xpre.b3)={bit(7)} v(xpre.a3)={bit(8)}
.ic v(xpre.q4)={bit(9)} v(xpre.b4)={bit(10)} v(xpre.a4)={bit(11)}
.ic v(xdiv.q)={bit(12)} v(xdiv.b)={bit(13)} v(xdiv.a)={bit(14)}

.csparam fnom = {fin}
.csparam vnom = {vin}
.csparam sweeping = {sweep}
.csparam vth = {vdd/2}
.csparam settle = {tsettle}

.control
set num_threads=1

* DELAY RECORD
* With sweep = 2 one short run at the nominal point writes the nodes of the ripple chain, from
* which the input-to-output delay is traced back edge by edge. The run stops after the first
* output edge, whose chain the power-up state starts about ten input cycles in. That edge finds
* div2 in the same state as every second edge after it, and its delay lies within 0.2 ps of
* theirs.
if sweeping = 2
  let tstep = 1/(50*fnom)
  let tstop = 1.1*16/fnom
  tran $&tstep $&tstop 0 $&tstep
  set wr_singlescale
  wrdata prescaler_chain.txt v(dp) v(xpre.c1) v(xpre.q1) v(xpre.k1) v(xpre.q2) v(xpre.q3)
+ v(xpre.q4) v(fb)
  quit 0
end

* CASES
* Case 0 is the nominal point. The sweep then raises fin until the first miss,
* and lowers vin at the nominal fin until the first miss.
let fnominal = fnom
let vnominal = vnom
let fcase = fnominal
let vcase = vnominal
let phase = 0
let fmax = 0
let vmin = vnominal
let done = 0
while done = 0
  alterparam fin = $&fcase
  alterparam vin = $&vcase
  reset
  let tstep = 1/(50*fcase)
  let tstop = settle + 5.2*16/fcase
  tran $&tstep $&tstop 0 $&tstep
  linearize

  * EDGE COUNT
  * Edges are counted before any meas, so that a divider that has stopped gives
  * a miss here instead of a failed meas.
  let high = v(fb) gt vth
  let last = length(high) - 1
  let prior = last - 1
  let rising = (high[1,$&last] - high[0,$&prior]) gt 0.5
  let late = time[1,$&last] gt settle
  let edges = mean(rising*late)*length(rising)
  let good = 0
  if edges ge 5
    meas tran e1 when v(fb)=$&vth rise=1 td=$&settle
    meas tran e2 when v(fb)=$&vth rise=2 td=$&settle
    meas tran e3 when v(fb)=$&vth rise=3 td=$&settle
    meas tran e4 when v(fb)=$&vth rise=4 td=$&settle
    meas tran e5 when v(fb)=$&vth rise=5 td=$&settle
    meas tran iavg avg i(vsup) from=$&e1 to=$&e5
    let periods = vector(4)
    let periods[0] = e2 - e1
    let periods[1] = e3 - e2
    let periods[2] = e4 - e3
    let periods[3] = e5 - e4
    let error = vecmax(abs(periods*fcase/16 - 1))
    if error lt 0.01
      let good = 1
    end
  end

  * NOMINAL FIGURES
  if phase = 0
    if good = 0
      echo "error: no division by 16 at the nominal point"
      quit 1
    end
    let fout = 4/(e5 - e1)
    let fout_mhz = fout/1e6
    let ratio = fcase/fout
    let idd_ma = -iavg*1e3
    echo "fout_mhz = $&fout_mhz"
    echo "ratio = $&ratio"
    echo "idd_ma = $&idd_ma"
    if sweeping = 0
      let done = 1
    else
      let phase = 1
      let fcase = 2.8e9
    end
    continue
  end

  * FREQUENCY SWEEP
  if phase = 1
    if good = 1
      let fmax = fcase
    end
    if good = 1 and fcase lt 5.95e9
      let fcase = fcase + 0.2e9
    else
      let fmax_ghz = fmax/1e9
      echo "fmax_ghz = $&fmax_ghz"
      let phase = 2
      let fcase = fnominal
      let vcase = vnominal - 0.05
    end
    continue
  end

  * AMPLITUDE SWEEP
  if good = 1
    let vmin = vcase
  end
  if good = 1 and vcase gt 0.075
    let vcase = vcase - 0.05
  else
    echo "vin_min = $&vmin"
    let done = 1
  end
end
.endc

.end
