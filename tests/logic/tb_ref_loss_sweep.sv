`timescale 1ps/1ps

module tb_ref_loss_sweep;

  // Setup of the first synchroniser flop for rising and falling data (ps)
  integer setup_rise = 390;
  integer setup_fall = 240;
  integer step_ps = 10;
  integer dwell = 32;              // fbclk cycles at each phase

  logic       ref_clk = 1'b0;
  logic       fbclk = 1'b0;
  logic       rst_n = 1'b1;
  logic       sel = 1'b0;
  logic       write = 1'b0;
  logic [2:0] addr = 3'd4;
  logic [7:0] wdata = 8'h00;
  logic [7:0] rdata;
  logic [4:0] band;
  logic [2:0] array;
  logic [2:0] icp;
  logic       cp_hold, vctrl_pre, en, vco_en, lock, cal_fail, no_lock, ref_lost;

  pictil_ctrl dut (.*);

  // REFERENCE
  logic reference_on = 1'b1;

  always #2500 if (reference_on) ref_clk = ~ref_clk;

  // SAMPLING FLOP MODEL
  // Data that changes inside its setup window is caught at its old level. The window differs
  // for rising and falling data, so each edge gets its own delayed assignment.
  logic toggle_late = 1'b0;
  logic sampled = 1'b0;

  always @(posedge dut.ref_toggle) toggle_late <= #(setup_rise) 1'b1;
  always @(negedge dut.ref_toggle) toggle_late <= #(setup_fall) 1'b0;

  always @(posedge fbclk or negedge dut.fb_rst_n)
    if (!dut.fb_rst_n) sampled <= 1'b0;
    else               sampled <= toggle_late;

  initial force dut.toggle_meta = sampled;

  // TRIPS WITH THE REFERENCE PRESENT
  logic sweeping = 1'b0;
  integer trips = 0;

  always @(posedge ref_lost) if (sweeping) trips = trips + 1;

  // SWEEP
  integer steps = 0;
  integer loss_cycles = -1;

  initial begin
    if ($value$plusargs("setup_rise=%d", setup_rise)) ;
    if ($value$plusargs("setup_fall=%d", setup_fall)) ;
    if ($value$plusargs("step_ps=%d", step_ps)) ;

    #1000 rst_n = 1'b0;
    #20000 rst_n = 1'b1;
    repeat (40) begin
      #5000 fbclk = 1'b1;
      #5000 fbclk = 1'b0;
    end
    if (ref_lost) $display("error: ref_lost did not clear with the reference running");

    // One whole fbclk period in steps of step_ps
    sweeping = 1'b1;
    while (steps * step_ps < 10000) begin
      repeat (dwell) begin
        #5000 fbclk = 1'b1;
        #5000 fbclk = 1'b0;
      end
      #(step_ps);
      steps = steps + 1;
    end
    sweeping = 1'b0;

    // The detector must still see a real loss
    reference_on = 1'b0;
    for (int i = 1; i <= 64 && loss_cycles < 0; i++) begin
      #5000 fbclk = 1'b1;
      #5000 fbclk = 1'b0;
      if (ref_lost) loss_cycles = i;
    end

    $display("sweep_step_ps = %0d", step_ps);
    $display("sweep_span_ps = %0d", steps * step_ps);
    $display("sweep_trips = %0d", trips);
    $display("loss_cycles = %0d", loss_cycles);
    $finish;
  end

endmodule
