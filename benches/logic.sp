PICTIL logic bench, pictil_ctrl through d_cosim around the behavioural loop
.include nominal.sp
.include pictil_model.sp
.include pictil_ctrl.sp

.param tstop = 40e-6
.param tmax = 50e-12
.param ref_delay = 0
.param foffset = 0
.param fjump = 0
.param tjump = 1
.param ilfd_shift = 0
.param ilfd_scale = 1
.csparam tstop = {tstop}
.csparam tmax = {tmax}

* REFERENCE
* The scenario opens and closes the gate in the low half of a reference cycle only.
vref ref_pulse 0 pulse(0 {fit_vdd} {ref_delay} 200p 200p 2.3n 5n)
agate [ref_gate] [gate] gatebridge
.model gatebridge dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=0 t_rise=10p t_fall=10p)
bref ref_in 0 v = v(ref_pulse) * v(gate)

* SCENARIO
astim [rst_n ref_gate sel write addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2
+ wdata1 wdata0] scenario
.model scenario d_source(input_file="scenario.txt")

* LOOP
xloop ref_in ref_clk fbclk band4 band3 band2 band1 band0 array2 array1 array0 icp2 icp1 icp0
+ cp_hold vctrl_pre en vco_en vctrl fb osc pictil_model foffset={foffset} fjump={fjump}
+ tjump={tjump} ilfd_shift={ilfd_shift} ilfd_scale={ilfd_scale}

* LOGIC
xctrl ref_clk fbclk rst_n sel write addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2
+ wdata1 wdata0 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 band4 band3 band2 band1
+ band0 array2 array1 array0 icp2 icp1 icp0 cp_hold vctrl_pre en vco_en lock cal_fail no_lock
+ ref_lost read_done fast state2 state1 state0 pictil_ctrl_model

.ic v(vctrl)={fit_vdd / 2} v(xloop.zero)={fit_vdd / 2} v(xloop.x)=-1 v(xloop.y)=0
.ic v(xloop.a)=1 v(xloop.b)=0

.options method=trap
.save v(vctrl)

.control
pre_osdi pictil_osc.osdi
tran $&tmax $&tstop 0 $&tmax
eprvcd rst_n ref_gate ref_clk fb sel write addr2 addr1 addr0 rdata7 rdata6 rdata5 rdata4 rdata3
+ rdata2 rdata1 rdata0 band4 band3 band2 band1 band0 array2 array1 array0 icp2 icp1 icp0 cp_hold
+ vctrl_pre en lock cal_fail no_lock ref_lost > trace.vcd
.endc
.end
