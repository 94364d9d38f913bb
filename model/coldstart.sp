PICTIL model cold start with the logic through d_cosim
.include pictil_fit.sp
.include pictil_model.sp
.include pictil_ctrl.sp

.param phase0 = 3.14159265
.param tstop = 62e-6
.param tmax = 25e-12
.csparam tstop = {tstop}
.csparam tmax = {tmax}

* REFERENCE
* A sawtooth that rises in 1 ps and falls over the rest of the period. Only its rising edge
* times anything, and a slope has no corners to cut the solver's step.
vref ref_in 0 pwl(0 0 5n 0 5.001n {fit_vdd} 10n 0) r=5n

* RESET AND REGISTER PORT
* Power-on reset is released at the time that port.txt gives, and the register port stays idle.
* A d_source costs nothing between its events, where a bridge from analog levels was evaluated
* at every iteration.
aport [rst_n sel write addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1
+ wdata0] port
.model port d_source(input_file="port.txt")

* LOGIC
xctrl ref_clk fbclk rst_n sel write addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2
+ wdata1 wdata0 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 band4 band3 band2 band1
+ band0 array2 array1 array0 icp2 icp1 icp0 cp_hold vctrl_pre en vco_en lock cal_fail no_lock
+ ref_lost read_done fast state2 state1 state0 pictil_ctrl_model

* LOOP
xloop ref_in ref_clk fbclk band4 band3 band2 band1 band0 array2 array1 array0 icp2 icp1 icp0
+ cp_hold vctrl_pre en vco_en vctrl fb osc pictil_model hstep={tmax}

* POWER-ON STATE
* The filter starts discharged and the resonator at the angle phase0 (pi is its minimum).
.ic v(vctrl)=0 v(xloop.zero)=0 v(xloop.x)={cos(phase0)} v(xloop.y)={sin(phase0)}
.ic v(xloop.a)=1 v(xloop.b)=0

.options method=trap
.save v(osc)

.control
pre_osdi pictil_osc.osdi
set num_threads=1
tran $&tmax $&tstop 0 $&tmax uic
set filetype=binary
write coldstart.raw v(osc)
eprvcd ref_clk fb lock cal_fail no_lock cp_hold vco_en band4 band3 band2 band1 band0 array2
+ array1 array0 read_done fast state2 state1 state0 > coldstart.vcd
.endc
.end
