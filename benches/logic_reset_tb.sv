// Calibration logic reset test
`timescale 1ns/1ps

module logic_reset_tb;

  localparam real PERIOD = 5.0;
  localparam int WIDTH = 4 * 165 + 2 * 15 + 6;

  logic clk = 1'b0;
  logic running = 1'b0;
  logic rst_n = 1'bx;
  logic range_in = 1'bx;
  logic [14:0] d = 'x;
  logic [164:0] selp, selpb, seln, selnb;
  logic [14:0] calsel, calselb;
  logic cal_en, cal_track, cal_fire, range_sync, busy, cal_err;

  always #(PERIOD / 2) if (running) clk = ~clk;

  gazflash_cal dut (.clk, .rst_n, .range_in, .d, .selp, .selpb, .seln, .selnb, .calsel, .calselb,
                    .cal_en, .cal_track, .cal_fire, .range_sync, .busy, .cal_err);

  wire [WIDTH-1:0] outputs = {selp, selpb, seln, selnb, calsel, calselb,
                              cal_en, cal_track, cal_fire, range_sync, busy, cal_err};

  // output bits that were ever unknown at a check
  logic [WIDTH-1:0] unknown = '0;
  int checks = 0;

  task automatic check(input string when);
    logic [WIDTH-1:0] now;
    int count;
    for (int i = 0; i < WIDTH; i++) now[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
    count = 0;
    for (int i = 0; i < WIDTH; i++) if (now[i]) count++;
    if (count > 0) $display("[reset] %s: %0d unknown output bits", when, count);
    unknown |= now;
    checks++;
  endtask

  task automatic reset_and_release(input logic range_value);
    range_in = range_value;
    rst_n = 1'b0;
    #1;
    check($sformatf("reset asserted, RANGE %b", range_value));
    running = 1'b1;
    repeat (4) @(negedge clk);
    #1;
    check($sformatf("four cycles into reset, RANGE %b", range_value));
    @(posedge clk);
    #1;
    rst_n = 1'b1;

    // check up to the first decision read, which would take the unknown D
    repeat (120) begin
      @(negedge clk);
      #1;
      check($sformatf("after release, RANGE %b", range_value));
    end
  endtask

  int total;

  initial begin
    // power up with the clock stopped and every input unknown
    $display("[reset] power-up with RANGE 0, D unknown, clock stopped until reset");
    #3;
    reset_and_release(1'b0);

    $display("[reset] reset again with RANGE 1 while a search runs");
    range_in = 1'bx;
    repeat (30) @(negedge clk);
    reset_and_release(1'b1);

    total = 0;
    for (int i = 0; i < WIDTH; i++) if (unknown[i]) total++;
    $display("[reset] %0d checks of %0d output bits", checks, WIDTH);
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
