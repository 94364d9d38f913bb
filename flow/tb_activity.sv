`timescale 1ps/1ps

// Cold start and lock of the routed netlist, recorded for the switching activity of the power figure.
module tb_activity;

  logic       ref_clk = 1'b0;
  logic       fbclk = 1'b0;
  logic       rst_n = 1'b0;
  logic [7:0] rdata;
  logic [4:0] band;
  logic [2:0] array;
  logic [2:0] icp;
  logic       cp_hold, vctrl_pre, en, vco_en, lock, cal_fail, no_lock, ref_lost;

  pictil_ctrl dut (
    .ref_clk, .fbclk, .rst_n, .sel(1'b0), .write(1'b0), .addr(3'd4), .wdata(8'h00),
    .rdata, .band, .array, .icp, .cp_hold, .vctrl_pre, .en, .vco_en, .lock, .cal_fail, .no_lock,
    .ref_lost
  );

  // LOOP
  // Open, each band runs 33 MHz below the one before, with 6.4 GHz between bands 15 and 16.
  // Closed, the VCO sits on 6.4 GHz.
  real f_fb;

  always @*
    f_fb = cp_hold || vctrl_pre ? (6.4e9 + 33e6 * (15.5 - band)) / 64.0 : 100e6;

  // CLOCKS
  always #2500 ref_clk = ~ref_clk;

  always begin
    if (!en) begin
      fbclk = 1'b0;
      wait (en);
    end
    #(0.5e12 / f_fb) fbclk = ~fbclk;
  end

  // RUN
  localparam real LOCKED_US = 10.0;
  localparam real LIMIT_US = 60.0;

  initial begin
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    #20000 rst_n = 1'b1;
    fork
      wait (lock);
      #(LIMIT_US * 1e6);
    join_any
    if (!lock) begin
      $display("error: no lock within %.0f us of reset", LIMIT_US);
      $fatal(1);
    end
    $display("lock_us = %.3f", ($realtime - 20000) / 1e6);
    #(LOCKED_US * 1e6);
    if (!lock || cp_hold || cal_fail || no_lock || ref_lost) begin
      $display("error: lock lost in the recorded window");
      $fatal(1);
    end
    $display("window_us = %.3f", ($realtime - 20000) / 1e6);
    $finish;
  end

endmodule
