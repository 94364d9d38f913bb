`timescale 1ps/1ps

module tb_reset;

  logic       ref_clk = 1'b0;
  logic       fbclk = 1'b0;
  logic       rst_n;
  logic       sel = 1'b0;
  logic       write = 1'b0;
  logic [2:0] addr = 3'd0;
  logic [7:0] wdata = 8'h00;
  logic [7:0] rdata;
  logic [4:0] band;
  logic [2:0] array;
  logic [2:0] icp;
  logic       cp_hold, vctrl_pre, en, vco_en, lock, cal_fail, no_lock, ref_lost;
  logic       clocks = 1'b0;

  pictil_ctrl dut (.*);

  // CLOCKS
  always #2500 if (clocks) ref_clk = ~ref_clk;
  always #5000 if (clocks) fbclk = ~fbclk;

  // UNKNOWN OUTPUT BITS
  logic [39:0] unknown = '0;

  task automatic look;
    logic [39:0] outputs;
    outputs = {rdata, band, array, icp, cp_hold, vctrl_pre, en, vco_en, lock, cal_fail, no_lock,
               ref_lost, 8'h00};
    for (int i = 0; i < 40; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  task automatic look_all_addresses;
    for (int a = 0; a < 8; a++) begin
      addr = 3'(a);
      #100 look();
    end
    addr = 3'd4;
  endtask

  initial begin
    // Reset with no clock at all
    rst_n = 1'b1;
    #1000 rst_n = 1'b0;
    #1000 look_all_addresses();

    // Release with clocks running
    clocks = 1'b1;
    #50000 rst_n = 1'b1;
    #200000 look_all_addresses();

    // Reset again mid-run
    #3000 rst_n = 1'b0;
    #1000 look_all_addresses();

    $display("reset_unknowns = %0d", $countones(unknown));
    if (unknown != '0) $display("unknown output bits: %b", unknown[39:8]);
    $finish;
  end

endmodule
