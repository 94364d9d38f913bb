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
  output logic       vco_en,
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
  localparam logic [2:0] SURVEY      = 3'd6;

  // Steps within a state
  localparam logic [1:0] SETTLE = 2'd0;   // search settle or precharge
  localparam logic [1:0] CLOSE  = 2'd1;   // loop closed, not yet judged
  localparam logic [1:0] COUNT  = 2'd2;   // counted or judged
  localparam logic [1:0] PICK   = 2'd3;   // nearest array code sought

  // CYCLE COUNTS (clk)
  localparam int STARTUP_CYCLES   = 128;
  localparam int SURVEY_SETTLE    = 16;   // also the VCO's turn-off before the first code
  localparam int SURVEY_CYCLES    = 128;
  localparam int PICK_CYCLES      = 8;    // one array code compared a cycle
  localparam int SETTLE_CYCLES    = 32;   // also the VCO's restart after the survey
  localparam int SEARCH_CYCLES    = 256;
  localparam int BRACKET_CYCLES   = 512;
  localparam int RECOUNT_CYCLES   = 256;
  localparam int PRECHARGE_CYCLES = 32;
  localparam int CLOSE_CYCLES     = 200;
  localparam int CAL_CYCLES       = 256;
  localparam int LOCK_CYCLES      = 512;
  localparam int LOCK_TIMEOUT     = 2048;
  localparam int WATCH_CYCLES     = 8192;  // LOCKED judges the error change over each window
  localparam int HOLD_CYCLES      = 65536; // LOCKED held this long clears the restart count
  localparam int QUIET_LIMIT      = 16;   // fbclk cycles without a toggle
  localparam int BRACKET_TRIES    = 5;    // 512-cycle reads before the search gives up a side
  localparam int CANDIDATES       = 3;

  // COUNT SCALE
  // Counts are kept as if taken over 512 cycles, so 512 is 6.4 GHz and one unit 12.5 MHz. A
  // divider injected near the middle of its lock range runs PULL units below its free-running
  // count. A band moves the VCO by about BAND_STEP half units near 6.4 GHz (the VCO bench gives
  // 2.1 to 2.9 units over corners).
  localparam int TARGET    = 512;
  localparam int PULL      = -3;
  localparam int BAND_STEP = 5;           // in half units
  localparam int PER_UNIT  = 13;          // bands per unit, in 1/32, about 2 / BAND_STEP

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
  logic [2:0] start_code;               // array code of the first search read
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
      start_code   <= 3'd3;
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
          3'd5: start_code   <= wdata[2:0];
          default: ;
        endcase
      end

      // Sticky bits clear on a written one
      if (lol_event) lol <= 1'b1;
      else if (write_strobe && addr == 3'd4 && wdata[1]) lol <= 1'b0;
      if ((lost && !lost_last) || gap) lost_seen <= 1'b1;
      else if (write_strobe && addr == 3'd4 && wdata[4]) lost_seen <= 1'b0;
    end

  // SEQUENCER STATE
  logic [2:0]  state, state_next;
  logic [1:0]  step, step_next;
  logic [1:0]  phase, phase_next;          // calibration: order, recount, confirm
  logic [10:0] timer, timer_next;
  logic [9:0]  run_length, run_length_next;
  logic [2:0]  slot, slot_next;            // survey code, recount or candidate
  logic [2:0]  reads, reads_next;          // search reads so far
  logic [4:0]  band_seq, band_seq_next;
  logic [2:0]  array_seq, array_seq_next;
  logic [9:0]  count, count_next;
  logic [7:0][7:0]  free, free_next;       // survey counts over 128 cycles
  logic [13:0] recount, recount_next;      // distance of the nearest code by its recount
  logic        swap, swap_next;            // the second code is nearer by the recount
  logic [CANDIDATES-1:0][2:0] candidate, candidate_next;
  logic signed [13:0] estimate, estimate_next;   // sought frequency, in half units
  logic [2:0]  best, best_next;
  logic [13:0] best_distance, best_distance_next;
  logic [10:0] last_value, last_value_next;
  logic [4:0]  last_band, last_band_next;
  logic        last_fast, last_fast_next;
  logic [1:0]  restarts, restarts_next;
  logic [15:0] held, held_next;            // cycles in LOCKED
  logic        watch_end;
  logic        hold_done;
  logic        waiting, waiting_next;
  logic        hold, hold_next;
  logic        precharge, precharge_next;
  logic        vco_on, vco_on_next;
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

  // COUNTS
  logic [9:0]  count_step;
  logic [9:0]  window;
  logic        window_done;
  logic [10:0] value;                      // the read just ended, in 512-cycle units
  logic        fast;

  assign count_step  = count + 10'(delta) < count ? 10'h3ff : count + 10'(delta);
  assign window      = reads < 3'd2 ? 10'(SEARCH_CYCLES) : 10'(BRACKET_CYCLES);
  assign window_done = timer == 11'(window) - 11'd1;
  assign value       = reads < 3'd2 ? {count_step, 1'b0} : {1'b0, count_step};
  assign fast        = value >= 11'(TARGET);

  // NEXT BAND
  // The first two reads move the band by the count error over the nominal band step, and the
  // reads after them walk one band at a time towards 6.4 GHz until the sign turns. A higher
  // band code adds capacitance, so a fast band moves up.
  logic signed [11:0] miss;
  logic signed [16:0] jump;
  logic signed [6:0]  moved;
  logic [4:0]         band_jump;
  logic [4:0]         band_walk;
  logic               walk_ends;

  assign miss      = $signed({1'b0, value}) - 12'sd512;
  assign jump      = (17'(miss) * 17'(PER_UNIT) + 17'sd16) >>> 5;
  assign moved     = 7'(band_seq) + (jump > 17'sd31 ? 7'sd31 : jump < -17'sd31 ? -7'sd31 : 7'(jump));
  assign band_jump = moved < 0 ? 5'd0 : moved > 7'sd31 ? 5'd31 : moved[4:0];
  assign band_walk = fast ? band_seq + 5'd1 : band_seq - 5'd1;
  assign walk_ends = fast ? band_seq == 5'd31 : band_seq == 5'd0;

  // NEAREST CODE
  // Each code's free-running count less the pull, against the frequency sought, in half units
  // so that half a band step stays exact. One code is compared a clk cycle, and calibration
  // makes three passes, each passing over the codes that earlier passes took.
  logic [2:0]         scan_code;
  logic [1:0]         scan_pass;
  logic signed [13:0] centre;
  logic signed [13:0] apart;
  logic [13:0]        distance;
  logic               taken;
  logic [13:0]        prior_distance;
  logic               nearer;
  logic [2:0]         picked;

  assign scan_code = timer[2:0];
  assign scan_pass = timer[4:3];
  assign centre    = $signed({3'b000, free[scan_code], 3'b000}) + 14'sd2 * 14'(PULL);
  assign apart     = centre - estimate;
  assign distance  = apart < 0 ? 14'(-apart) : 14'(apart);
  assign taken     = state == ARRAY_CAL && ((scan_pass > 2'd0 && candidate[0] == scan_code) ||
                                            (scan_pass > 2'd1 && candidate[1] == scan_code));
  assign prior_distance = scan_code == 3'd0 ? '1 : best_distance;
  assign nearer    = !taken && distance < prior_distance;
  assign picked    = nearer ? scan_code : best;

  // RECOUNTED CODES
  // The two nearest codes are counted again over 256 cycles, and the nearer of them is tried
  // first. Each recount's distance is taken as it ends, so that one subtractor serves both.
  logic signed [13:0] recount_apart;
  logic [13:0]        recount_distance;

  assign recount_apart    = $signed({2'b00, count_step, 2'b00}) + 14'sd2 * 14'(PULL) - estimate;
  assign recount_distance = recount_apart < 0 ? 14'(-recount_apart) : 14'(recount_apart);

  // BRACKET CHOICE
  // The band of the pair whose count is nearer 512 is kept, and a tie keeps the faster band.
  logic [10:0] miss_now;
  logic [10:0] miss_last;
  logic        keep_last;

  assign miss_now  = fast ? value - 11'(TARGET) : 11'(TARGET) - value;
  assign miss_last = last_fast ? last_value - 11'(TARGET) : 11'(TARGET) - last_value;
  assign keep_last = last_fast ? miss_last <= miss_now : miss_last < miss_now;

  // CALIBRATION REFERENCE
  // The VCO count at mid vctrl that calibration seeks. Of the pair, the read on a code that
  // does not lock sits between the band and that code, so the two reads are averaged, one moved
  // by a band step, and the result is held within half a step of 6.4 GHz, where the band kept
  // must lie.
  function automatic logic signed [13:0] reference(input logic signed [13:0] doubled);
    if (doubled > 14'sd2 * 14'(TARGET) + 14'(BAND_STEP))      return 14'sd2 * 14'(TARGET) + 14'(BAND_STEP);
    else if (doubled < 14'sd2 * 14'(TARGET) - 14'(BAND_STEP)) return 14'sd2 * 14'(TARGET) - 14'(BAND_STEP);
    else                                                      return doubled;
  endfunction

  logic signed [13:0] pair_sum;

  assign pair_sum = $signed({3'b000, value}) + $signed({3'b000, last_value}) +
                    ((keep_last ? last_fast : fast) ? 14'sd3 : -14'sd2);

  // SEQUENCER
  logic research;                          // search again from the survey
  logic give_up;                           // third restart without a long lock

  always_comb begin
    state_next         = state;
    step_next          = step;
    phase_next         = phase;
    timer_next         = timer + 11'd1;
    run_length_next    = run_length;
    slot_next          = slot;
    reads_next         = reads;
    band_seq_next      = band_seq;
    array_seq_next     = array_seq;
    count_next         = count;
    free_next          = free;
    recount_next       = recount;
    swap_next          = swap;
    candidate_next     = candidate;
    estimate_next      = estimate;
    best_next          = best;
    best_distance_next = best_distance;
    last_value_next    = last_value;
    last_band_next     = last_band;
    last_fast_next     = last_fast;
    restarts_next      = restarts;
    held_next          = held;
    waiting_next       = waiting;
    hold_next          = hold;
    precharge_next     = precharge;
    vco_on_next        = vco_on;
    lock_next          = lock_q;
    cal_fail_next      = cal_fail_q;
    no_lock_next       = no_lock_q;
    error_next         = error_step;
    last_count_next    = last_count;
    lol_event          = 1'b0;
    research           = 1'b0;
    give_up            = 1'b0;

    if (restart || !run) begin
      state_next     = STARTUP;
      step_next      = SETTLE;
      timer_next     = '0;
      band_seq_next  = 5'd16;
      restarts_next  = '0;
      waiting_next   = 1'b0;
      hold_next      = 1'b1;
      precharge_next = 1'b1;
      vco_on_next    = 1'b1;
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
          research = 1'b1;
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
              if (manual) state_next = LOCKING;
              else        research   = 1'b1;
            end
          end
        end

        SURVEY: begin
          // VCO off, each array code's free-running divider counted in turn
          if (step == SETTLE) begin
            if (timer == 11'(SURVEY_SETTLE - 1)) begin
              step_next  = COUNT;
              timer_next = '0;
              count_next = '0;
            end
          end else begin
            count_next = count_step;
            if (timer == 11'(SURVEY_CYCLES - 1)) begin
              free_next[slot] = count_step > 10'd255 ? 8'd255 : count_step[7:0];
              step_next       = SETTLE;
              timer_next      = '0;
              if (slot == 3'd7) begin
                state_next     = BAND_SEARCH;
                reads_next     = '0;
                band_seq_next  = 5'd16;
                array_seq_next = start_code;
                vco_on_next    = 1'b1;
              end else begin
                slot_next      = slot + 3'd1;
                array_seq_next = slot + 3'd1;
              end
            end
          end
        end

        BAND_SEARCH: begin
          case (step)
            PICK: begin
              best_next          = picked;
              best_distance_next = nearer ? distance : prior_distance;
              if (scan_code == 3'(PICK_CYCLES - 1)) begin
                array_seq_next = picked;
                step_next      = SETTLE;
                timer_next     = '0;
              end
            end
            SETTLE: begin
              if (timer == 11'(SETTLE_CYCLES - 1)) begin
                step_next  = COUNT;
                timer_next = '0;
                count_next = '0;
              end
            end
            default: begin
              count_next = count_step;
              if (window_done) begin
                last_count_next = count_step[7:0];
                reads_next      = reads + 3'd1;
                last_value_next = value;
                last_band_next  = band_seq;
                last_fast_next  = fast;
                step_next       = PICK;
                timer_next      = '0;
                if (reads < 3'd2) begin
                  band_seq_next = band_jump;
                  estimate_next = 14'sd2 * 14'(value) - 14'(BAND_STEP) * (14'(band_jump) - 14'(band_seq));
                end else if (reads > 3'd2 && fast != last_fast) begin
                  band_seq_next = keep_last ? last_band : band_seq;
                  estimate_next = reference(pair_sum);
                  state_next    = ARRAY_CAL;
                  phase_next    = 2'd0;
                end else if (walk_ends || reads == 3'(1 + BRACKET_TRIES)) begin
                  // No sign change within reach: the band read last is the nearest one seen
                  estimate_next = reference($signed({2'b00, value, 1'b0}));
                  state_next    = ARRAY_CAL;
                  phase_next    = 2'd0;
                end else begin
                  // A read on a code that does not lock sits between the band and the code, so
                  // the walk moves its estimate by the band step rather than from the read.
                  band_seq_next = band_walk;
                  estimate_next = estimate - (fast ? 14'(BAND_STEP) : -14'(BAND_STEP));
                end
              end
            end
          endcase
        end

        ARRAY_CAL: begin
          case (phase)
            2'd0: begin
              // three passes for the nearest codes, in order
              best_next          = picked;
              best_distance_next = nearer ? distance : prior_distance;
              if (scan_code == 3'(PICK_CYCLES - 1)) candidate_next[scan_pass] = picked;
              if (timer == 11'(PICK_CYCLES * CANDIDATES - 1)) begin
                phase_next     = 2'd1;
                step_next      = SETTLE;
                timer_next     = '0;
                slot_next      = '0;
                array_seq_next = candidate[0];
                vco_on_next    = 1'b0;
              end
            end
            2'd1: begin
              // the two nearest again, free running
              array_seq_next = candidate[slot];
              if (step == SETTLE) begin
                if (timer == 11'(SURVEY_SETTLE - 1)) begin
                  step_next  = COUNT;
                  timer_next = '0;
                  count_next = '0;
                end
              end else begin
                count_next = count_step;
                if (timer == 11'(RECOUNT_CYCLES - 1)) begin
                  if (slot == 3'd0) recount_next = recount_distance;
                  else              swap_next    = recount_distance < recount;
                  step_next  = SETTLE;
                  timer_next = '0;
                  if (slot == 3'd1) begin
                    phase_next  = 2'd2;
                    step_next   = PICK;
                    slot_next   = '0;
                    vco_on_next = 1'b1;
                  end else begin
                    slot_next = 3'd1;
                  end
                end
              end
            end
            default: begin
              // nearest first, confirmed with the loop closed
              array_seq_next = candidate[slot];
              case (step)
                PICK: begin
                  // a tie keeps the survey's order
                  if (swap) begin
                    candidate_next[0] = candidate[1];
                    candidate_next[1] = candidate[0];
                  end
                  array_seq_next = swap ? candidate[1] : candidate[0];
                  timer_next     = '0;
                  step_next      = SETTLE;
                end
                SETTLE: begin
                  hold_next      = 1'b1;
                  precharge_next = 1'b1;
                  if (timer == 11'(PRECHARGE_CYCLES - 1)) begin
                    step_next      = CLOSE;
                    timer_next     = '0;
                    hold_next      = 1'b0;
                    precharge_next = 1'b0;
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
                    hold_next  = 1'b1;
                    step_next  = SETTLE;
                    timer_next = '0;
                    if (slot == 3'(CANDIDATES - 1)) begin
                      state_next     = FAIL;
                      cal_fail_next  = 1'b1;
                      precharge_next = 1'b0;
                    end else begin
                      slot_next = slot + 3'd1;
                    end
                  end else if (timer == 11'(CAL_CYCLES - 1)) begin
                    state_next      = LOCKING;
                    step_next       = COUNT;
                    timer_next      = '0;
                    run_length_next = '0;
                  end
                end
              endcase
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
              give_up  = restarts == 2'd2;
              research = restarts != 2'd2;
            end
          end
        end

        LOCKED: begin
          held_next = held + 16'd1;
          if (hold_done) restarts_next = '0;
          if (error_outside) begin
            lol_event = 1'b1;
            lock_next = 1'b0;
            give_up   = restarts == 2'd2;
            research  = restarts != 2'd2;
          end else if (watch_end) begin
            error_next = '0;
          end
        end

        default: begin
          hold_next      = 1'b1;
          precharge_next = 1'b0;
          vco_on_next    = 1'b1;
          timer_next     = timer;
        end
      endcase
    end

    // RESTARTS
    // A restart after a timeout or a loss of lock counts against no_lock, one after power-on or
    // a returned reference does not.
    if (give_up) begin
      state_next   = FAIL;
      no_lock_next = 1'b1;
      hold_next    = 1'b1;
    end else if (research) begin
      if (state == LOCKING || state == LOCKED) restarts_next = restarts + 2'd1;
      timer_next     = '0;
      step_next      = SETTLE;
      hold_next      = 1'b1;
      precharge_next = 1'b1;
      if (manual) begin
        state_next  = LOCKING;
        vco_on_next = 1'b1;
      end else begin
        state_next     = SURVEY;
        slot_next      = '0;
        band_seq_next  = 5'd16;
        array_seq_next = '0;
        vco_on_next    = 1'b0;
      end
    end
  end

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      state         <= STARTUP;
      step          <= SETTLE;
      phase         <= '0;
      timer         <= '0;
      run_length    <= '0;
      slot          <= '0;
      reads         <= '0;
      band_seq      <= 5'd16;
      array_seq     <= 3'd3;
      count         <= '0;
      free          <= '0;
      recount       <= '0;
      swap          <= 1'b0;
      candidate     <= '0;
      estimate      <= '0;
      best          <= '0;
      best_distance <= '0;
      last_value    <= '0;
      last_band     <= '0;
      last_fast     <= 1'b0;
      restarts      <= '0;
      held          <= '0;
      waiting       <= 1'b0;
      hold          <= 1'b1;
      precharge     <= 1'b1;
      vco_on        <= 1'b1;
      lock_q        <= 1'b0;
      cal_fail_q    <= 1'b0;
      no_lock_q     <= 1'b0;
      error         <= '0;
      last_count    <= '0;
      en            <= 1'b0;
    end else begin
      state         <= state_next;
      step          <= step_next;
      phase         <= phase_next;
      timer         <= timer_next;
      run_length    <= run_length_next;
      slot          <= slot_next;
      reads         <= reads_next;
      band_seq      <= band_seq_next;
      array_seq     <= array_seq_next;
      count         <= count_next;
      free          <= free_next;
      recount       <= recount_next;
      swap          <= swap_next;
      candidate     <= candidate_next;
      estimate      <= estimate_next;
      best          <= best_next;
      best_distance <= best_distance_next;
      last_value    <= last_value_next;
      last_band     <= last_band_next;
      last_fast     <= last_fast_next;
      restarts      <= restarts_next;
      held          <= held_next;
      waiting       <= waiting_next;
      hold          <= hold_next;
      precharge     <= precharge_next;
      vco_on        <= vco_on_next;
      lock_q        <= lock_next;
      cal_fail_q    <= cal_fail_next;
      no_lock_q     <= no_lock_next;
      error         <= error_next;
      last_count    <= last_count_next;
      en            <= run;
    end

  // OUTPUTS
  assign band      = manual ? band_manual : band_seq;
  assign array     = manual ? array_manual : array_seq;
  assign icp       = icp_override ? icp_manual : ICP_DEFAULT;
  assign cp_hold   = hold | ref_lost;
  assign vctrl_pre = precharge;
  assign vco_en    = vco_on;
  assign lock      = lock_q;
  assign cal_fail  = cal_fail_q;
  assign no_lock   = no_lock_q;

  // READ BACK
  always_comb
    case (addr)
      3'd0:    rdata = {4'b0000, icp_override, manual, 1'b0, run};
      3'd1:    rdata = {3'b000, band};
      3'd2:    rdata = {5'b00000, array};
      3'd3:    rdata = {5'b00000, icp};
      3'd4:    rdata = {state, lost_seen, no_lock_q, cal_fail_q, lol, lock_q};
      3'd5:    rdata = {5'b00000, start_code};
      3'd6:    rdata = last_count;
      default: rdata = ID_CODE;
    endcase

endmodule
