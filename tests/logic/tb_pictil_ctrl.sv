`timescale 1ps/1ps

module tb_pictil_ctrl;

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

  logic       gate_open = 1'b1;      // short gaps, in whole reference cycles
  logic       ref_pin;

  assign ref_pin = ref_clk & gate_open;

  pictil_ctrl dut (.ref_clk(ref_pin), .*);

  localparam logic [2:0] STARTUP = 3'd0, BAND_SEARCH = 3'd1, ARRAY_CAL = 3'd2, LOCKING = 3'd3,
                         LOCKED = 3'd4, FAIL = 3'd5, SURVEY = 3'd6;
  localparam logic [1:0] COUNT = 2'd2;

  // LOOP MODEL
  // The loop settles at once. Closed, it aims the VCO at 6.4 GHz within the band's reach, and
  // the divider gives 6.4 GHz only where it locks there. Frequencies are in VCO terms.
  real band_top = 6.95e9;          // band 0 at mid vctrl
  real band_step = 33e6;
  real band_shift = 0.0;
  real reach = 60e6;               // each side of mid vctrl
  real jump = 0.0;
  real tune = 0.0;
  real f_vco = 6.4e9;
  real f_divided = 6.4e9;
  real f_fb = 100e6;
  logic reference_on = 1'b1;
  integer ref_phase = 0;

  // DIVIDER MODEL
  // Each array code has its own free-running frequency. Injected, the divider locks within
  // ilfd_half of its centre, which the pull puts below the free-running frequency, and outside
  // that range its mean rate follows Adler's equation, between the VCO and its own centre.
  real ilfd_free [8];
  real ilfd_half = 130e6;          // lock half range of an array code
  real ilfd_half_nominal = 130e6;
  real pull = -40e6;

  function automatic real band_mid(input logic [4:0] code);
    return band_top - code * band_step + band_shift + jump;
  endfunction

  task automatic place_ilfd(input real shift);
    for (int code = 0; code < 8; code++)
      ilfd_free[code] = band_top - (4.0 * code + 1.5) * band_step - pull + shift;
  endtask

  function automatic real array_centre(input logic [2:0] code);
    return ilfd_free[code] + pull;
  endfunction

  function automatic logic divides(input real f, input logic [2:0] code);
    real apart;
    apart = array_centre(code) - f;
    return apart <= ilfd_half && apart >= -ilfd_half;
  endfunction

  function automatic real divider_rate(input real f, input logic [2:0] code, input logic injected);
    real apart;
    if (!injected) return ilfd_free[code];
    apart = array_centre(code) - f;
    if (divides(f, code)) return f;
    return f + (apart > 0.0 ? 1.0 : -1.0) * $sqrt(apart * apart - ilfd_half * ilfd_half);
  endfunction

  task automatic settle_loop;
    real wanted;
    if (vctrl_pre) begin
      tune = 0.0;
    end else if (!cp_hold && reference_on && gate_open) begin
      wanted = 6.4e9 - band_mid(band);
      tune = wanted > reach ? reach : wanted < -reach ? -reach : wanted;
    end
    f_vco = band_mid(band) + tune;
    f_divided = divider_rate(f_vco, array, vco_en);
    f_fb = f_divided / 64.0;
  endtask

  // NEAREST CODES
  function automatic logic [4:0] nearest_band;
    real best;
    nearest_band = 5'd0;
    best = 1e12;
    for (int code = 0; code < 32; code++)
      if ($abs(band_mid(5'(code)) - 6.4e9) < best) begin
        best = $abs(band_mid(5'(code)) - 6.4e9);
        nearest_band = 5'(code);
      end
  endfunction

  // One count of a 512-cycle read either way, the finest the search can tell bands apart
  function automatic logic band_is_nearest(input logic [4:0] code);
    return $abs(band_mid(code) - 6.4e9) <= $abs(band_mid(nearest_band()) - 6.4e9) + 12.5e6;
  endfunction

  function automatic logic [2:0] nearest_code(input real f);
    real best;
    nearest_code = 3'd0;
    best = 1e12;
    for (int code = 0; code < 8; code++)
      if ($abs(array_centre(3'(code)) - f) < best) begin
        best = $abs(array_centre(3'(code)) - f);
        nearest_code = 3'(code);
      end
  endfunction

  // CLOCKS
  always begin
    if (!reference_on) begin
      ref_clk = 1'b0;
      wait (reference_on);
      #(ref_phase);
    end
    #2500 ref_clk = reference_on ? ~ref_clk : 1'b0;
  end

  always begin
    if (en !== 1'b1) begin
      fbclk = 1'b0;
      wait (en === 1'b1);
    end
    settle_loop();
    #(0.5e12 / f_fb) fbclk = ~fbclk;
  end

  // REGISTER ACCESS
  task automatic write_register(input logic [2:0] where, input logic [7:0] value);
    wait (dut.clk_rst_n);
    @(negedge dut.clk);
    sel = 1'b1;
    write = 1'b1;
    addr = where;
    wdata = value;
    @(negedge dut.clk);
    sel = 1'b0;
    write = 1'b0;
    addr = 3'd4;
  endtask

  task automatic read_register(input logic [2:0] where, output logic [7:0] value);
    addr = where;
    #1 value = rdata;
    addr = 3'd4;
  endtask

  // STATE WATCH
  logic [2:0] state;
  logic       searched;            // entered BAND_SEARCH since cleared
  logic       surveyed;            // entered SURVEY since cleared
  logic [4:0] band_first;          // first band set since cleared
  logic       band_moved;

  assign state = dut.state;

  always @(state) if (state == BAND_SEARCH) searched = 1'b1;
  always @(state) if (state == SURVEY) surveyed = 1'b1;
  always @(band) if (!band_moved) begin band_first = band; band_moved = 1'b1; end

  task automatic clear_watch;
    searched = 1'b0;
    surveyed = 1'b0;
    band_moved = 1'b0;
  endtask

  // SEARCH READS
  // Each read is judged against the band's own error at mid vctrl. A read within one count of
  // its window (25 MHz over 256 cycles, 12.5 MHz over 512) may fall either way.
  integer search_reads = 0;
  integer sign_errors = 0;
  integer unlocked_reads = 0;
  logic   first_unlocked = 1'b0;
  logic   trace_reads = 1'b0;
  logic   vco_on_in_survey = 1'b0;

  always @(state)
    if (trace_reads)
      $display("  %.2f us: state %0d, band %0d, array %0d", $realtime / 1e6, state, band, array);

  always @(posedge dut.clk)
    if (state == BAND_SEARCH && dut.step == COUNT && dut.window_done) begin : judge_read
      real error, resolution;
      logic locked;
      error = band_mid(band) - 6.4e9;
      resolution = dut.reads < 3'd2 ? 25e6 : 12.5e6;
      locked = divides(band_mid(band), array);
      if ($abs(error) > resolution && (error > 0.0) != dut.fast) sign_errors = sign_errors + 1;
      if (!locked) unlocked_reads = unlocked_reads + 1;
      if (dut.reads == 3'd0) first_unlocked = !locked;
      search_reads = search_reads + 1;
      if (trace_reads)
        $display("  read %0d: band %0d (%.1f MHz off) on code %0d %s, value %0d, %s", dut.reads,
                 band, error / 1e6, array, locked ? "locked" : "free", dut.value,
                 dut.fast ? "fast" : "slow");
    end

  integer survey_windows = 0;       // survey counts ended since cleared

  always @(posedge dut.clk)
    if (state == SURVEY && dut.step == COUNT && dut.timer == 11'd127)
      survey_windows = survey_windows + 1;

  always @(posedge dut.clk)
    if ((state == SURVEY || (state == ARRAY_CAL && dut.phase == 2'd1)) && dut.step == COUNT &&
        vco_en)
      vco_on_in_survey = 1'b1;

  task automatic clear_reads;
    search_reads = 0;
    sign_errors = 0;
    unlocked_reads = 0;
    first_unlocked = 1'b0;
    vco_on_in_survey = 1'b0;
  endtask

  // CASE RESULTS
  integer cases = 0;
  integer failures = 0;

  task automatic report(input string name, input logic ok, input string detail);
    cases = cases + 1;
    if (!ok) failures = failures + 1;
    $display("case %s: %s %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  task automatic power_on(input integer phase, input logic with_reference);
    rst_n = 1'b0;
    reference_on = 1'b0;
    band_shift = 0.0;
    place_ilfd(0.0);
    ilfd_half = ilfd_half_nominal;
    jump = 0.0;
    gate_open = 1'b1;
    ref_phase = phase;
    clear_reads();
    #20000;
    reference_on = with_reference;
    #20000 rst_n = 1'b1;
  endtask

  task automatic wait_for(input logic [2:0] wanted, input real limit_us, output real took_us);
    real start;
    start = $realtime;
    while (state != wanted && $realtime - start < limit_us * 1e6) #10000;
    took_us = ($realtime - start) / 1e6;
  endtask

  // REFERENCE GAPS
  // The gate closes in the low half of a reference cycle, so that a gap of n clk cycles removes
  // exactly 2n rising reference edges.
  task automatic drop_reference(input integer clk_cycles);
    @(negedge ref_clk);
    #1000 gate_open = 1'b0;
    #(clk_cycles * 10000) gate_open = 1'b1;
  endtask

  logic       lock_fell;
  logic       relocking;           // entered LOCKING since cleared
  logic       fail_seen;

  always @(negedge lock) lock_fell = 1'b1;
  always @(state) if (state == LOCKING) relocking = 1'b1;
  always @(state) if (state == FAIL) fail_seen = 1'b1;

  task automatic clear_events;
    clear_watch();
    lock_fell = 1'b0;
    relocking = 1'b0;
    fail_seen = 1'b0;
  endtask

  function automatic logic sticky_lost;
    return dut.lost_seen;
  endfunction

  localparam integer GAP_COUNT = 8;
  integer gap_cycles [GAP_COUNT] = '{1, 2, 3, 6, 10, 14, 20, 32};

  // One gap of the given length in the given state. Returns a problem, or an empty string.
  task automatic gap_in_state(input logic [2:0] where, input integer cycles, output string problem);
    real waited;
    logic [4:0] band_at;
    logic [2:0] array_at;
    logic tolerated;

    tolerated = cycles == 1;
    problem = "";
    power_on(0, 1'b1);
    wait_for(where, 80.0, waited);
    if (state != where) begin
      problem = "state never reached";
      return;
    end
    case (where)
      BAND_SEARCH: begin
        wait (dut.reads != 3'd0);
        #1000000;
      end
      ARRAY_CAL: #1000000;
      LOCKING:   #1000000;
      default:   #2000000;
    endcase
    band_at = band;
    array_at = array;
    clear_events();
    drop_reference(cycles);

    if (where == LOCKING || where == LOCKED) begin
      wait_for(FAIL, 15.0, waited);
      if (surveyed || searched || fail_seen) problem = "searched again";
      else if (!lock) problem = "no lock 15 us after the gap";
      else if (band != band_at || array != array_at) problem = "codes moved";
      else if (tolerated && relocking && where == LOCKED) problem = "lock dropped";
      else if (!tolerated && !sticky_lost()) problem = "sticky ref_lost clear";
      else if (!tolerated && where == LOCKED && !relocking) problem = "LOCKING not resumed";
    end else begin
      wait_for(LOCKED, 80.0, waited);
      if (tolerated && (surveyed || sticky_lost())) problem = "search restarted";
      else if (!tolerated && !(surveyed && searched && sticky_lost()))
        problem = "search not restarted";
      else if (state != LOCKED) problem = "no lock";
      else if (!band_is_nearest(band)) problem = $sformatf("locked on band %0d", band);
    end
  endtask

  task automatic gap_sweep(input logic [2:0] where, input string name);
    string problem, missed;
    missed = "";
    for (int i = 0; i < GAP_COUNT; i++) begin
      gap_in_state(where, gap_cycles[i], problem);
      if (problem != "") missed = {missed, $sformatf(" %0d: %s;", gap_cycles[i], problem)};
    end
    if (missed == "") missed = "gaps of 1 to 32 clk cycles";
    report(name, missed == "gaps of 1 to 32 clk cycles", missed);
  endtask

  // GROUPS
  string group = "all";

  function automatic logic runs(input string which);
    return group == "all" || group == which;
  endfunction

  // CASES
  real took;
  logic [4:0] band_was;
  logic [2:0] array_was;
  logic [7:0] count_was;
  logic [7:0] value;
  logic ok;

  initial begin
    if ($value$plusargs("group=%s", group)) ;
    if ($test$plusargs("reads")) trace_reads = 1'b1;
    if (runs("base")) base_cases();
    if (runs("sweep")) sweep_cases();
    if (runs("repairs")) repair_cases();
    if (runs("sequence")) sequence_cases();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // A cold start that ends in lock on the nearest band and the code nearest the VCO
  function automatic logic locked_nearest;
    return state == LOCKED && lock && !cp_hold && !vctrl_pre && vco_en && band_is_nearest(band) &&
           array == nearest_code(f_vco) && !cal_fail && !no_lock;
  endfunction

  task automatic base_cases;
    // Cold start, reference leading and lagging
    for (int lag = 0; lag < 2; lag++) begin
      power_on(lag ? 7300 : 0, 1'b1);
      wait_for(LOCKED, 60.0, took);
      ok = locked_nearest() && !vco_on_in_survey && sign_errors == 0;
      report(lag ? "cold_start_lagging" : "cold_start_leading", ok,
             $sformatf("lock %.2f us band %0d array %0d, %0d reads", took, band, array,
                       search_reads));
    end

    // Every array code divides only far above the band
    power_on(0, 1'b1);
    place_ilfd(1e9);
    wait_for(FAIL, 80.0, took);
    #5000000;
    ok = state == FAIL && cal_fail && !no_lock && cp_hold && !lock;
    report("array_cal_fail", ok, $sformatf("FAIL after %.2f us", took));

    // No band reaches 6.4 GHz, 20 MHz short at the end of the fastest band, and the divider
    // moved with the VCO
    power_on(0, 1'b1);
    band_shift = 6.38e9 - band_top - reach;
    place_ilfd(band_shift);
    wait_for(FAIL, 250.0, took);
    ok = state == FAIL && no_lock && !cal_fail && cp_hold && !lock;
    report("vco_out_of_range", ok, $sformatf("FAIL after %.2f us", took));

    // Reference lost in LOCKED and returned
    power_on(0, 1'b1);
    wait_for(LOCKED, 60.0, took);
    band_was = band;
    array_was = array;
    clear_watch();
    reference_on = 1'b0;
    #1000000;
    ok = ref_lost && cp_hold;
    reference_on = 1'b1;
    wait_for(LOCKING, 1.0, took);
    wait_for(LOCKED, 20.0, took);
    read_register(3'd4, value);
    ok = ok && state == LOCKED && !surveyed && !searched && !band_moved && band == band_was &&
         array == array_was && !ref_lost && value[4];
    report("ref_lost_locked", ok, $sformatf("lock again %.2f us after return", took));

    // Reference lost during the band search
    power_on(0, 1'b1);
    wait_for(BAND_SEARCH, 20.0, took);
    wait (dut.reads != 3'd0);
    #1500000;
    read_register(3'd6, count_was);
    clear_watch();
    reference_on = 1'b0;
    #1000000;
    reference_on = 1'b1;
    #300000;
    read_register(3'd6, value);
    ok = value == count_was && state == SURVEY && band == 5'd16;
    wait_for(LOCKED, 80.0, took);
    ok = ok && locked_nearest() && surveyed;
    report("ref_lost_search", ok, $sformatf("count kept %0d, lock %.2f us after return", count_was, took));

    // No reference at power-on
    power_on(0, 1'b0);
    ok = 1'b1;
    repeat (50) begin
      #100000;
      ok = ok && ref_lost && cp_hold && !en;
    end
    reference_on = 1'b1;
    #2000000;
    ok = ok && !ref_lost && en;
    wait_for(LOCKED, 60.0, took);
    ok = ok && state == LOCKED;
    report("no_reference_at_power_on", ok, $sformatf("lock %.2f us after the reference", took));

    // Frequency jump in LOCKED
    power_on(0, 1'b1);
    wait_for(LOCKED, 60.0, took);
    band_was = band;
    clear_watch();
    jump = -80e6;
    wait_for(SURVEY, 10.0, took);
    read_register(3'd4, value);
    ok = value[1] && !lock;
    wait_for(LOCKED, 80.0, took);
    ok = ok && locked_nearest() && band != band_was && searched;
    report("frequency_jump", ok, $sformatf("band %0d to %0d", band_was, band));

    // Manual codes and pump override
    power_on(0, 1'b1);
    write_register(3'd1, 8'd17);
    write_register(3'd2, 8'd4);
    write_register(3'd3, 8'd5);
    clear_watch();
    write_register(3'd0, 8'h0f);
    #100000;
    ok = band == 5'd17 && array == 3'd4 && icp == 3'd5 && vco_en;
    for (int where = 0; where < 4; where++) begin
      read_register(3'(where), value);
      ok = ok && value == (where == 0 ? 8'h0d : where == 1 ? 8'd17 : where == 2 ? 8'd4 : 8'd5);
    end
    wait_for(LOCKED, 20.0, took);
    ok = ok && state == LOCKED && !surveyed && !searched && band == 5'd17;
    write_register(3'd0, 8'h03);
    #100000;
    read_register(3'd7, value);
    ok = ok && icp == 3'd3 && value == 8'h64;
    wait_for(LOCKED, 80.0, took);
    ok = ok && surveyed && searched;
    report("manual_codes", ok, $sformatf("band %0d array %0d icp %0d", band, array, icp));
  endtask

  task automatic sweep_cases;
    // Reference gaps in every state
    gap_sweep(BAND_SEARCH, "gap_sweep_band_search");
    gap_sweep(ARRAY_CAL, "gap_sweep_array_cal");
    gap_sweep(LOCKING, "gap_sweep_locking");
    gap_sweep(LOCKED, "gap_sweep_locked");

    // Restart count cleared by a long hold: two losses of lock, 700 us of lock, then two more
    power_on(0, 1'b1);
    wait_for(LOCKED, 60.0, took);
    for (int loss = 0; loss < 4; loss++) begin
      if (loss == 2) #700000000;
      jump = loss % 2 ? 0.0 : -80e6;
      wait_for(SURVEY, 10.0, took);
      wait_for(LOCKED, 80.0, took);
    end
    ok = state == LOCKED && !no_lock && dut.restarts == 2'd2;
    report("restart_count_hold", ok, $sformatf("state %0d, restart count %0d", state, dut.restarts));

    // Best band 4.5 MHz short: the lock test passes and each watch window must catch it
    power_on(0, 1'b1);
    band_shift = 6.3955e9 - band_top - reach;
    place_ilfd(band_shift);
    wait_for(LOCKED, 80.0, took);
    band_was = band;
    wait_for(SURVEY, 90.0, took);
    read_register(3'd4, value);
    ok = value[1] && took < 82.0;
    wait_for(FAIL, 400.0, took);
    ok = ok && state == FAIL && no_lock && !lock;
    report("stuck_short_locked", ok, $sformatf("lol on band %0d, then state %0d no_lock %0d",
                                               band_was, state, no_lock));
  endtask

  task automatic repair_cases;
    integer lock_rises;

    // Three one-cycle gaps in LOCKED, two of them in one watch window
    power_on(0, 1'b1);
    wait_for(LOCKED, 60.0, took);
    clear_events();
    #10000000 drop_reference(1);
    #74000000 drop_reference(1);
    #4000000 drop_reference(1);
    #4000000;
    ok = state == LOCKED && lock && !lock_fell && !relocking && !sticky_lost();
    report("tolerated_gaps_locked", ok, $sformatf("state %0d lock %0d after 92 us", state, lock));

    // Best band 12 MHz short, inside the lock test's resolution
    power_on(0, 1'b1);
    band_shift = 6.388e9 - band_top - reach;
    place_ilfd(band_shift);
    clear_events();
    lock_rises = 0;
    fork
      wait_for(FAIL, 400.0, took);
      forever @(posedge lock) lock_rises = lock_rises + 1;
    join_any
    disable fork;
    ok = state == FAIL && no_lock && !cal_fail && cp_hold && !lock && lock_rises <= 3;
    report("vco_near_miss", ok, $sformatf("FAIL after %.2f us, lock rose %0d times", took, lock_rises));

    // Manual codes with the reference lost during the precharge
    power_on(0, 1'b1);
    wait (dut.clk_rst_n);
    write_register(3'd0, 8'h05);
    wait (state == LOCKING && vctrl_pre);
    #100000 reference_on = 1'b0;
    #1000000 reference_on = 1'b1;
    wait_for(LOCKED, 20.0, took);
    #1000000;
    ok = state == LOCKED && lock && !vctrl_pre && !cp_hold;
    report("ref_lost_precharge", ok, $sformatf("lock %0d vctrl_pre %0d", lock, vctrl_pre));

    // Every code divides somewhere, none at 6.4 GHz
    power_on(0, 1'b1);
    ilfd_half = 20e6;
    place_ilfd(6.4e9 + 66e6 - array_centre(3'd3));
    wait_for(ARRAY_CAL, 60.0, took);
    clear_events();
    wait_for(FAIL, 30.0, took);
    #2000000;
    ok = state == FAIL && cal_fail && !no_lock && cp_hold && !lock && !relocking;
    report("array_cal_three_tries", ok, $sformatf("FAIL %.2f us after calibration began", took));

    // Reference lost in the third search read, with every band divided
    power_on(0, 1'b1);
    wait_for(BAND_SEARCH, 20.0, took);
    wait (dut.reads == 3'd2);
    band_was = band;
    #1000000;
    clear_events();
    reference_on = 1'b0;
    #1000000;
    reference_on = 1'b1;
    #1500000;
    ok = band == 5'd16 && state == SURVEY;
    wait_for(LOCKED, 80.0, took);
    ok = ok && locked_nearest() && surveyed;
    report("ref_lost_search_divided", ok, $sformatf("from band %0d, lock %.2f us after return", band_was, took));
  endtask

  // SEQUENCE CASES
  real ilfd_move = -270e6;         // search_code_unlocked, the divider against the VCO
  real edge_move = 17.5e6;         // cal_keeps_nearest, code 3 near its edge
  real gap_half = 35e6;            // cal_fail_no_code, lock half range

  task automatic sequence_cases;
    integer     tried;               // loop closings in calibration
    logic       edge_locks;
    real        edge_margin, middle_margin;

    if ($value$plusargs("ilfd_move=%g", ilfd_move)) ;
    if ($value$plusargs("gap_half=%g", gap_half)) ;

    // The first read and a later one on codes that do not lock their bands. With the codes 270 MHz
    // below the VCO, code 3 misses band 16 by 48 MHz beyond its lock range, the first read lands
    // 10 units slow and the search starts four bands low, where code 2 does not lock either. The
    // search passes from -280 to -260 MHz, and other moves are listed in the design note.
    power_on(0, 1'b1);
    place_ilfd(ilfd_move);
    wait_for(LOCKED, 80.0, took);
    ok = locked_nearest() && first_unlocked && unlocked_reads >= 2 && sign_errors == 0;
    report("search_code_unlocked", ok,
           $sformatf({"ILFD moved %.0f MHz: %0d of %0d reads unlocked, %0d sign errors beyond ",
                      "one count, band %0d array %0d, lock %.2f us"}, ilfd_move / 1e6,
                     unlocked_reads, search_reads, sign_errors, band, array, took));

    // Codes 3 and 4 both lock 6.4 GHz, code 3 near its edge
    power_on(0, 1'b1);
    place_ilfd(edge_move);
    edge_margin = ilfd_half - $abs(array_centre(3'd3) - 6.4e9);
    middle_margin = ilfd_half - $abs(array_centre(3'd4) - 6.4e9);
    edge_locks = divides(6.4e9, 3'd3) && divides(6.4e9, 3'd4);
    tried = 0;
    wait_for(ARRAY_CAL, 60.0, took);
    fork
      wait_for(LOCKED, 20.0, took);
      forever @(negedge cp_hold) tried = tried + 1;
    join_any
    disable fork;
    ok = edge_locks && locked_nearest() && array == 3'd4 && tried == 1;
    report("cal_keeps_nearest", ok,
           $sformatf("codes 3 and 4 lock 6.4 GHz by %.1f and %.1f MHz, %0d tried, kept %0d",
                     edge_margin / 1e6, middle_margin / 1e6, tried, array));

    // 6.4 GHz between two codes' lock ranges
    power_on(0, 1'b1);
    ilfd_half = gap_half;
    place_ilfd(6.4e9 + 66e6 - array_centre(3'd3));
    clear_events();
    wait_for(FAIL, 80.0, took);
    #2000000;
    ok = state == FAIL && cal_fail && !no_lock && cp_hold && !lock && !relocking &&
         !divides(6.4e9, 3'd3) && !divides(6.4e9, 3'd4);
    report("cal_fail_no_code", ok,
           $sformatf("state %0d cal_fail %0d after %.2f us", state, cal_fail, took));

    // Reference lost in the survey
    power_on(0, 1'b1);
    wait_for(SURVEY, 20.0, took);
    #5000000;
    array_was = array;
    clear_watch();
    reference_on = 1'b0;
    #1000000;
    ok = ref_lost && cp_hold && state == SURVEY;
    survey_windows = 0;
    reference_on = 1'b1;
    #500000;
    ok = ok && state == SURVEY && array == 3'd0;
    wait_for(LOCKED, 80.0, took);
    ok = ok && locked_nearest() && survey_windows == 8;
    report("survey_reference_lost", ok,
           $sformatf("survey left at code %0d, lock %.2f us after the return", array_was, took));

    // Manual mode set in the survey, then a loss there: LOCKING must have the VCO on
    power_on(0, 1'b1);
    wait_for(SURVEY, 20.0, took);
    #2000000;
    write_register(3'd0, 8'h05);
    reference_on = 1'b0;
    #1000000;
    reference_on = 1'b1;
    wait_for(LOCKED, 20.0, took);
    ok = state == LOCKED && lock && vco_en && band == 5'd16 && array == 3'd4;
    report("manual_survey_loss", ok,
           $sformatf("state %0d vco_en %0d, lock %.2f us after the return", state, vco_en, took));
  endtask

endmodule
