* PICTIL behavioural loop: pictil_osc, XSPICE detector and dividers, fitted pump and filter.
* The fitted values come from an include that defines the fit_* parameters and pictil_fit.

.subckt pictil_model ref_in ref_clk fbclk band4 band3 band2 band1 band0 array2 array1 array0
+ icp2 icp1 icp0 cp_hold vctrl_pre en vco_en vctrl fb osc
+ params: foffset=0 fjump=0 tjump=1 ilfd_shift=0 ilfd_scale=1 hstep=0

* CODES
acodes [band4 band3 band2 band1 band0 array2 array1 array0 icp2 icp1 icp0 vco_en]
+ [b4 b3 b2 b1 b0 a2 a1 a0 i2 i1 i0 vco_on] codebridge
.model codebridge dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=0 t_rise=10p t_fall=10p)
rband band 0 1
gb4 0 band b4 0 16
gb3 0 band b3 0 8
gb2 0 band b2 0 4
gb1 0 band b1 0 2
gb0 0 band b0 0 1
rarray array 0 1
ga2 0 array a2 0 4
ga1 0 array a1 0 2
ga0 0 array a0 0 1
ricp icp 0 1
gi2 0 icp i2 0 4
gi1 0 icp i1 0 2
gi0 0 icp i0 0 1

* FITTED TABLES
xfit vctrl band array icp fband center0 half0 fdiv iup idn pictil_fit

* VCO AND DIVIDER
* The offsets are sources in series, which cost nothing in the solver. A jump in the VCO
* frequency is a PWL source, so that the solver places a point at it.
voffset foff fband {foffset / 1e9}
vjump fvco foff pwl(0 0 {tjump} 0 {tjump + 100p} {fjump / 1e9})
* With vco_en low the VCO's tail is off and nothing injects, so the divider runs at its array
* code's free-running frequency whatever fvco says. The VCO needs no restart of its own when
* vco_en rises, since the transistor VCO is back in its band within the logic's settling.
bcenter center 0 v = {ilfd_shift / 1e9} + v(vco_on) * v(center0) + (1 - v(vco_on)) * v(fdiv)
bhalf half 0 v = {ilfd_scale} * v(vco_on) * v(half0)
nosc oscp oscn fvco center half x y a b oscmodel
.model oscmodel pictil_osc ratio={fit_ratio} vcm={fit_vdd / 2} hstep={hstep}
eosc osc 0 oscp oscn 1

* PRESCALER AND DIV2
aosc [osc] [fbrun] prescaler
.model prescaler adc_bridge(in_low=0 in_high=0 rise_delay={fit_prescaler_delay - 1e-12}
+ fall_delay={fit_prescaler_delay - 1e-12})
agate [fbrun en] fb fbgate
.model fbgate d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
adiv fb fbclk div2
.model div2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={fit_div2_delay}
+ fall_delay={fit_div2_delay})

* REFERENCE BUFFER
aref [ref_in] [ref_clk] refbuf
.model refbuf adc_bridge(in_low={fit_vdd / 2} in_high={fit_vdd / 2} rise_delay={fit_refbuf_delay}
+ fall_delay={fit_refbuf_delay})

* DETECTOR
* d_dff adds its output delay to the clock and reset delays, and the reset gate adds its own, so
* the flops take the measured delays less those 1 ps steps.
apull one pullup
.model pullup d_pullup(load=0)
aup one ref_clk null reset up null upflop
adn one fb null reset dn null dnflop
.model upflop d_dff(clk_delay={fit_up_delay - 1e-12} set_delay=1e-12
+ reset_delay={fit_up_width - 2e-12} rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model dnflop d_dff(clk_delay={fit_dn_delay - 1e-12} set_delay=1e-12
+ reset_delay={fit_dn_width - 2e-12} rise_delay=1e-12 fall_delay=1e-12 ic=0)
areset [up dn] reset resetgate
.model resetgate d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=0)

* MISSING-REFERENCE GUARD
* Two fb edges with no reference edge hold the pump until the up flop is set again.
aarm one fb null up armed null guardflop
ahold armed fb null up hold null guardflop
.model guardflop d_dff(clk_delay=1e-11 set_delay=1e-11 reset_delay=1e-11 rise_delay=1e-12
+ fall_delay=1e-12 ic=0)

* PUMP
* The pump is gated on the digital side, so that its source has few inputs.
aupgate [up enable] upgated pumpgate
adngate [dn enable] dngated pumpgate
.model pumpgate d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
aheld [hold cp_hold] free heldgate
.model heldgate d_nor(rise_delay=1e-12 fall_delay=1e-12 input_load=0)
aenable [free en] enable pumpgate
aanalog [upgated dngated vctrl_pre] [upon dnon preon] pumpbridge
.model pumpbridge dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=0 t_rise={fit_pump_edge}
+ t_fall={fit_pump_edge})
bpump 0 vctrl i = 1e-6 * (v(upon) * v(iup) - v(dnon) * v(idn))
ileak 0 vctrl {fit_leak}

* PRECHARGE
vmid mid 0 {fit_vdd / 2}
spre vctrl mid preon 0 preswitch
.model preswitch sw(vt=0.5 vh=0.1 ron={fit_rpre} roff=1e12)

* FILTER
r1 vctrl zero {fit_r1}
c1 zero 0 {fit_c1}
c2 vctrl 0 {fit_c2}
.ends pictil_model
