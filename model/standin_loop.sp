PICTIL stand-in loop, 200 ps reference phase step

.param vdd = 1.2
.param fref = 200e6
.param ndiv = 32
.param icp = 300e-6
.param r1 = 14.2e3
.param c1 = 14e-12
.param c2 = 0.7e-12
.param kvco = 200e6
.param fvco = 6.4e9
.param tstep = 200e-12
.param ncycles = 60
.param tpd = 2e-12            $ every gate and bridge
.param treset = 150e-12

* Hold the step at 0.5 ps. adc_bridge flags a crossing at the next time point, so each VCO edge
* carries up to one step of jitter, and trap pulls the resonator about 0.2 MHz low at this step.
.param tmax = 0.5e-12

* STEP TIMING
* The VCO starts at its minimum, so its first rising edge comes a quarter period in and fb rises
* on the 32nd. The reference leads that edge by the step.
.param tfb0 = {(31.25 / fvco) + tpd}
.param tref0 = {tfb0 - tstep}
.param tstop = {tref0 + ncycles / fref}
.csparam tstop = {tstop}
.csparam tmax = {tmax}
.csparam tperiod = {1 / fref}
.csparam ncycles = {ncycles}
.csparam ndiv = {ndiv}

* REFERENCE
vref refsrc 0 pulse(0 {vdd} {tref0 - 0.5e-12} 1p 1p {0.5 / fref - 1p} {1 / fref})
aref [refsrc] [ref] adcref
.model adcref adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay={tpd} fall_delay={tpd})

* VCO
.model vco pictil_vco f0={fvco} kvco={kvco} v0={vdd / 2} vdd={vdd} vcm={vdd / 2}
nvco vcop vcon vctrl phx phy vco
bdiff vdiff 0 v = v(vcop) - v(vcon)
avco [vdiff] [vcoclk] adcvco
.model adcvco adc_bridge(in_low=0 in_high=0 rise_delay={tpd} fall_delay={tpd})

* DIVIDER
* i_count=1 starts fb high, so no feedback edge reaches the PFD before the first reference edge.
adiv vcoclk fb div32
.model div32 d_fdiv(div_factor={ndiv} high_cycles={ndiv / 2} i_count=1
+ rise_delay={tpd} fall_delay={tpd})

* PFD
apull one pullup
.model pullup d_pullup(load=0)
aup one ref null rst up null dff
adn one fb null rst dn null dff
.model dff d_dff(clk_delay={tpd / 2} set_delay={tpd / 2} reset_delay={tpd / 2}
+ rise_delay={tpd / 2} fall_delay={tpd / 2} ic=0)
arst [up dn] rst resetgate
.model resetgate d_and(rise_delay={treset - tpd} fall_delay={tpd})

* PUMP
adac [up dn ref fb] [upa dna refa fba] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)
bpump 0 vctrl i = {icp} * (v(upa) - v(dna))

* FILTER
rf1 vctrl nz {r1}
cf1 nz 0 {c1}
cf2 vctrl 0 {c2}

* PRESET
.ic v(vctrl)={vdd / 2} v(nz)={vdd / 2} v(phx)=-1 v(phy)=0

.options method=trap
.save v(vdiff) v(refa) v(fba) v(vctrl)

.control
pre_osdi build/model/vco.osdi
set num_threads=1
set norefvalue
tran $&tmax $&tstop 0 $&tmax

* EDGE TIMES
* The feedback edge paired with a reference edge is searched from half a period before it,
* because in lock the two edges coincide within a picosecond and either can come first.
let error_ps = vector(ncycles)
let fb_time = vector(ncycles)
echo "cycle  phase_error_ps"
let k = 0
while k < ncycles
  let rise = k + 1
  let tr = -1
  meas tran tr when v(refa)=0.5 rise=$&rise > /dev/null
  if tr < 0
    echo "error: reference edge $&k not found"
    quit 1
  end
  let start = tr - tperiod / 2
  let tf = -1
  meas tran tf when v(fba)=0.5 rise=1 from=$&start > /dev/null
  if tf < 0
    echo "error: feedback edge $&k not found"
    quit 1
  end
  let fb_time[k] = tf
  let error_ps[k] = (tf - tr) * 1e12
  let e = error_ps[k]
  echo "$&k  $&e"
  let k = k + 1
end

* VCO CYCLE COUNT
let vd = v(vdiff)
let points = length(vd)
let high = vd gt 0
let rising = (high[1,points-1] - high[0,points-2]) gt 0
let later = time[1,points-1]
let inside = (later gt fb_time[0]) * (later le fb_time[40])
let cycles = mean(rising * inside) * length(rising)
let settle_count_error = floor(cycles - 40 * ndiv + 0.5)

* SETTLING
let last = ncycles - 1
let first = ncycles - 20
let tail = error_ps[first,last]
let final = error_ps[last]
let settle_residual_ps = vecmax(abs(tail - final))
let phase_error_peak_ps = vecmax(abs(error_ps))
let phase_error_min_ps = vecmin(error_ps)

print settle_count_error
print settle_residual_ps
print phase_error_peak_ps
print phase_error_min_ps
.endc
.end
