// gazflash calibration logic

module gazflash_cal (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         range_in,
  input  logic [14:0]  d,
  output logic [164:0] selp, selpb, seln, selnb,
  output logic [14:0]  calsel, calselb,
  output logic         cal_en, cal_track, cal_fire, range_sync,
  output logic         busy, cal_err
);

  `include "calibration_timing.svh"

  localparam int COMPARATORS = 15;
  localparam int CODES = 11;
  localparam int DECISIONS = 10;
  localparam int LADDER_WAIT = 64;
  localparam int NEW_COMPARATOR_TRACKING = 64;
  // Codes are held in two's complement, so that every register resets to 0 and no flop
  // needs a set input, which in this library takes an inverted clock and a slower output.
  localparam logic [3:0] CODE_LOW = -4'sd5;
  localparam logic [3:0] CODE_ZERO = 4'd0;
  localparam logic [3:0] CODE_HIGH = 4'd5;

  typedef enum logic [2:0] {IDLE, WAIT, TRACK, DECIDE, DRAIN} phase_t;

  // reset and RANGE synchronisers, never gated
  logic reset_meta, reset_sync_n;
  logic range_meta;
  logic range_change, clock_enable, gated_clk;
  logic idle;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_sync_n <= 1'b0;
      range_meta <= 1'b0;
      range_sync <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_sync_n <= reset_meta;
      range_meta <= range_in;
      range_sync <= range_meta;
    end

  assign range_change = range_meta ^ range_sync;

  // Gate the search's clock while idle. The flops behind it use the falling edge, and the
  // cell's latch opens while CLK is low, so the falling edge that follows a rise is gated whole.
  assign clock_enable = !idle | range_change;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(clock_enable), .GCLK(gated_clk));

  // Sequencer state. The comparator under search is kept one-hot and its code apart, so that
  // neither takes a wide multiplexer on the way to a flop or an output.
  phase_t                      phase;
  logic [5:0]                  count;
  logic [3:0]                  slot_cycle, decision;
  logic [COMPARATORS-1:0]      active;
  logic [3:0]                  code_under_test;
  logic [COMPARATORS-1:0][3:0] code;

  // Decision read, two falling edges after the firing rise. Flags for the read are prepared
  // one edge ahead, so that D passes through a few gates only before it reaches a flop.
  logic                   read_due, read_last, revert_armed, low_armed, high_armed, last_armed;
  logic [COMPARATORS-1:0] read_select;
  logic [3:0]             read_code;
  logic [3:0]             zeros;
  logic                   zeros_six, zeros_five, zeros_four;  // six or more, five, four
  logic                   decided_zero, flip, move_on;

  // majority of 6 zeros in 10 decisions
  assign decided_zero = ~|(d & read_select);
  assign flip = zeros_six | zeros_five & decided_zero;
  assign move_on = revert_armed & flip;

  // step of the search without the decision
  logic       slot_end, code_end, step_code, next_comparator;
  phase_t     phase_step;
  logic [5:0] count_step;
  logic [3:0] slot_cycle_step, decision_step, code_under_test_step;
  logic [COMPARATORS-1:0] active_step;

  assign slot_end = phase == DECIDE && slot_cycle == 4'(N_SETTLE - 1);
  assign code_end = slot_end && decision == 4'(DECISIONS - 1);
  assign step_code = code_end && code_under_test != CODE_HIGH;
  assign next_comparator = code_end && code_under_test == CODE_HIGH;

  always_comb begin
    phase_step = phase;
    count_step = count + 6'd1;
    slot_cycle_step = phase == DECIDE && !slot_end ? slot_cycle + 4'd1 : '0;
    decision_step = decision;
    active_step = active;
    code_under_test_step = code_under_test;

    case (phase)
      WAIT:
        if (count == 6'(LADDER_WAIT - 1)) begin
          phase_step = TRACK;
          count_step = '0;
          active_step = COMPARATORS'(1);
          code_under_test_step = CODE_LOW;
        end

      TRACK:
        if (count == 6'(NEW_COMPARATOR_TRACKING - 1)) begin
          phase_step = DECIDE;
          decision_step = '0;
        end

      // The next code is set at the slot boundary before the last decision of this one is
      // read, to keep every slot at N_SETTLE cycles. A flip takes it back.
      DECIDE:
        if (slot_end) begin
          decision_step = code_end ? '0 : decision + 4'd1;
          if (step_code)
            code_under_test_step = code_under_test + 4'd1;
          else if (next_comparator) begin
            if (active[COMPARATORS - 1]) phase_step = DRAIN;
            else phase_step = TRACK;
            count_step = '0;
            active_step = active << 1;
            code_under_test_step = CODE_LOW;
          end
        end

      // wait for the read of the last decision
      DRAIN: begin
        phase_step = IDLE;
        active_step = '0;
      end

      default: ;
    endcase
  end

  // next state, a flip below +5 moving on to the next comparator
  phase_t     phase_next;
  logic [3:0] slot_cycle_next;
  logic [COMPARATORS-1:0] active_next;

  always_comb begin
    phase_next = phase_step;
    slot_cycle_next = slot_cycle_step;
    active_next = active_step;
    if (move_on) begin
      if (last_armed) phase_next = IDLE;
      else phase_next = TRACK;
      slot_cycle_next = '0;
      active_next = active << 1;
    end
  end

  // sequencer and launched controls, all on the falling edge
  always_ff @(negedge gated_clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      phase <= WAIT;
      count <= '0;
      slot_cycle <= '0;
      decision <= '0;
      active <= '0;
      code_under_test <= CODE_ZERO;
      code <= {COMPARATORS{CODE_ZERO}};
      read_due <= 1'b0;
      read_last <= 1'b0;
      revert_armed <= 1'b0;
      low_armed <= 1'b0;
      high_armed <= 1'b0;
      last_armed <= 1'b0;
      read_select <= '0;
      read_code <= '0;
      zeros <= '0;
      zeros_six <= 1'b0;
      zeros_five <= 1'b0;
      zeros_four <= 1'b0;
      cal_err <= 1'b0;
      cal_track <= 1'b0;
      cal_fire <= 1'b0;
    end else if (range_change) begin
      phase <= WAIT;
      count <= '0;
      active <= '0;
      code <= {COMPARATORS{CODE_ZERO}};
      read_due <= 1'b0;
      revert_armed <= 1'b0;
      low_armed <= 1'b0;
      high_armed <= 1'b0;
      zeros <= '0;
      zeros_six <= 1'b0;
      zeros_five <= 1'b0;
      zeros_four <= 1'b0;
      cal_track <= 1'b0;
      cal_fire <= 1'b0;
    end else begin
      phase <= phase_next;
      count <= move_on ? '0 : count_step;
      slot_cycle <= slot_cycle_next;
      decision <= move_on ? '0 : decision_step;
      active <= active_next;
      code_under_test <= move_on ? CODE_LOW : code_under_test_step;

      // write the code under test, take it back on a flip and start the next comparator at -5
      for (int k = 0; k < COMPARATORS; k++)
        if (move_on && read_select[k])
          code[k] <= read_code;
        else if (k > 0 && (move_on && read_select[k - 1] || next_comparator && active[k - 1]))
          code[k] <= CODE_LOW;
        else if (phase == WAIT && k == 0 && count == 6'(LADDER_WAIT - 1))
          code[k] <= CODE_LOW;
        else if (step_code && active[k])
          code[k] <= code_under_test + 4'd1;

      // count zeros, with the thresholds of the next read kept as flags
      if (read_due) begin
        if (read_last) begin
          zeros <= '0;
          zeros_six <= 1'b0;
          zeros_five <= 1'b0;
          zeros_four <= 1'b0;
        end else begin
          zeros <= zeros + 4'(decided_zero);
          zeros_six <= zeros_six | zeros_five & decided_zero;
          zeros_five <= decided_zero ? zeros_four : zeros_five;
          zeros_four <= decided_zero ? zeros == 4'd3 : zeros_four;
        end
      end
      if (read_due && (low_armed && flip || high_armed && !flip))
        cal_err <= 1'b1;

      read_due <= cal_fire;
      read_last <= decision == 4'(DECISIONS - 1);
      revert_armed <= cal_fire && decision == 4'(DECISIONS - 1) && code_under_test != CODE_HIGH;
      low_armed <= cal_fire && decision == 4'(DECISIONS - 1) && code_under_test == CODE_LOW;
      high_armed <= cal_fire && decision == 4'(DECISIONS - 1) && code_under_test == CODE_HIGH;
      last_armed <= active[COMPARATORS - 1];
      read_code <= code_under_test;
      read_select <= active;

      cal_track <= phase_next == TRACK
                   || phase_next == DECIDE && slot_cycle_next < 4'(TRACKING_CYCLES);
      cal_fire <= phase_next == DECIDE && slot_cycle_next == 4'(N_SETTLE - 1);
    end

  // Keep BUSY, which also enables the clock gate, on the free-running clock. From the gated
  // tree it would reach the gate's latch too late within the low half of CLK.
  always_ff @(negedge clk or negedge reset_sync_n)
    if (!reset_sync_n)
      idle <= 1'b0;
    else
      idle <= !range_change && phase_next == IDLE;

  // decode the stored codes
  always_comb
    for (int k = 0; k < COMPARATORS; k++)
      for (int i = 0; i < CODES; i++)
        selp[k * CODES + i] = code[k] == 4'(i - 5);

  assign seln = selp;
  assign selpb = ~selp;
  assign selnb = ~seln;
  assign busy = !idle;
  assign cal_en = !idle;
  assign calsel = active;
  assign calselb = ~active;

endmodule
