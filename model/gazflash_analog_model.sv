// gazflash analog model
`timescale 1ns / 1ps

module gazflash_analog_model (
  input  real          vinp, vinn,
  input  logic         clk,
  input  logic         range_sync,
  input  logic         cal_en, cal_track, cal_fire,
  input  logic [14:0]  calsel,
  input  logic [164:0] selp, seln,
  output logic [14:0]  d
);

  localparam integer TAPS = 67;
  localparam integer MAX_POINTS = 32;
  localparam integer NO_CODE = 99;
  localparam real VCM = 1.0;
  localparam real SMALL_TAP_V = 0.00390625;
  localparam real RESIDUAL_SCALE_V = 0.25;

  // mismatch and noise, set by the testbench before reset release
  real    offset_mv [1:15];
  real    noise_mv;
  integer seed;

  // transistor figures from +params
  real    taps_small_v [0:TAPS-1];
  real    taps_large_v [0:TAPS-1];
  real    code_gain [1:15];
  real    calibration_term [1:15];
  real    residual_poly_v [0:3];
  integer decision_points;
  real    decision_overdrive_mv [0:MAX_POINTS-1];
  real    decision_time_ns [0:MAX_POINTS-1];
  real    decision_slope_ns;

  // one list from the parameter file
  real    values [0:TAPS-1];

  // tables and the state of the present select lines
  // threshold_now_mv holds comparator k's conversion threshold at k and the trip point that
  // the search sees at 16 + k, so that one firing loop serves both.
  real    threshold_table_mv [0:329];
  real    nominal_table_mv [0:29];
  real    largest_overdrive_mv;
  int     code_now [1:15];
  real    threshold_now_mv [0:31];
  logic   [164:0] selp_seen, seln_seen;
  logic   codes_stale, thresholds_stale;

  // conversion thresholds in rising order, with the comparators below each rank
  int     order [0:14];
  real    sorted_mv [0:15];
  logic   [14:0] below [0:15];
  real    spacing_inverse;
  logic   sorted_stale, codes_valid;

  // comparators that a calibration firing must decide again
  logic   [14:0] recheck;
  logic   last_calibrating;

  // replica pair and clock
  real    held_calibration_mv;
  logic   held_calibration_valid;
  int     held_selected;
  logic   held_range;
  realtime rise_time;
  real    high_ns;

  // tap voltage T(index) in a range
  function automatic real tap_v(input logic range, input integer index);
    if (range === 1'b1)
      return taps_large_v[index + 33];
    return taps_small_v[index + 33];
  endfunction

  // tap difference T(4(k-8)+c) - T(-4(k-8)-c)
  function automatic real tap_difference_mv(input logic range, input integer k, input integer code);
    return 1000.0 * (tap_v(range, 4 * (k - 8) + code) - tap_v(range, -4 * (k - 8) - code));
  endfunction

  // comparator threshold at a code before its offset
  function automatic real code_threshold_mv(input logic range, input integer k, input integer code);
    real base;
    base = tap_difference_mv(range, k, 0);
    return base                                                     // nominal taps at code 0
         + code_gain[k] * (tap_difference_mv(range, k, code) - base); // trim steps as the comparator sees them
  endfunction

  // nominal tap difference in the present range
  function automatic real nominal_mv(input integer k, input integer code);
    return tap_difference_mv(range_sync, k, code);
  endfunction

  // threshold on the held input in conversion
  function automatic real conversion_threshold_mv(input integer k, input integer code);
    return code_threshold_mv(range_sync, k, code)
         + offset_mv[k];                                            // comparator offset
  endfunction

  // trip point that the search sees
  function automatic real calibration_threshold_mv(input integer k, input integer code);
    return conversion_threshold_mv(k, code)
         - calibration_term[k];                                     // conversion less calibration trip (calterm)
  endfunction

  // input less threshold at a calibration firing on comparator k's own taps, no noise
  function automatic real calibration_margin_mv(input integer k, input integer code);
    return nominal_mv(k, 0) - calibration_threshold_mv(k, code);
  endfunction

  // CLK rise to SR latch output against overdrive
  // Below the smallest overdrive the time grows with the table's least-squares slope in
  // ln(overdrive), never falls, so that a decision near the flip can run past the CLK fall.
  function automatic real decision_ns(input real overdrive_mv);
    real od;
    integer i;
    od = overdrive_mv < 0.0 ? -overdrive_mv : overdrive_mv;
    if (od <= 0.0)
      return 1.0e9;
    if (decision_points == 1 || od >= largest_overdrive_mv)
      return decision_time_ns[decision_points - 1];
    if (od <= decision_overdrive_mv[0])
      return decision_time_ns[0] + decision_slope_ns * ($ln(od) - $ln(decision_overdrive_mv[0]));
    for (i = 1; i < decision_points; i = i + 1)
      if (od <= decision_overdrive_mv[i])
        return decision_time_ns[i - 1] + (decision_time_ns[i] - decision_time_ns[i - 1])
               * ($ln(od) - $ln(decision_overdrive_mv[i - 1]))
               / ($ln(decision_overdrive_mv[i]) - $ln(decision_overdrive_mv[i - 1]));
    return decision_time_ns[decision_points - 1];
  endfunction

  // slope of decision time against ln(overdrive), at most zero
  task automatic fit_decision_slope();
    real mean_x, mean_y, sxx, sxy;
    integer i;
    mean_x = 0.0;
    mean_y = 0.0;
    for (i = 0; i < decision_points; i = i + 1) begin
      mean_x = mean_x + $ln(decision_overdrive_mv[i]) / decision_points;
      mean_y = mean_y + decision_time_ns[i] / decision_points;
    end
    sxx = 0.0;
    sxy = 0.0;
    for (i = 0; i < decision_points; i = i + 1) begin
      sxx = sxx + ($ln(decision_overdrive_mv[i]) - mean_x) ** 2;
      sxy = sxy + ($ln(decision_overdrive_mv[i]) - mean_x) * (decision_time_ns[i] - mean_y);
    end
    decision_slope_ns = sxx > 0.0 && sxy < 0.0 ? sxy / sxx : 0.0;
  endtask

  // thresholds before offset of every range, comparator and code
  task automatic tabulate();
    integer range, k, code;
    for (range = 0; range <= 1; range = range + 1)
      for (k = 1; k <= 15; k = k + 1) begin
        nominal_table_mv[range * 15 + k - 1] = tap_difference_mv(range, k, 0);
        for (code = -5; code <= 5; code = code + 1)
          threshold_table_mv[range * 165 + (k - 1) * 11 + code + 5] = code_threshold_mv(range, k, code);
      end
  endtask

  // code and thresholds of comparator k from its select lines
  // A group that is not one-hot, or whose two sides differ, has no code and decides x.
  task automatic read_code(input int k);
    int code;
    logic [10:0] positive;
    positive = selp[(k - 1) * 11 +: 11];
    case (positive)
      11'b00000000001: code = -5;
      11'b00000000010: code = -4;
      11'b00000000100: code = -3;
      11'b00000001000: code = -2;
      11'b00000010000: code = -1;
      11'b00000100000: code = 0;
      11'b00001000000: code = 1;
      11'b00010000000: code = 2;
      11'b00100000000: code = 3;
      11'b01000000000: code = 4;
      11'b10000000000: code = 5;
      default: code = NO_CODE;
    endcase
    if (positive !== seln[(k - 1) * 11 +: 11])
      code = NO_CODE;
    code_now[k] = code;
    if (code != NO_CODE) begin
      threshold_now_mv[k] = threshold_table_mv[(range_sync === 1'b1) * 165 + (k - 1) * 11 + code + 5] + offset_mv[k];
      threshold_now_mv[16 + k] = threshold_now_mv[k] - calibration_term[k];
    end
    recheck[k - 1] = 1'b1;
    sorted_stale = 1'b1;
  endtask

  // codes of the groups whose select lines changed, or every code after a change of range or offset
  task automatic refresh();
    int k;
    for (k = 1; k <= 15; k = k + 1)
      if (thresholds_stale || selp[(k - 1) * 11 +: 11] !== selp_seen[(k - 1) * 11 +: 11]
          || seln[(k - 1) * 11 +: 11] !== seln_seen[(k - 1) * 11 +: 11])
        read_code(k);
    selp_seen = selp;
    seln_seen = seln;
    codes_stale = 1'b0;
    thresholds_stale = 1'b0;
  endtask

  // sort the conversion thresholds
  task automatic sort();
    int k, rank;
    codes_valid = 1'b1;
    for (k = 1; k <= 15; k = k + 1) begin
      if (code_now[k] == NO_CODE)
        codes_valid = 1'b0;
      rank = k - 1;
      while (rank > 0 && sorted_mv[rank - 1] > threshold_now_mv[k]) begin
        sorted_mv[rank] = sorted_mv[rank - 1];
        order[rank] = order[rank - 1];
        rank = rank - 1;
      end
      sorted_mv[rank] = threshold_now_mv[k];
      order[rank] = k;
    end
    sorted_mv[15] = 1.0e9;
    spacing_inverse = sorted_mv[14] > sorted_mv[0] ? 14.0 / (sorted_mv[14] - sorted_mv[0]) : 0.0;
    below[0] = '0;
    for (rank = 0; rank < 15; rank = rank + 1)
      below[rank + 1] = below[rank] | (15'b1 << (order[rank] - 1));
    sorted_stale = 1'b0;
  endtask

  // ideal taps and zero terms
  // Without a parameter file every decision takes 1 ns, so that D still changes after the rise.
  task automatic set_defaults();
    integer i;
    for (i = 0; i < TAPS; i = i + 1) begin
      taps_small_v[i] = VCM + (i - 33) * SMALL_TAP_V;
      taps_large_v[i] = VCM + (i - 33) * 2.0 * SMALL_TAP_V;
    end
    for (i = 1; i <= 15; i = i + 1) begin
      code_gain[i] = 1.0;
      calibration_term[i] = 0.0;
    end
    for (i = 0; i < 4; i = i + 1)
      residual_poly_v[i] = 0.0;
    decision_points = 1;
    decision_overdrive_mv[0] = 1.0;
    decision_time_ns[0] = 1.0;
    largest_overdrive_mv = 1.0;
    decision_slope_ns = 0.0;
  endtask

  // read count reals after a name
  task automatic read_reals(input integer file, input integer count);
    integer i;
    for (i = 0; i < count; i = i + 1)
      if ($fscanf(file, "%f", values[i]) != 1)
        $fatal(1, "gazflash_analog_model: parameter file ends inside a list of %0d numbers", count);
  endtask

  // load the figures of one corner
  // The file holds lines 'name count value ...' as gazflash/model.py writes them.
  task automatic load_parameters(input string path);
    integer file, count, i, status, time_points;
    string name;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "gazflash_analog_model: cannot open parameter file %s", path);
    time_points = decision_points;
    while ($fscanf(file, "%s %d", name, count) == 2) begin
      if (count < 1 || count > TAPS)
        $fatal(1, "gazflash_analog_model: %s has %0d values", name, count);
      read_reals(file, count);
      if (name == "taps_small_v" || name == "taps_large_v") begin
        if (count != TAPS)
          $fatal(1, "gazflash_analog_model: %s needs %0d taps, has %0d", name, TAPS, count);
        for (i = 0; i < TAPS; i = i + 1)
          if (name == "taps_small_v")
            taps_small_v[i] = values[i];
          else
            taps_large_v[i] = values[i];
      end else if (name == "code_gain" || name == "calibration_term_mv") begin
        if (count != 15)
          $fatal(1, "gazflash_analog_model: %s needs 15 values, has %0d", name, count);
        for (i = 1; i <= 15; i = i + 1)
          if (name == "code_gain")
            code_gain[i] = values[i - 1];
          else
            calibration_term[i] = values[i - 1];
      end else if (name == "residual_poly_v") begin
        if (count != 4)
          $fatal(1, "gazflash_analog_model: residual_poly_v needs 4 coefficients, has %0d", count);
        for (i = 0; i < 4; i = i + 1)
          residual_poly_v[i] = values[i];
      end else if (name == "decision_overdrive_mv" || name == "decision_time_ns") begin
        if (count > MAX_POINTS)
          $fatal(1, "gazflash_analog_model: %s has more than %0d points", name, MAX_POINTS);
        for (i = 0; i < count; i = i + 1)
          if (name == "decision_overdrive_mv")
            decision_overdrive_mv[i] = values[i];
          else
            decision_time_ns[i] = values[i];
        if (name == "decision_overdrive_mv")
          decision_points = count;
        else
          time_points = count;
      end else
        $fatal(1, "gazflash_analog_model: unknown parameter %s", name);
    end
    status = $feof(file);
    $fclose(file);
    if (!status)
      $fatal(1, "gazflash_analog_model: unreadable line in %s", path);
    if (time_points != decision_points)
      $fatal(1, "gazflash_analog_model: %0d decision overdrives against %0d times", decision_points, time_points);
    for (i = 1; i < decision_points; i = i + 1)
      if (!(decision_overdrive_mv[i] > decision_overdrive_mv[i - 1] && decision_overdrive_mv[i - 1] > 0.0))
        $fatal(1, "gazflash_analog_model: decision overdrives must be positive and rising");
    largest_overdrive_mv = decision_overdrive_mv[decision_points - 1];
    fit_decision_slope();
  endtask

  // start-up
  initial begin : start
    string path;
    int k;
    for (k = 1; k <= 15; k = k + 1)
      offset_mv[k] = 0.0;
    noise_mv = 0.0;
    seed = 1;
    set_defaults();
    if ($value$plusargs("params=%s", path))
      load_parameters(path);
    tabulate();
    d = '0;
    rise_time = 0.0;
    high_ns = 2.5;
    held_calibration_mv = 0.0;
    held_calibration_valid = 1'b0;
    held_selected = 0;
    held_range = 1'b0;
    codes_stale = 1'b1;
    thresholds_stale = 1'b1;
    sorted_stale = 1'b1;
    recheck = '1;
    last_calibrating = 1'b0;
  end

  // codes are read again at the next firing after any change
  always @(selp, seln)
    codes_stale = 1'b1;

  always @(range_sync, offset_mv[1], offset_mv[2], offset_mv[3], offset_mv[4], offset_mv[5],
           offset_mv[6], offset_mv[7], offset_mv[8], offset_mv[9], offset_mv[10], offset_mv[11],
           offset_mv[12], offset_mv[13], offset_mv[14], offset_mv[15], noise_mv)
    thresholds_stale = 1'b1;

  // replica pair tracking the selected comparator's nominal taps
  always @(cal_en, cal_track, calsel, range_sync) begin : replica
    int selected;
    if (cal_en === 1'b1 && cal_track === 1'b1) begin
      case (calsel)
        15'h0001: selected = 1;
        15'h0002: selected = 2;
        15'h0004: selected = 3;
        15'h0008: selected = 4;
        15'h0010: selected = 5;
        15'h0020: selected = 6;
        15'h0040: selected = 7;
        15'h0080: selected = 8;
        15'h0100: selected = 9;
        15'h0200: selected = 10;
        15'h0400: selected = 11;
        15'h0800: selected = 12;
        15'h1000: selected = 13;
        15'h2000: selected = 14;
        15'h4000: selected = 15;
        default: selected = 0;
      endcase
      if (selected != held_selected || range_sync !== held_range) begin
        held_selected = selected;
        held_range = range_sync;
        held_calibration_valid = selected != 0 && range_sync !== 1'bx;
        if (selected != 0)
          held_calibration_mv = nominal_table_mv[(range_sync === 1'b1) * 15 + selected - 1];
        recheck = '1;
      end
    end
  end

  // high time of the clock, which bounds a decision
  always @(negedge clk)
    high_ns = $realtime - rise_time;

  // firing at CLK rise
  // Only the comparators that can change are decided one by one. In conversion those are the
  // ones near the input, and every other one is above or below it by more than the decision
  // table and 8 sigma of noise reach, so it decides by its rank and takes the table's last
  // time. In calibration they are the ones whose code, input or nearness asks for it.
  always @(posedge clk) begin : firing
    int k, i, lo, listed_count, events, first;
    int listed [0:15];
    real event_ns [0:15];
    logic [14:0] event_bits [0:15];
    logic [14:0] event_values [0:15];
    logic [14:0] near, pick, far;
    logic value;
    int base;
    real input_mv, margin_mv, window_mv, reach_mv, vid, x, elapsed_ns, time_ns;
    rise_time = $realtime;
    if (cal_en !== 1'b1 || cal_fire === 1'b1) begin
      if ($isunknown(cal_en) || $isunknown(cal_fire)) begin
        d = 'x;
        recheck = '1;
      end else begin
        if (codes_stale || thresholds_stale)
          refresh();
        if (cal_en !== last_calibrating)
          recheck = '1;
        last_calibrating = cal_en;
        window_mv = 8.0 * noise_mv;
        reach_mv = window_mv > largest_overdrive_mv ? window_mv : largest_overdrive_mv;
        listed_count = 0;
        events = 0;

        // list the comparators to decide in calibration
        if (cal_en) begin
          input_mv = held_calibration_mv;
          base = 16;
          pick = recheck;
          recheck = '0;
          while (pick != '0) begin
            casez (pick)
              15'b??????????????1: k = 1;
              15'b?????????????10: k = 2;
              15'b????????????100: k = 3;
              15'b???????????1000: k = 4;
              15'b??????????10000: k = 5;
              15'b?????????100000: k = 6;
              15'b????????1000000: k = 7;
              15'b???????10000000: k = 8;
              15'b??????100000000: k = 9;
              15'b?????1000000000: k = 10;
              15'b????10000000000: k = 11;
              15'b???100000000000: k = 12;
              15'b??1000000000000: k = 13;
              15'b?10000000000000: k = 14;
              default: k = 15;
            endcase
            pick[k - 1] = 1'b0;
            listed[listed_count] = k;
            listed_count = listed_count + 1;
          end

        // held input through the tracking residual
        end else begin
          vid = vinp - vinn;
          x = vid / RESIDUAL_SCALE_V;
          input_mv = 1000.0 * (vid + residual_poly_v[0] + x * (residual_poly_v[1] + x * (residual_poly_v[2] + x * residual_poly_v[3])));
          base = 0;
          if (sorted_stale)
            sort();

          // list every comparator while a code is missing
          if (!codes_valid) begin
            for (k = 1; k <= 15; k = k + 1)
              listed[k - 1] = k;
            listed_count = 15;

          // rank the input, list the comparators near it and decide the rest together
          end else begin
            lo = $rtoi((input_mv - sorted_mv[0]) * spacing_inverse) + 1;
            if (lo < 0)
              lo = 0;
            else if (lo > 15)
              lo = 15;
            while (lo > 0 && sorted_mv[lo - 1] >= input_mv)
              lo = lo - 1;
            while (lo < 15 && sorted_mv[lo] < input_mv)
              lo = lo + 1;
            near = '0;
            for (i = lo - 1; i >= 0 && input_mv - sorted_mv[i] < reach_mv; i = i - 1) begin
              listed[listed_count] = order[i];
              listed_count = listed_count + 1;
              near[order[i] - 1] = 1'b1;
            end
            for (i = lo; i < 15 && sorted_mv[i] - input_mv < reach_mv; i = i + 1) begin
              listed[listed_count] = order[i];
              listed_count = listed_count + 1;
              near[order[i] - 1] = 1'b1;
            end
            far = (below[lo] ^ d) & ~near;
            if (far != '0 && decision_time_ns[decision_points - 1] < high_ns) begin
              event_ns[0] = decision_time_ns[decision_points - 1];
              event_bits[0] = far;
              event_values[0] = below[lo];
              events = 1;
            end
          end
        end

        // decide the listed comparators
        for (i = 0; i < listed_count; i = i + 1) begin
          k = listed[i];
          margin_mv = input_mv - threshold_now_mv[base + k];
          if (cal_en && margin_mv < reach_mv && margin_mv > -reach_mv)
            recheck[k - 1] = 1'b1;
          if (margin_mv < window_mv && margin_mv > -window_mv)
            margin_mv = margin_mv + noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
          value = margin_mv > 0.0;
          time_ns = -1.0;
          if (code_now[k] == NO_CODE || (cal_en && !held_calibration_valid)) begin
            value = 1'bx;
            time_ns = 0.0;
            recheck[k - 1] = 1'b1;
          end else if (value !== d[k - 1])
            time_ns = decision_ns(margin_mv);
          if (time_ns >= 0.0 && time_ns < high_ns) begin
            event_ns[events] = time_ns;
            event_bits[events] = 15'b1 << (k - 1);
            event_values[events] = {15{value}};
            events = events + 1;
          end
        end

        // set each SR latch whose decision completes while CLK is still high, earliest first
        elapsed_ns = 0.0;
        while (events > 0) begin
          first = 0;
          for (i = 1; i < events; i = i + 1)
            if (event_ns[i] < event_ns[first])
              first = i;
          #(event_ns[first] - elapsed_ns);
          elapsed_ns = event_ns[first];
          if (clk !== 1'b1)
            events = 0;
          else begin
            d = (d & ~event_bits[first]) | (event_values[first] & event_bits[first]);
            events = events - 1;
            event_ns[first] = event_ns[events];
            event_bits[first] = event_bits[events];
            event_values[first] = event_values[events];
          end
        end
      end
    end
  end

endmodule
