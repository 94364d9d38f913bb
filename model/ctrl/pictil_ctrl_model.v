// pictil_ctrl behind one input and one output vector for d_cosim.
module pictil_ctrl_model (
  input  wire [16:0] pins_in,   // wake, then the pins in subcircuit order
  output wire [31:0] pins_out   // rdata first, ref_lost, then the probes
);

  // POWER-ON RESET
  // Every flop starts at 0 in the compiled model, so the synchronised resets would never fall
  // and no flop would take its reset value before its clock ran. They start high here, and the
  // wake pulse that the subcircuit gives at 20 ps pulls the reset low before it follows rst_n.
  reg  woken;
  wire rst_n;

  initial begin
    woken = 1'b0;
    ctrl.ref_rst_n = 1'b1;
    ctrl.clk_rst_n = 1'b1;
    ctrl.fb_rst_n  = 1'b1;
  end

  always @(negedge pins_in[16]) woken <= 1'b1;

  assign rst_n = pins_in[16] ? 1'b0 : woken ? pins_in[13] : 1'b1;

  pictil_ctrl ctrl (
    .ref_clk   (pins_in[15]),
    .fbclk     (pins_in[14]),
    .rst_n     (rst_n),
    .sel       (pins_in[12]),
    .write     (pins_in[11]),
    .addr      (pins_in[10:8]),
    .wdata     (pins_in[7:0]),
    .rdata     (pins_out[31:24]),
    .band      (pins_out[23:19]),
    .array     (pins_out[18:16]),
    .icp       (pins_out[15:13]),
    .cp_hold   (pins_out[12]),
    .vctrl_pre (pins_out[11]),
    .en        (pins_out[10]),
    .vco_en    (pins_out[9]),
    .lock      (pins_out[8]),
    .cal_fail  (pins_out[7]),
    .no_lock   (pins_out[6]),
    .ref_lost  (pins_out[5])
  );

  // PROBES
  // Not pins of the IP. A search read ends in the clk cycle that read_done is high, and fast
  // then holds the logic's judgement of the band. The vector stays at 32 bits, the widest that
  // the d_cosim shim reads.
  assign pins_out[4]   = ctrl.state == 3'd1 && ctrl.step == 2'd2 && ctrl.window_done;
  assign pins_out[3]   = ctrl.fast;
  assign pins_out[2:0] = ctrl.state;

endmodule
