// gazflash model testbench
`timescale 1ns / 1ps

module gazflash_model_tb;

  localparam real PERIOD_NS = 5.0;
  localparam real VCM = 1.0;
  localparam real PI = 3.14159265358979;
  localparam integer BUSY_LIMIT = 20000;

  real          vinp = VCM, vinn = VCM;
  logic         clk = 1'b0, rst_n = 1'b0, range_in = 1'b0;
  logic [164:0] selp, selpb, seln, selnb;
  logic [14:0]  calsel, calselb, d;
  logic         cal_en, cal_track, cal_fire, range_sync, busy, cal_err;

  gazflash_cal logic_block (
    .clk, .rst_n, .range_in, .d,
    .selp, .selpb, .seln, .selnb, .calsel, .calselb,
    .cal_en, .cal_track, .cal_fire, .range_sync, .busy, .cal_err
  );

  gazflash_analog_model analog (
    .vinp, .vinn, .clk, .range_sync, .cal_en, .cal_track, .cal_fire, .calsel,
    .selp, .seln, .d
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // stimulus settings, overridden from the command line
  string  draws_path, calibration_path, ramp_path, tone_path, table_path;
  integer ramp_samples = 1024, tone_samples = 1024, tone_cycles = 497, range_value = 0;
  real    ramp_start_mv = -257.8125, ramp_stop_mv = 257.8125;
  real    tone_amplitude_mv = 247.5, tone_phase = 0.1;

  integer draws_file, calibration_file, ramp_file, tone_file, table_file;

  // differential input about VCM
  task automatic drive_mv(input real vid_mv);
    vinp = VCM + vid_mv / 2000.0;
    vinn = VCM - vid_mv / 2000.0;
  endtask

  // trim code of comparator k from its one-hot select lines
  function automatic integer trim_code(input integer k);
    integer i, code;
    code = 99;
    for (i = 0; i < 11; i = i + 1)
      if (selp[(k - 1) * 11 + i] === 1'b1)
        code = i - 5;
    return code;
  endfunction

  // reset and the whole search, counting BUSY cycles
  task automatic calibrate(output integer cycles);
    realtime released;
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    #1 rst_n = 1'b1;
    released = $realtime;
    fork : search
      begin
        wait (busy === 1'b0);
        disable search;
      end
      begin
        #(BUSY_LIMIT * PERIOD_NS);
        $fatal(1, "model testbench: BUSY still high %0d cycles after reset release", BUSY_LIMIT);
      end
    join
    cycles = $rtoi(($realtime - released) / PERIOD_NS + 0.5);

    // The last comparator's code settles at the edge where BUSY falls, and D is valid from the
    // second rise after it, so read the codes only then.
    repeat (2) @(posedge clk);
  endtask

  // one input a cycle, set at the CLK fall before its sampling rise
  // D read at the next fall holds the decision on the sample before it.
  task automatic convert(input integer file, input integer draw, input integer samples, input integer tone);
    integer n;
    real vid_mv;
    for (n = 0; n <= samples; n = n + 1) begin
      @(negedge clk);
      if (n > 0)
        $fwrite(file, "%0d %0d %0d\n", draw, n - 1, d);
      if (n < samples) begin
        if (tone)
          vid_mv = tone_amplitude_mv * $sin(2.0 * PI * tone_cycles * n / tone_samples + tone_phase);
        else
          vid_mv = ramp_start_mv + (ramp_stop_mv - ramp_start_mv) * n / (samples - 1);
        drive_mv(vid_mv);
      end
    end
    drive_mv(0.0);
  endtask

  initial begin : run
    integer draws, draw, k, code, cycles, table_wanted, status;
    real noise_mv, value;
    integer seed;

    // settings and files
    if (!$value$plusargs("draws=%s", draws_path) || !$value$plusargs("calibration=%s", calibration_path)
        || !$value$plusargs("ramp=%s", ramp_path) || !$value$plusargs("tone=%s", tone_path)
        || !$value$plusargs("table=%s", table_path))
      $fatal(1, "model testbench: +draws, +calibration, +ramp, +tone and +table are needed");
    void'($value$plusargs("range=%d", range_value));
    void'($value$plusargs("ramp_samples=%d", ramp_samples));
    void'($value$plusargs("ramp_start_mv=%f", ramp_start_mv));
    void'($value$plusargs("ramp_stop_mv=%f", ramp_stop_mv));
    void'($value$plusargs("tone_samples=%d", tone_samples));
    void'($value$plusargs("tone_cycles=%d", tone_cycles));
    void'($value$plusargs("tone_amplitude_mv=%f", tone_amplitude_mv));
    void'($value$plusargs("tone_phase=%f", tone_phase));
    draws_file = $fopen(draws_path, "r");
    if (draws_file == 0)
      $fatal(1, "model testbench: cannot open %s", draws_path);
    calibration_file = $fopen(calibration_path, "w");
    ramp_file = $fopen(ramp_path, "w");
    tone_file = $fopen(tone_path, "w");
    table_file = $fopen(table_path, "w");
    if (calibration_file == 0 || ramp_file == 0 || tone_file == 0 || table_file == 0)
      $fatal(1, "model testbench: cannot write the output files");
    if ($fscanf(draws_file, "%d", draws) != 1 || draws < 1)
      $fatal(1, "model testbench: %s does not start with a draw count", draws_path);

    // let the model load its parameters before the first draw
    #1;
    for (draw = 0; draw < draws; draw = draw + 1) begin

      // load this draw's offsets and noise
      status = $fscanf(draws_file, "%d %d %f %d", k, table_wanted, noise_mv, seed);
      if (status != 4 || k != draw)
        $fatal(1, "model testbench: draw %0d is missing from %s", draw, draws_path);
      for (k = 1; k <= 15; k = k + 1) begin
        if ($fscanf(draws_file, "%f", value) != 1)
          $fatal(1, "model testbench: draw %0d has fewer than 15 offsets", draw);
        analog.offset_mv[k] = value;
      end
      analog.noise_mv = noise_mv;
      analog.seed = seed;

      // calibrate in the range asked for, the small one unless told
      range_in = range_value != 0;
      calibrate(cycles);
      $fwrite(calibration_file, "%0d %0d %0d", draw, cycles, cal_err);
      for (k = 1; k <= 15; k = k + 1)
        $fwrite(calibration_file, " %0d", trim_code(k));
      for (k = 1; k <= 15; k = k + 1) begin
        code = trim_code(k);
        if (code == 99)
          $fatal(1, "model testbench: draw %0d left comparator %0d without a trim code", draw, k);
        $fwrite(calibration_file, " %.6f", analog.conversion_threshold_mv(k, code) - analog.nominal_mv(k, 0));
      end
      $fwrite(calibration_file, "\n");

      // write the threshold errors at every code where asked
      if (table_wanted)
        for (k = 1; k <= 15; k = k + 1)
          for (code = -5; code <= 5; code = code + 1)
            $fwrite(table_file, "%0d %0d %0d %.6f %.6f\n", draw, k, code,
                    analog.conversion_threshold_mv(k, code) - analog.nominal_mv(k, 0),
                    analog.calibration_margin_mv(k, code));

      // convert the ramp and the tone
      convert(ramp_file, draw, ramp_samples, 0);
      convert(tone_file, draw, tone_samples, 1);
      if ((draw + 1) % 20 == 0 || draw + 1 == draws) begin
        $display("model testbench: %0d of %0d draws", draw + 1, draws);
        $fflush();
      end
    end

    $fclose(calibration_file);
    $fclose(ramp_file);
    $fclose(tone_file);
    $fclose(table_file);
    $finish;
  end

endmodule
