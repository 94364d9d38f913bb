* d_cosim loads the library by its path from the working folder, so a deck that includes this
* file runs where build/ctrl/pictil_ctrl_model.so is linked in as ./pictil_ctrl_model.so.
* The outputs change 100 ps after the input edge that moves them, about a flop's clock to Q.
* The last five ports are probes into the logic for the testbenches, not pins of the IP:
* read_done is high in the clk cycle that ends a band search read, fast is the logic's judgement
* of that read (at or above 6.4 GHz), and state2 .. state0 is the sequencer state.
.subckt pictil_ctrl_model ref_clk fbclk rst_n sel write addr2 addr1 addr0 wdata7 wdata6 wdata5
+ wdata4 wdata3 wdata2 wdata1 wdata0 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+ band4 band3 band2 band1 band0 array2 array1 array0 icp2 icp1 icp0 cp_hold vctrl_pre en vco_en
+ lock cal_fail no_lock ref_lost read_done fast state2 state1 state0

* POWER-ON WAKE
* d_cosim runs the logic only on an input edge, so this pulse at 20 ps puts the reset into the
* compiled model before any clock or pin moves.
vwake wake_level 0 pwl(0 0 20p 0 21p 1 40p 1 41p 0)
awake [wake_level] [wake] wakebridge
.model wakebridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* LOGIC
acosim [wake ref_clk fbclk rst_n sel write addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3
+ wdata2 wdata1 wdata0] [rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 band4 band3 band2
+ band1 band0 array2 array1 array0 icp2 icp1 icp0 cp_hold vctrl_pre en vco_en lock cal_fail
+ no_lock ref_lost read_done fast state2 state1 state0] ctrl_cosim
.model ctrl_cosim d_cosim simulation="./pictil_ctrl_model.so" delay=100p
.ends
