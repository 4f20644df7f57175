// Select lines of comparator 15 from the calibration RTL
`timescale 1ns/1ps

module selorder_tb;
  localparam real PERIOD = 5.0;
  localparam int LONGEST_BUSY = 17526;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic range_in = 1'b0;
  logic [14:0] d = '0;
  logic [164:0] selp, selpb, seln, selnb;
  logic [14:0] calsel, calselb;
  logic cal_en, cal_track, cal_fire, range_sync, busy, cal_err;

  integer kept_code [1:15];
  integer out;
  integer failures = 0;
  string path;

  gazflash_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // code of comparator k on its one-hot select lines
  function automatic integer code_of(input integer k);
    integer found = 99;
    for (int bit_index = 0; bit_index < 11; bit_index++)
      if (selp[(k - 1) * 11 + bit_index]) found = bit_index - 5;
    return found;
  endfunction

  // Answer every firing as a comparator that flips at its kept code. The decision lands 1 ns
  // after the firing rise, as the SR latch's does.
  always @(posedge clk)
    if (cal_en && cal_fire) begin
      logic [14:0] word;
      for (int k = 1; k <= 15; k++)
        word[k - 1] = code_of(k) < kept_code[k];
      d <= #1 word;
    end

  // write one code's lines as ngspice parameters
  task automatic write_lines(input string label);
    for (int bit_index = 0; bit_index < 11; bit_index++) begin
      $fdisplay(out, ".csparam rtl_%s_selp_%0d=%0d", label, bit_index, selp[154 + bit_index]);
      $fdisplay(out, ".csparam rtl_%s_selpb_%0d=%0d", label, bit_index, selpb[154 + bit_index]);
      $fdisplay(out, ".csparam rtl_%s_seln_%0d=%0d", label, bit_index, seln[154 + bit_index]);
      $fdisplay(out, ".csparam rtl_%s_selnb_%0d=%0d", label, bit_index, selnb[154 + bit_index]);
    end
  endtask

  // calibrate with comparator 15 flipping at one code, the others at 0
  task automatic calibrate(input integer code, input string label);
    integer cycles = 0;
    for (int k = 1; k <= 15; k++) kept_code[k] = 0;
    kept_code[15] = code;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    while (busy && cycles < LONGEST_BUSY + 10) begin
      @(posedge clk);
      cycles++;
    end
    repeat (2) @(posedge clk);
    if (busy) begin
      $display("selorder: code %0d: BUSY still high after %0d cycles", code, cycles);
      failures++;
    end
    if (code_of(15) != code) begin
      $display("selorder: comparator 15 kept code %0d, expected %0d", code_of(15), code);
      failures++;
    end
    $display("selorder: code %0d kept after %0d cycles", code, cycles);
    write_lines(label);
  endtask

  initial begin
    if (!$value$plusargs("out=%s", path)) begin
      $display("selorder: no +out=FILE given");
      $fatal(1);
    end
    out = $fopen(path, "w");
    if (out == 0) begin
      $display("selorder: cannot write %s", path);
      $fatal(1);
    end
    $fdisplay(out, "* select lines of comparator 15 from the calibration RTL");
    $fdisplay(out, "* Written by benches/selorder_tb.sv (make netlists); edit the RTL or the testbench, not this file.");

    calibrate(-5, "m5");
    calibrate(0, "z0");
    calibrate(5, "p5");
    $fclose(out);

    if (failures != 0) $fatal(1, "selorder: %0d failures", failures);
    $finish;
  end
endmodule
