// Calibration logic testbench
`timescale 1ns/1ps

module logic_tb;

  `include "calibration_timing.svh"

  localparam int COMPARATORS = 15;
  localparam int CODES = 11;
  localparam int DECISIONS = 10;
  localparam int WAIT_CYCLES = 64;
  localparam int NEW_TRACKING = 64;
  localparam int LONGEST_SEARCH = COMPARATORS * (NEW_TRACKING + CODES * DECISIONS * N_SETTLE);
  localparam int LONGEST_BUSY = 2 + WAIT_CYCLES + LONGEST_SEARCH;
  localparam real PERIOD = 5.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic range_in = 1'b0;
  logic [14:0] d, d_model, d_script;
  logic [164:0] selp, selpb, seln, selnb;
  logic [14:0] calsel, calselb;
  logic cal_en, cal_track, cal_fire, range_sync, busy, cal_err;
  real vinp = 1.0, vinn = 1.0;
  bit scripted = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  gazflash_cal dut (.clk, .rst_n, .range_in, .d, .selp, .selpb, .seln, .selnb, .calsel, .calselb,
                    .cal_en, .cal_track, .cal_fire, .range_sync, .busy, .cal_err);

  gazflash_analog_model model (.vinp, .vinn, .clk, .range_sync, .cal_en, .cal_track, .cal_fire,
                               .calsel, .selp, .seln, .d(d_model));

  assign d = scripted ? d_script : d_model;

  // failure count
  int failures = 0;
  int reported = 0;

  task automatic fail(input string message);
    failures++;
    if (reported < 40) $display("FAIL at %0.1f ns: %s", $realtime, message);
    else if (reported == 40) $display("further failures are counted, not printed");
    reported++;
  endtask

  // trim code of comparator k from its select lines, 99 if not one-hot
  // vvp 13 crashes on a return from inside a loop, so these functions return once at their end.
  function automatic int ones(input logic [CODES+3:0] lines);
    int count;
    count = 0;
    for (int i = 0; i < CODES + 4; i++) if (lines[i] !== 1'b0) count++;
    return count;
  endfunction

  function automatic int code_of(input int k);
    logic [CODES-1:0] lines;
    int code;
    lines = selp[(k - 1) * CODES +: CODES];
    code = 99;
    if (ones(lines) == 1)
      for (int i = 0; i < CODES; i++) if (lines[i] === 1'b1) code = i - 5;
    return code;
  endfunction

  function automatic int under_search();
    int k;
    k = 0;
    if (ones(calsel) == 1)
      for (int j = 1; j <= COMPARATORS; j++) if (calsel[j - 1] === 1'b1) k = j;
    return k;
  endfunction

  // decode once for every change of the lines
  int code_now [1:COMPARATORS];
  int searched_now = 0;
  always @(selp) for (int k = 1; k <= COMPARATORS; k++) code_now[k] = code_of(k);
  always @(calsel) searched_now = under_search();

  // falling-edge count
  int edge_count = 0;
  always @(negedge clk) edge_count++;

  // expected search
  int expected_code [1:COMPARATORS];
  bit expected_flip [1:COMPARATORS];
  bit expected_error;

  function automatic int expected_fall();
    int search = 0;
    for (int k = 1; k <= COMPARATORS; k++) begin
      int tested = expected_flip[k] ? expected_code[k] + 6 : CODES;
      search += NEW_TRACKING + tested * DECISIONS * N_SETTLE;
      if (k < COMPARATORS && expected_flip[k] && expected_code[k] < 5) search += 1;
    end
    return 1 + 2 + WAIT_CYCLES + search;
  endfunction

  // scripted decisions: zeros among the ten decisions at each code, and where they fall
  int zeros_at [0:COMPARATORS * CODES - 1];
  int placement [1:COMPARATORS];
  int script_comparator = 0, script_code = 99, script_index = 0;

  function automatic bit is_zero(input int k, input int code, input int index);
    int zeros;
    bit zero;
    zeros = zeros_at[(k - 1) * CODES + code + 5];
    if (placement[k] == 0) zero = index < zeros;
    else if (placement[k] == 1) zero = index >= DECISIONS - zeros;
    else zero = (index * 3) % DECISIONS < zeros;
    return zero;
  endfunction

  task automatic expect_from_script();
    expected_error = 1'b0;
    for (int k = 1; k <= COMPARATORS; k++) begin
      expected_flip[k] = 1'b0;
      expected_code[k] = 5;
      for (int code = -5; code <= 5 && !expected_flip[k]; code++)
        if (zeros_at[(k - 1) * CODES + code + 5] >= 6) begin
          expected_flip[k] = 1'b1;
          expected_code[k] = code;
        end
      if (!expected_flip[k] || expected_code[k] == -5) expected_error = 1'b1;
    end
  endtask

  task automatic expect_from_model();
    expected_error = 1'b0;
    for (int k = 1; k <= COMPARATORS; k++) begin
      expected_flip[k] = 1'b0;
      expected_code[k] = 5;
      for (int code = -5; code <= 5 && !expected_flip[k]; code++)
        if (model.calibration_margin_mv(k, code) < 0.0) begin
          expected_flip[k] = 1'b1;
          expected_code[k] = code;
        end
      if (!expected_flip[k] || expected_code[k] == -5) expected_error = 1'b1;
    end
  endtask

  // Drive an unknown D from the firing rise until 6 ns later, so that a read before the
  // falling edge after the next rise takes X and fails.
  always @(posedge clk) begin
    if (calsel == '0) script_comparator = 0;
    if (scripted && cal_en && cal_fire) begin
      int k, code;
      logic [14:0] decided;
      k = searched_now;
      code = k ? code_now[k] : 99;
      if (k == 0 || code == 99) fail("firing without one comparator and one code under search");
      else begin
        if (k == script_comparator && code == script_code) script_index++;
        else script_index = 0;
        script_comparator = k;
        script_code = code;
        decided = 'x;
        decided[k - 1] = !is_zero(k, code, script_index);
        d_script <= #0.5 'x;
        d_script <= #6 decided;
      end
    end
  end

  // outputs launched at the falling edge only
  always @(cal_en, cal_track, cal_fire, calsel, selp, seln)
    if (rst_n === 1'b1 && clk !== 1'b0) fail("a calibration output changed while CLK was high");

  // slot timing as the analog side sees it at each rise
  localparam int HISTORY = 80;
  logic history_track [HISTORY];
  logic history_fire [HISTORY];
  logic [14:0] history_calsel [HISTORY];
  int rises = 0, last_fire = -1000, last_fire_comparator = 0, fires = 0;
  int run_fires = 0;

  function automatic int back(input int cycles);
    return (rises - cycles + 1000 * HISTORY) % HISTORY;
  endfunction

  always @(posedge clk) if (rst_n === 1'b1) begin
    history_track[rises % HISTORY] = cal_track;
    history_fire[rises % HISTORY] = cal_fire;
    history_calsel[rises % HISTORY] = calsel;

    if (cal_fire === 1'b1) begin
      int k;
      k = searched_now;
      fires++;
      run_fires++;
      if (cal_en !== 1'b1 || k == 0) fail("cal_fire without cal_en and one comparator under search");
      for (int c = 1; c <= N_SETTLE - 1; c++) begin
        if (history_track[back(c)] !== (c >= N_SETTLE - TRACKING_CYCLES) || history_fire[back(c)] !== 1'b0
            || history_calsel[back(c)] !== calsel)
          fail($sformatf("slot before the firing of comparator %0d differs %0d cycles back", k, c));
      end
      if (cal_track !== 1'b0) fail("cal_track high at a firing");

      // ten cycles between firings of one comparator, and 64 cycles of tracking before its first
      if (k == last_fire_comparator && run_fires > 1) begin
        if (rises - last_fire != N_SETTLE)
          fail($sformatf("firings of comparator %0d %0d cycles apart", k, rises - last_fire));
      end else begin
        for (int c = N_SETTLE; c < N_SETTLE + NEW_TRACKING; c++)
          if (history_track[back(c)] !== 1'b1 || history_calsel[back(c)] !== calsel)
            fail($sformatf("comparator %0d was not tracked %0d cycles before its first firing", k, c));
        if (history_track[back(N_SETTLE + NEW_TRACKING)] === 1'b1
            && history_calsel[back(N_SETTLE + NEW_TRACKING)] === calsel)
          fail($sformatf("comparator %0d was tracked more than %0d cycles", k, NEW_TRACKING));
      end
      last_fire = rises;
      last_fire_comparator = k;
    end
    if (calsel == '0) run_fires = 0;
    rises++;
  end

  // select lines, complements, restart and idle state after each falling edge
  logic previous_range_sync = 1'b0;
  logic previous_busy = 1'b1;
  int search_start = -1;
  int last_range_change = 0;
  int previous_under_search = 0;
  int search_cycles = 0;

  always @(negedge clk) begin
    #1;
    if (rst_n === 1'b1) begin
      int k;
      k = searched_now;
      if (selpb !== ~selp || seln !== selp || selnb !== ~seln) fail("select lines and complements disagree");
      if (calselb !== ~calsel) fail("calsel and calselb disagree");
      for (int j = 1; j <= COMPARATORS; j++) if (code_now[j] == 99) fail($sformatf("comparator %0d has no one-hot code", j));
      if (calsel !== '0 && k == 0) fail("more than one comparator under search");
      if (calsel !== '0) search_cycles++;

      // restart at the edge that changes RANGE_SYNC
      if (range_sync !== previous_range_sync) begin
        last_range_change = edge_count;
        if (busy !== 1'b1) fail("BUSY low at the edge that changed RANGE_SYNC");
        if (calsel !== '0 || cal_fire !== 1'b0 || cal_track !== 1'b0) fail("search not stopped at a RANGE_SYNC change");
        for (int j = 1; j <= COMPARATORS; j++) if (code_now[j] != 0) fail($sformatf("comparator %0d code %0d after a restart", j, code_now[j]));
      end
      if (busy === 1'b1 && previous_busy === 1'b0 && range_sync === previous_range_sync)
        fail("BUSY rose without a RANGE_SYNC change");

      // codes at 0 when a search starts, and -5 for each comparator when its turn comes
      if (k != previous_under_search && k != 0) begin
        if (k == 1) search_start = edge_count;
        if (k != previous_under_search + 1) fail($sformatf("comparator %0d searched after %0d", k, previous_under_search));
        for (int j = 1; j <= COMPARATORS; j++)
          if (j == k && code_now[j] != -5 || j > k && code_now[j] != 0)
            fail($sformatf("comparator %0d at code %0d when comparator %0d starts", j, code_now[j], k));
      end
      if (k != 0 || calsel === '0) previous_under_search = k;

      // BUSY low only after a whole search in the present range
      if (busy === 1'b0 && previous_busy === 1'b1) begin
        if (search_start < 0 || last_range_change + WAIT_CYCLES > search_start)
          fail("BUSY fell without a whole search since the last RANGE_SYNC change");
        if (previous_under_search != 0 && previous_under_search != COMPARATORS)
          fail("BUSY fell before comparator 15 was searched");
        search_start = -1;
      end
      if (busy === 1'b0) begin
        if (cal_en !== 1'b0 || cal_track !== 1'b0 || cal_fire !== 1'b0 || calsel !== '0)
          fail("calibration outputs active with BUSY low");
      end
      previous_range_sync = range_sync;
      previous_busy = busy;
    end
  end

  // gated clock while idle
  int idle_gated_edges = 0;
  always @(negedge dut.gated_clk) if (rst_n === 1'b1 && busy === 1'b0 && !dut.range_change) idle_gated_edges++;

  always @(posedge clk) begin
    #0.5;
    if (rst_n === 1'b1 && busy === 1'b0 && dut.range_change === 1'b0 && dut.gated_clk !== 1'b0)
      fail("search clock not gated with BUSY low");
  end

  // scenarios
  int event_edge;

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic reset_with(input logic range_value);
    @(negedge clk);
    rst_n = 1'b0;
    range_in = range_value;
    cycles(5);
    if (busy !== 1'b1 || cal_err !== 1'b0 || cal_fire !== 1'b0 || range_sync !== 1'b0)
      fail("outputs during reset");
  endtask

  task automatic release_reset();
    @(posedge clk);
    #1;
    rst_n = 1'b1;
    event_edge = edge_count;
    previous_range_sync = 1'b0;
    previous_busy = 1'b1;
    previous_under_search = 0;
    search_start = -1;
    last_range_change = edge_count + 2;
  endtask

  task automatic toggle_range();
    @(posedge clk);
    #1;
    range_in = ~range_in;
    event_edge = edge_count;
  endtask

  // BUSY time in cycles runs from the first falling edge after the event to the falling edge at
  // which BUSY falls, so the longest search reads 17,526 after reset release.
  task automatic finish_search(input string name);
    int limit = LONGEST_BUSY + 100;
    int expected_edges = expected_fall();
    int fall;

    // wait for BUSY to rise after a change from idle
    while (busy !== 1'b1 && edge_count - event_edge < 3) begin
      @(negedge clk);
      #1;
    end
    if (busy !== 1'b1) fail($sformatf("%s: BUSY not high two cycles after the event", name));
    while (busy !== 1'b0 && limit > 0) begin
      @(negedge clk);
      #1;
      limit--;
    end
    fall = edge_count - event_edge;
    if (busy !== 1'b0) fail($sformatf("%s: BUSY still high %0d cycles after the event", name, LONGEST_BUSY + 100));
    else begin
      if (fall - 1 > LONGEST_BUSY) fail($sformatf("%s: BUSY high for %0d cycles, longer than %0d", name, fall - 1, LONGEST_BUSY));
      if (expected_edges > 0 && fall != expected_edges)
        fail($sformatf("%s: BUSY fell at falling edge %0d after the event, expected %0d", name, fall, expected_edges));
    end
    $display("[logic] %s: BUSY high for %0d cycles after the event", name, fall - 1);
  endtask

  task automatic check_codes(input string name);
    int wrong = 0;
    for (int k = 1; k <= COMPARATORS; k++)
      if (code_now[k] != expected_code[k]) begin
        wrong++;
        fail($sformatf("%s: comparator %0d kept code %0d, expected %0d", name, k, code_now[k], expected_code[k]));
      end
    if (cal_err !== expected_error) fail($sformatf("%s: cal_err %b, expected %b", name, cal_err, expected_error));
    $display("[logic] %s: %0d of %0d codes as expected, cal_err %b", name, COMPARATORS - wrong, COMPARATORS, cal_err);
  endtask

  task automatic idle(input int count);
    int start = idle_gated_edges;
    cycles(count);
    if (idle_gated_edges != start) fail($sformatf("%0d search clock edges while idle", idle_gated_edges - start));
  endtask

  // model offsets as multiples of the trim step, so that the first flips cover both ends
  task automatic set_offsets(input real step_mv, input int rotate);
    real factor [0:14] = '{5.3, -5.4, 4.6, -4.7, 0.4, -0.6, 2.2, -2.8, 1.5, -3.3, 3.7, -1.2, 0.1, 5.6, -0.3};
    for (int k = 1; k <= COMPARATORS; k++) model.offset_mv[k] = factor[(k - 1 + rotate) % COMPARATORS] * step_mv;
    model.noise_mv = 0.0;
    model.seed = 1;
  endtask

  task automatic check_coverage(input string name);
    bit low_error = 0, high_error = 0, at_low = 0, at_high = 0, between = 0;
    for (int k = 1; k <= COMPARATORS; k++) begin
      if (expected_flip[k] && expected_code[k] == -5) low_error = 1;
      if (!expected_flip[k]) high_error = 1;
      if (expected_flip[k] && expected_code[k] == 5) at_high = 1;
      if (expected_flip[k] && expected_code[k] == -4) at_low = 1;
      if (expected_flip[k] && expected_code[k] > -4 && expected_code[k] < 5) between = 1;
    end
    if (!(low_error && high_error && at_low && at_high && between))
      fail($sformatf("%s: the model's offsets miss an end or middle code", name));
  endtask

  task automatic script_all(input int zeros);
    for (int k = 1; k <= COMPARATORS; k++) begin
      placement[k] = k % 3;
      for (int code = -5; code <= 5; code++) zeros_at[(k - 1) * CODES + code + 5] = zeros;
    end
  endtask

  // flip of comparator k at code, with a tie or five zeros at the codes below
  task automatic script_flip(input int k, input int code, input int below);
    for (int c = -5; c <= 5; c++) zeros_at[(k - 1) * CODES + c + 5] = c < code ? below : 6 + (k + c + 5) % 5;
  endtask

  // a change that reaches RANGE_SYNC at the edge where BUSY would fall, or the one before
  task automatic change_near_end(input string name, input int early);
    int restart_edge;
    toggle_range();
    restart_edge = event_edge + expected_fall() - 2 - early;
    while (edge_count < restart_edge) begin
      @(negedge clk);
      #1;
    end
    toggle_range();
    finish_search(name);
    check_codes(name);
  endtask


  task automatic model_runs();
    // calibration around the model in the small range
    $display("[logic] model, small range");
    scripted = 1'b0;
    set_offsets(31.25 / 4, 0);
    reset_with(1'b0);
    expect_from_model();
    check_coverage("model, small range");
    release_reset();
    finish_search("model, small range");
    check_codes("model, small range");
    idle(200);

    // and in the large range after a RANGE change
    $display("[logic] model, large range");
    set_offsets(62.5 / 4, 7);
    expected_error = 1'b0;
    toggle_range();
    cycles(3);
    expect_from_model();
    check_coverage("model, large range");
    expected_error = 1'b1;
    finish_search("model, large range");
    if (range_sync !== 1'b1) fail("RANGE_SYNC not 1 in the large range");
    check_codes("model, large range");
    idle(200);
  endtask

  task automatic tie_run();
    // ties, saturation at both ends and zeros placed early, late and spread
    $display("[logic] scripted decisions with ties");
    scripted = 1'b1;
    script_all(5);
    script_flip(1, -5, 0);
    script_flip(2, -4, 5);
    script_flip(3, 0, 5);
    script_flip(4, 5, 5);
    script_flip(5, -1, 4);
    script_flip(6, 2, 5);
    script_flip(8, -5, 5);
    script_flip(9, 1, 3);
    script_flip(10, -2, 5);
    script_flip(11, 3, 0);
    script_flip(13, 4, 5);
    script_flip(14, -3, 2);
    zeros_at[(7 - 1) * CODES + 0 + 5] = 5;
    expect_from_script();
    reset_with(1'b0);
    release_reset();
    finish_search("ties");
    check_codes("ties");
    idle(100);
  endtask

  task automatic saturation_runs();
    // no saturation leaves cal_err low, then each end sets it and it stays
    $display("[logic] scripted decisions without saturation, then low and high ends");
    script_all(5);
    for (int k = 1; k <= COMPARATORS; k++) script_flip(k, (k % 9) - 4, 5);
    expect_from_script();
    reset_with(1'b0);
    release_reset();
    finish_search("no saturation");
    check_codes("no saturation");

    script_flip(9, -5, 5);
    expect_from_script();
    toggle_range();
    cycles(3);
    begin
      bit comparator_nine;
      comparator_nine = 1'b0;
      while (searched_now != 10 && busy === 1'b1) begin
        @(negedge clk);
        #1;
        if (searched_now == 9) comparator_nine = 1;
        if (cal_err !== 1'b0 && !comparator_nine) fail("cal_err set before the saturating comparator");
      end
    end
    cycles(2);
    if (cal_err !== 1'b1) fail("cal_err not set by a flip at -5");
    finish_search("low end");
    check_codes("low end");

    for (int k = 1; k <= COMPARATORS; k++) script_flip(k, (k % 9) - 4, 5);
    toggle_range();
    expect_from_script();
    expected_error = 1'b1;
    finish_search("sticky after the low end");
    check_codes("sticky after the low end");

    script_all(5);
    for (int k = 1; k <= COMPARATORS; k++) script_flip(k, (k % 9) - 4, 5);
    for (int code = -5; code <= 5; code++) zeros_at[(12 - 1) * CODES + code + 5] = 5;
    expect_from_script();
    reset_with(1'b1);
    release_reset();
    finish_search("high end");
    check_codes("high end");
    for (int k = 1; k <= COMPARATORS; k++) script_flip(k, (k % 9) - 4, 5);
    toggle_range();
    expect_from_script();
    expected_error = 1'b1;
    finish_search("sticky after the high end");
    check_codes("sticky after the high end");
  endtask

  task automatic longest_run();
    // longest BUSY time with no flip anywhere
    $display("[logic] longest search");
    script_all(0);
    expect_from_script();
    reset_with(1'b0);
    release_reset();
    search_cycles = 0;
    finish_search("longest search");
    if (search_cycles != LONGEST_SEARCH) fail($sformatf("search took %0d cycles, expected %0d", search_cycles, LONGEST_SEARCH));
    $display("[logic] longest search: %0d cycles with a comparator under search", search_cycles);
    check_codes("longest search");
    idle(100);
  endtask

  task automatic range_change_runs();
    // RANGE changes while a search runs
    $display("[logic] RANGE changes during the search and the wait");
    script_all(5);
    for (int k = 1; k <= COMPARATORS; k++) script_flip(k, 2 - (k % 7), 5);
    expect_from_script();
    reset_with(1'b0);
    release_reset();
    while (!(searched_now == 4 && cal_fire === 1'b1)) @(negedge clk);
    cycles(37);
    toggle_range();
    finish_search("change mid-count");
    check_codes("change mid-count");

    toggle_range();
    cycles(20);
    toggle_range();
    finish_search("change during the wait");
    check_codes("change during the wait");

    toggle_range();
    cycles(10);
    toggle_range();
    cycles(25);
    toggle_range();
    finish_search("two changes within the wait");
    check_codes("two changes within the wait");

    change_near_end("change one cycle before the end", 1);
    change_near_end("change at the last decision", 0);
  endtask

  task automatic reset_release_runs();
    // a RANGE change together with reset release, and one cycle after it
    $display("[logic] RANGE changes at reset release");
    reset_with(1'b0);
    @(posedge clk);
    #1;
    rst_n = 1'b1;
    range_in = 1'b1;
    event_edge = edge_count;
    previous_range_sync = 1'b0;
    previous_busy = 1'b1;
    previous_under_search = 0;
    finish_search("change at reset release");
    if (range_sync !== 1'b1) fail("RANGE_SYNC lost the change at reset release");
    check_codes("change at reset release");

    reset_with(1'b1);
    release_reset();
    cycles(1);
    toggle_range();
    finish_search("change one cycle after reset release");
    if (range_sync !== 1'b0) fail("RANGE_SYNC lost the change after reset release");
    check_codes("change one cycle after reset release");
    idle(200);
  endtask

  initial begin
    $display("[logic] N_SETTLE %0d, tracking %0d cycles, longest BUSY %0d cycles", N_SETTLE, TRACKING_CYCLES, LONGEST_BUSY);
    d_script = 'x;

    model_runs();
    tie_run();
    saturation_runs();
    longest_run();
    range_change_runs();
    reset_release_runs();

    $display("[logic] %0d firings checked", fires);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
