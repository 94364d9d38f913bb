// Start-up, band search, array calibration and lock watch for the PICTIL synthesizer.
module pictil_ctrl (
  input  logic       ref_clk,
  input  logic       fbclk,
  input  logic       rst_n,
  input  logic       sel,
  input  logic       write,
  input  logic [2:0] addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] wdata,          // bits 7:5 are spare
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0] rdata,
  output logic [4:0] band,
  output logic [2:0] array,
  output logic [2:0] icp,
  output logic       cp_hold,
  output logic       vctrl_pre,
  output logic       en,
  output logic       lock,
  output logic       cal_fail,
  output logic       no_lock,
  output logic       ref_lost
);

  // STATES
  localparam logic [2:0] STARTUP     = 3'd0;
  localparam logic [2:0] BAND_SEARCH = 3'd1;
  localparam logic [2:0] ARRAY_CAL   = 3'd2;
  localparam logic [2:0] LOCKING     = 3'd3;
  localparam logic [2:0] LOCKED      = 3'd4;
  localparam logic [2:0] FAIL        = 3'd5;

  // Steps within a state
  localparam logic [1:0] SETTLE = 2'd0;   // search settle or precharge
  localparam logic [1:0] CLOSE  = 2'd1;   // loop closed, not yet judged
  localparam logic [1:0] COUNT  = 2'd2;   // counted or judged

  // CYCLE COUNTS (clk)
  localparam int STARTUP_CYCLES   = 128;
  localparam int SETTLE_CYCLES    = 32;
  localparam int SEARCH_CYCLES    = 256;
  localparam int BRACKET_CYCLES   = 512;
  localparam int PRECHARGE_CYCLES = 32;
  localparam int CLOSE_CYCLES     = 200;
  localparam int CAL_CYCLES       = 256;
  localparam int LOCK_CYCLES      = 512;
  localparam int LOCK_TIMEOUT     = 2048;
  localparam int WATCH_CYCLES     = 8192;  // LOCKED judges the error change over each window
  localparam int HOLD_CYCLES      = 65536; // LOCKED held this long clears the restart count
  localparam int QUIET_LIMIT      = 16;   // fbclk cycles without a toggle
  localparam int SEARCH_TRIES     = 5;

  localparam logic [7:0] ID_CODE = 8'h64;
  localparam logic [2:0] ICP_DEFAULT = 3'd3;

  // RESETS AND CLOCK
  logic ref_reset_meta, ref_rst_n;
  logic clk_reset_meta, clk_rst_n;
  logic fb_reset_meta, fb_rst_n;
  logic clk;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) {ref_rst_n, ref_reset_meta} <= 2'b00;
    else        {ref_rst_n, ref_reset_meta} <= {ref_reset_meta, 1'b1};

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) clk <= 1'b0;
    else            clk <= ~clk;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {clk_rst_n, clk_reset_meta} <= 2'b00;
    else        {clk_rst_n, clk_reset_meta} <= {clk_reset_meta, 1'b1};

  always_ff @(posedge fbclk or negedge rst_n)
    if (!rst_n) {fb_rst_n, fb_reset_meta} <= 2'b00;
    else        {fb_rst_n, fb_reset_meta} <= {fb_reset_meta, 1'b1};

  // REFERENCE TOGGLE
  // The watched flop toggles every fourth clk cycle, so that each level is sampled by fbclk
  // about four times and a phase that sits on its edge still sees both levels.
  logic [1:0] toggle_phase;
  logic       ref_toggle;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      toggle_phase <= '0;
      ref_toggle   <= 1'b0;
    end else begin
      toggle_phase <= toggle_phase + 2'd1;
      if (toggle_phase == 2'd3) ref_toggle <= ~ref_toggle;
    end

  // REFERENCE LOSS DETECTOR (fbclk)
  logic       toggle_meta;
  logic       toggle_sync;
  logic       toggle_last;
  logic [3:0] quiet;

  always_ff @(posedge fbclk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_last <= 1'b0;
      quiet       <= '0;
      ref_lost    <= 1'b1;
    end else begin
      toggle_meta <= ref_toggle;
      toggle_sync <= toggle_meta;
      toggle_last <= toggle_sync;
      if (toggle_sync != toggle_last) begin
        quiet    <= '0;
        ref_lost <= 1'b0;
      end else if (quiet == 4'(QUIET_LIMIT - 1)) begin
        ref_lost <= 1'b1;
      end else begin
        quiet <= quiet + 4'd1;
      end
    end

  // FEEDBACK COUNTER (fbclk)
  // Only the Gray code is held, so that no binary register shares its top bit and the crossing
  // leaves from exactly one register.
  logic [4:0] fb_gray;
  logic [4:0] fb_binary;
  logic [4:0] fb_binary_next;

  always_comb
    for (int i = 0; i < 5; i++) fb_binary[i] = ^(fb_gray >> i);

  assign fb_binary_next = fb_binary + 5'd1;

  always_ff @(posedge fbclk or negedge fb_rst_n)
    if (!fb_rst_n) fb_gray <= '0;
    else           fb_gray <= fb_binary_next ^ (fb_binary_next >> 1);

  // CROSSINGS INTO clk
  logic [4:0] gray_meta;
  logic [4:0] gray_sync;
  logic [4:0] fb_seen;
  logic [4:0] fb_last;
  logic [4:0] delta;
  logic       lost_meta;
  logic       lost;
  logic       lost_last;
  logic       gap;

  always_comb
    for (int i = 0; i < 5; i++) fb_seen[i] = ^(gray_sync >> i);

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      fb_last   <= '0;
      delta     <= '0;
      lost_meta <= 1'b1;
      lost      <= 1'b1;
      lost_last <= 1'b1;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
      fb_last   <= fb_seen;
      delta     <= fb_seen - fb_last;
      lost_meta <= ref_lost;
      lost      <= lost_meta;
      lost_last <= lost;
    end

  // SHORT REFERENCE GAPS
  // Two running 100 MHz clocks cannot give three fbclk counts in one clk cycle, so a delta of 3
  // or more means that clk stopped for two cycles or more. It is taken as a loss of the
  // reference, because the detector only sees gaps of 16 fbclk cycles and more.
  assign gap = delta >= 5'd3;

  // REGISTER FILE
  logic       run;
  logic       manual;
  logic       icp_override;
  logic       restart;
  logic [4:0] band_manual;
  logic [2:0] array_manual;
  logic [2:0] icp_manual;
  logic [3:0] map_offset;
  logic [7:0] last_count;
  logic       lol;
  logic       lost_seen;
  logic       write_strobe;
  logic       lol_event;

  assign write_strobe = sel & write;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      run          <= 1'b1;
      manual       <= 1'b0;
      icp_override <= 1'b0;
      restart      <= 1'b0;
      band_manual  <= 5'd16;
      array_manual <= 3'd4;
      icp_manual   <= ICP_DEFAULT;
      map_offset   <= '0;
      lol          <= 1'b0;
      lost_seen    <= 1'b0;
    end else begin
      restart <= write_strobe && addr == 3'd0 && wdata[1];
      if (write_strobe) begin
        case (addr)
          3'd0: {icp_override, manual, run} <= {wdata[3], wdata[2], wdata[0]};
          3'd1: band_manual  <= wdata[4:0];
          3'd2: array_manual <= wdata[2:0];
          3'd3: icp_manual   <= wdata[2:0];
          3'd5: map_offset   <= wdata[3:0];
          default: ;
        endcase
      end

      // Sticky bits clear on a written one
      if (lol_event) lol <= 1'b1;
      else if (write_strobe && addr == 3'd4 && wdata[1]) lol <= 1'b0;
      if ((lost && !lost_last) || gap) lost_seen <= 1'b1;
      else if (write_strobe && addr == 3'd4 && wdata[4]) lost_seen <= 1'b0;
    end

  // ARRAY MAP
  function automatic logic [2:0] array_map(input logic [2:0] quarter, input logic [3:0] offset);
    logic signed [5:0] sum;
    sum = $signed({3'b000, quarter}) + $signed({{2{offset[3]}}, offset});
    if (sum < 0)      return 3'd0;
    else if (sum > 7) return 3'd7;
    else              return sum[2:0];
  endfunction

  // SEQUENCER STATE
  logic [2:0]  state, state_next;
  logic [1:0]  step, step_next;
  logic [10:0] timer, timer_next;
  logic [9:0]  run_length, run_length_next;
  logic [2:0]  attempt, attempt_next;      // search or calibration try
  logic [4:0]  sar, sar_next;
  logic [4:0]  band_seq, band_seq_next;
  logic [2:0]  array_seq, array_seq_next;
  logic [9:0]  count, count_next;
  logic [9:0]  count_fast, count_fast_next;
  logic [1:0]  restarts, restarts_next;
  logic [15:0] held, held_next;            // cycles in LOCKED
  logic        watch_end;
  logic        hold_done;
  logic        waiting, waiting_next;
  logic        hold, hold_next;
  logic        precharge, precharge_next;
  logic        lock_q, lock_next;
  logic        cal_fail_q, cal_fail_next;
  logic        no_lock_q, no_lock_next;
  logic signed [4:0] error, error_next;
  logic [7:0]  last_count_next;

  // COUNT ERROR
  // error is the fbclk count less the clk count from the end of the 200 cycles that follow each
  // closing of the loop, so that acquisition is never counted. LOCKED clears it on entry and at
  // the end of every watch window, so that tolerated gaps in the reference cannot add up. It
  // saturates so that a stopped clk can never wrap it back to zero.
  logic signed [6:0] error_sum;
  logic signed [4:0] error_step;
  logic              error_inside;
  logic              error_outside;

  assign error_sum     = 7'(error) + $signed({2'b00, delta}) - 7'sd1;
  assign error_step    = error_sum > 7'sd15  ? 5'sd15  :
                         error_sum < -7'sd15 ? -5'sd15 : 5'(error_sum);
  assign error_inside  = error >= -5'sd1 && error <= 5'sd1;
  assign error_outside = error > 5'sd2 || error < -5'sd2;

  // LOCK WATCH
  assign watch_end = &held[$clog2(WATCH_CYCLES) - 1:0];
  assign hold_done = held == 16'(HOLD_CYCLES - 1);

  // SEARCH AND CALIBRATION ARITHMETIC
  logic [9:0]        count_step;
  logic [9:0]        window;
  logic              window_done;
  logic [4:0]        search_bit;
  logic [4:0]        sar_kept;
  logic [4:0]        band_fast;
  logic signed [10:0] miss_fast;
  logic signed [10:0] miss_slow;
  logic [4:0]        band_chosen;
  logic [2:0]        array_chosen;
  logic [2:0]        array_home;
  logic signed [4:0] cal_code;
  logic [2:0]        cal_array;
  logic              cal_valid;
  logic [7:0]        count_low;

  assign count_step  = count + 10'(delta) < count ? 10'h3ff : count + 10'(delta);
  assign window      = attempt < 3'(SEARCH_TRIES) ? 10'(SEARCH_CYCLES) : 10'(BRACKET_CYCLES);
  assign window_done = timer == 11'(window) - 11'd1;
  assign search_bit  = 5'd16 >> attempt;
  assign sar_kept    = count_step >= 10'(SEARCH_CYCLES) ? band_seq : sar;   // fast keeps the bit
  assign band_fast   = band_seq - 5'd1;
  assign miss_fast   = $signed({1'b0, count_fast}) - 11'sd512;
  assign miss_slow   = $signed({1'b0, count_step}) - 11'sd512;
  assign band_chosen = (miss_fast < 0 ? -miss_fast : miss_fast) <=      // a tie keeps the faster
                       (miss_slow < 0 ? -miss_slow : miss_slow) ? band_fast : band_seq;
  assign array_chosen = array_map(band_chosen[4:2], map_offset);
  assign array_home  = array_map(band_seq[4:2], map_offset);
  // Tries from the higher lock range down: one below the mapped code, the mapped code, one
  // above. On the extracted core the mapped code's range ends 52 and 103 MHz below its band's
  // top at tt and ff, while the code below holds the band.
  assign cal_code    = $signed({2'b00, array_home}) + (attempt == 3'd0 ? -5'sd1 :
                                                       attempt == 3'd2 ?  5'sd1 : 5'sd0);
  assign cal_array   = cal_code[2:0];
  assign count_low   = count_step[7:0];
  assign cal_valid   = attempt <= 3'd2 && cal_code >= 0 && cal_code <= 5'sd7;

  // SEQUENCER
  always_comb begin
    state_next      = state;
    step_next       = step;
    timer_next      = timer + 11'd1;
    run_length_next = run_length;
    attempt_next    = attempt;
    sar_next        = sar;
    band_seq_next   = band_seq;
    array_seq_next  = array_seq;
    count_next      = count;
    count_fast_next = count_fast;
    restarts_next   = restarts;
    held_next       = held;
    waiting_next    = waiting;
    hold_next       = hold;
    precharge_next  = precharge;
    lock_next       = lock_q;
    cal_fail_next   = cal_fail_q;
    no_lock_next    = no_lock_q;
    error_next      = error_step;
    last_count_next = last_count;
    lol_event       = 1'b0;

    if (restart || !run) begin
      state_next     = STARTUP;
      step_next      = SETTLE;
      timer_next     = '0;
      band_seq_next  = 5'd16;
      restarts_next  = '0;
      waiting_next   = 1'b0;
      hold_next      = 1'b1;
      precharge_next = 1'b1;
      lock_next      = 1'b0;
      cal_fail_next  = 1'b0;
      no_lock_next   = 1'b0;

    end else if (waiting) begin
      // Resume once the detector has seen clk again
      if (!lost) begin
        waiting_next = 1'b0;
        if (state == LOCKING || state == LOCKED) begin
          state_next     = LOCKING;
          step_next      = CLOSE;
          timer_next     = '0;
          hold_next      = 1'b0;
          precharge_next = 1'b0;
        end else begin
          state_next     = BAND_SEARCH;
          step_next      = SETTLE;
          timer_next     = '0;
          attempt_next   = '0;
          sar_next       = '0;
          band_seq_next  = 5'd16;
          hold_next      = 1'b1;
          precharge_next = 1'b1;
        end
      end

    end else if ((lost || gap) && state != STARTUP && state != FAIL) begin
      // Park the codes and hold the pump while the reference is away
      waiting_next = 1'b1;
      hold_next    = 1'b1;
      lock_next    = 1'b0;

    end else begin
      case (state)
        STARTUP: begin
          if (timer >= 11'(STARTUP_CYCLES - 1)) begin
            timer_next = timer;
            if (!lost) begin
              timer_next = '0;
              step_next  = SETTLE;
              if (manual) begin
                state_next = LOCKING;
              end else begin
                state_next    = BAND_SEARCH;
                attempt_next  = '0;
                sar_next      = '0;
                band_seq_next = 5'd16;
              end
            end
          end
        end

        BAND_SEARCH: begin
          if (step == SETTLE) begin
            if (timer == 11'(SETTLE_CYCLES - 1)) begin
              step_next  = COUNT;
              timer_next = '0;
              count_next = '0;
            end
          end else begin
            count_next = count_step;
            if (window_done) begin
              last_count_next = count_low;
              step_next       = SETTLE;
              timer_next      = '0;
              attempt_next    = attempt + 3'd1;
              if (attempt < 3'(SEARCH_TRIES)) begin
                sar_next = sar_kept;
                if (attempt == 3'(SEARCH_TRIES - 1))
                  band_seq_next = sar_kept == 5'd31 ? 5'd30 : sar_kept;
                else
                  band_seq_next = sar_kept | (search_bit >> 1);
              end else if (attempt == 3'(SEARCH_TRIES)) begin
                count_fast_next = count_step;
                band_seq_next   = band_seq + 5'd1;
              end else begin
                band_seq_next  = band_chosen;
                array_seq_next = array_chosen;
                state_next     = ARRAY_CAL;
                attempt_next   = '0;
                precharge_next = 1'b1;
              end
            end
          end
        end

        ARRAY_CAL: begin
          case (step)
            SETTLE: begin
              if (timer == '0 && !cal_valid) begin
                timer_next = '0;
                if (attempt >= 3'd2) begin
                  state_next    = FAIL;
                  cal_fail_next = 1'b1;
                  hold_next     = 1'b1;
                  precharge_next = 1'b0;
                end else begin
                  attempt_next = attempt + 3'd1;
                end
              end else begin
                array_seq_next = cal_array;
                hold_next      = 1'b1;
                precharge_next = 1'b1;
                if (timer == 11'(PRECHARGE_CYCLES - 1)) begin
                  step_next      = CLOSE;
                  timer_next     = '0;
                  hold_next      = 1'b0;
                  precharge_next = 1'b0;
                end
              end
            end
            CLOSE: begin
              if (timer == 11'(CLOSE_CYCLES - 1)) begin
                step_next  = COUNT;
                timer_next = '0;
                error_next = '0;
              end
            end
            default: begin
              if (!error_inside) begin
                step_next    = SETTLE;
                timer_next   = '0;
                attempt_next = attempt + 3'd1;
                hold_next    = 1'b1;
              end else if (timer == 11'(CAL_CYCLES - 1)) begin
                state_next      = LOCKING;
                step_next       = COUNT;
                timer_next      = '0;
                run_length_next = '0;
              end
            end
          endcase
        end

        LOCKING: begin
          if (step == SETTLE) begin
            hold_next      = 1'b1;
            precharge_next = 1'b1;
            if (timer == 11'(PRECHARGE_CYCLES - 1)) begin
              step_next      = CLOSE;
              timer_next     = '0;
              hold_next      = 1'b0;
              precharge_next = 1'b0;
            end
          end else if (step == CLOSE) begin
            if (timer == 11'(CLOSE_CYCLES - 1)) begin
              step_next       = COUNT;
              timer_next      = '0;
              run_length_next = '0;
              error_next      = '0;
            end
          end else begin
            run_length_next = error_inside ? run_length + 10'd1 : '0;
            if (error_inside && run_length == 10'(LOCK_CYCLES - 1)) begin
              state_next = LOCKED;
              lock_next  = 1'b1;
              held_next  = '0;
              error_next = '0;
            end else if (timer == 11'(LOCK_TIMEOUT - 1)) begin
              if (restarts == 2'd2) begin
                state_next   = FAIL;
                no_lock_next = 1'b1;
                hold_next    = 1'b1;
              end else begin
                restarts_next = restarts + 2'd1;
                state_next    = manual ? LOCKING : BAND_SEARCH;
                step_next     = SETTLE;
                timer_next    = '0;
                attempt_next  = '0;
                sar_next      = '0;
                band_seq_next = 5'd16;
                hold_next     = 1'b1;
                precharge_next = 1'b1;
              end
            end
          end
        end

        LOCKED: begin
          held_next = held + 16'd1;
          if (hold_done) restarts_next = '0;

          if (error_outside) begin
            lol_event = 1'b1;
            lock_next = 1'b0;
            if (restarts == 2'd2) begin
              state_next   = FAIL;
              no_lock_next = 1'b1;
              hold_next    = 1'b1;
            end else begin
              restarts_next  = restarts + 2'd1;
              state_next     = manual ? LOCKING : BAND_SEARCH;
              step_next      = SETTLE;
              timer_next     = '0;
              attempt_next   = '0;
              sar_next       = '0;
              band_seq_next  = 5'd16;
              hold_next      = 1'b1;
              precharge_next = 1'b1;
            end
          end else if (watch_end) begin
            error_next = '0;
          end
        end

        default: begin
          hold_next      = 1'b1;
          precharge_next = 1'b0;
          timer_next     = timer;
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      state      <= STARTUP;
      step       <= SETTLE;
      timer      <= '0;
      run_length <= '0;
      attempt    <= '0;
      sar        <= '0;
      band_seq   <= 5'd16;
      array_seq  <= 3'd4;
      count      <= '0;
      count_fast <= '0;
      restarts   <= '0;
      held       <= '0;
      waiting    <= 1'b0;
      hold       <= 1'b1;
      precharge  <= 1'b1;
      lock_q     <= 1'b0;
      cal_fail_q <= 1'b0;
      no_lock_q  <= 1'b0;
      error      <= '0;
      last_count <= '0;
      en         <= 1'b0;
    end else begin
      state      <= state_next;
      step       <= step_next;
      timer      <= timer_next;
      run_length <= run_length_next;
      attempt    <= attempt_next;
      sar        <= sar_next;
      band_seq   <= band_seq_next;
      array_seq  <= array_seq_next;
      count      <= count_next;
      count_fast <= count_fast_next;
      restarts   <= restarts_next;
      held       <= held_next;
      waiting    <= waiting_next;
      hold       <= hold_next;
      precharge  <= precharge_next;
      lock_q     <= lock_next;
      cal_fail_q <= cal_fail_next;
      no_lock_q  <= no_lock_next;
      error      <= error_next;
      last_count <= last_count_next;
      en         <= run;
    end

  // OUTPUTS
  logic searching;

  assign searching = state == STARTUP || state == BAND_SEARCH;
  assign band      = manual ? band_manual : band_seq;
  assign array     = manual ? array_manual : searching ? array_home : array_seq;
  assign icp       = icp_override ? icp_manual : ICP_DEFAULT;
  assign cp_hold   = hold | ref_lost;
  assign vctrl_pre = precharge;
  assign lock      = lock_q;
  assign cal_fail  = cal_fail_q;
  assign no_lock   = no_lock_q;

  // READ BACK
  logic [7:0] map_read;

  assign map_read = {{4{map_offset[3]}}, map_offset};

  always_comb
    case (addr)
      3'd0:    rdata = {4'b0000, icp_override, manual, 1'b0, run};
      3'd1:    rdata = {3'b000, band};
      3'd2:    rdata = {5'b00000, array};
      3'd3:    rdata = {5'b00000, icp};
      3'd4:    rdata = {state, lost_seen, no_lock_q, cal_fail_q, lol, lock_q};
      3'd5:    rdata = map_read;
      3'd6:    rdata = last_count;
      default: rdata = ID_CODE;
    endcase

endmodule
