PICTIL model loop from a reference phase step
.include pictil_fit.sp
.include pictil_model.sp

.param band = 14
.param array = 3
.param icp = 3
.param vc0 = 0.6
.param fstart = 6.4e9
.param foffset = 0
.param step = 200e-12
.param cycles = 160
.param tmax = 5e-12
.param psi_cos = 1
.param psi_sin = 0

* STEP TIMING
* The resonator starts at its minimum, so its first rising edge comes a quarter of a model
* cycle in. The reference leads the feedback edge that follows by the step.
.param tfb0 = {0.25 * fit_ratio / fstart + fit_prescaler_delay}
.param tref0 = {tfb0 - step - fit_refbuf_delay}
.param tstop = {tref0 + (cycles + 0.5) / 200e6}
.csparam tstop = {tstop}
.csparam tmax = {tmax}
.csparam tref0 = {tref0}

* REFERENCE
* A sawtooth that rises in 1 ps and falls over the rest of the period. Only its rising edge
* times anything, and a slope has no corners to cut the solver's step.
vref ref_in 0 pwl(0 0 {tref0 - 0.5p} 0 {tref0 + 0.5p} {fit_vdd} {tref0 + 4.9995n} 0)
+ r={tref0 - 0.5p}

* CODES
.func bit(code, n) {floor(code / 2**n) - 2 * floor(code / 2**(n + 1))}
vb4 sb4 0 {bit(band, 4)}
vb3 sb3 0 {bit(band, 3)}
vb2 sb2 0 {bit(band, 2)}
vb1 sb1 0 {bit(band, 1)}
vb0 sb0 0 {bit(band, 0)}
va2 sa2 0 {bit(array, 2)}
va1 sa1 0 {bit(array, 1)}
va0 sa0 0 {bit(array, 0)}
vi2 si2 0 {bit(icp, 2)}
vi1 si1 0 {bit(icp, 1)}
vi0 si0 0 {bit(icp, 0)}
vhold shold 0 0
vpre spre 0 0
ven sen 0 1
acodes [sb4 sb3 sb2 sb1 sb0 sa2 sa1 sa0 si2 si1 si0 shold spre sen sen]
+ [band4 band3 band2 band1 band0 array2 array1 array0 icp2 icp1 icp0 cp_hold vctrl_pre en vco_en]
+ level
.model level adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* LOOP
xloop ref_in ref_clk fbclk band4 band3 band2 band1 band0 array2 array1 array0 icp2 icp1 icp0
+ cp_hold vctrl_pre en vco_en vctrl fb osc pictil_model foffset={foffset} hstep={tmax}

* EDGES FOR THE RECORD
aedges [fb] [fb_level] edgebridge
.model edgebridge dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=0 t_rise=1p t_fall=1p)

.ic v(vctrl)={vc0} v(xloop.zero)={vc0} v(xloop.x)=-1 v(xloop.y)=0
.ic v(xloop.a)={psi_cos} v(xloop.b)={psi_sin}

.options method=trap
.save v(osc) v(fb_level) v(vctrl)

.control
pre_osdi pictil_osc.osdi
set num_threads=1
set wr_singlescale
tran $&tmax $&tstop 0 $&tmax uic
wrdata loop_step.txt v(osc) v(fb_level) v(vctrl)
echo tref0 = $&tref0
.endc
.end
