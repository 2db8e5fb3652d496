`timescale 1ns / 1ns

module notch_cal #(
  parameter int READ_PARITY = 0,
  parameter int DECIDE_SIGN = 1,
  // Two kicks of opposite sign per decision cancel the ringing that the clear release starts,
  // at twice the calibration time; one kick keeps the whole-circuit benches within the CI time.
  parameter int KICK_PAIRS  = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,
  input  logic       test,
  input  logic       test_sel,
  input  logic       warm,
  input  logic [4:0] stored_trim,
  input  logic [3:0] stored_balance,
  output logic [4:0] trim,
  output logic       half,
  output logic [3:0] balance,
  output logic       dac_en,
  output logic       mute,
  output logic       kick,
  output logic       kick_sel,
  output logic       kick_neg,
  output logic       clear,
  output logic       done
);

  localparam logic [4:0] CLEAR_CYCLES = 5'd2;
  localparam logic [4:0] KICK_CYCLE = 5'd2;
  localparam logic [4:0] READ_START = 5'd8;
  localparam logic [4:0] LAST_CYCLE = 5'd31;
  localparam logic [4:0] RING_CYCLE = 5'd3;
  localparam logic [4:0] FIRST_BIT = 5'b10000;
  localparam logic [3:0] BALANCE_MID = 4'd8;

  typedef enum logic [1:0] {
    MEASURE,
    SETTLE,
    IDLE,
    TEST
  } state_t;

  state_t            state, state_next;
  logic [4:0]        cycle, cycle_next;
  logic [4:0]        bit_mask, bit_mask_next;
  logic [4:0]        trim_next;
  logic [3:0]        balance_next;
  logic              started, warm_mode, warm_mode_next;
  logic signed [5:0] sum, sum_next, measured_sum;
  logic              kick_neg_next, kick_sel_next;
  logic              read_now, read_up, notch_high;

  // test request synchroniser
  logic test_meta, test_sync, test_last;
  logic select_meta, select_sync;
  logic test_rise;

  // warm request synchroniser
  // These two flops have no reset and sample warm while reset is held, so the request is settled
  // by the first edge after release and a cold start keeps its timing. The clock must run for
  // at least two cycles while reset is held.
  logic warm_meta, warm_sync;

  always_ff @(posedge clk) begin
    warm_meta <= warm;
    warm_sync <= warm_meta;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_meta   <= 1'b0;
      test_sync   <= 1'b0;
      test_last   <= 1'b0;
      select_meta <= 1'b0;
      select_sync <= 1'b0;
    end else begin
      test_meta   <= test;
      test_sync   <= test_meta;
      test_last   <= test_sync;
      select_meta <= test_sel;
      select_sync <= select_meta;
    end
  end

  assign test_rise = test_sync && !test_last;

  // demodulated read
  // A read takes comp at the clock edge that ends its cycle, which holds the decision made in that cycle.
  assign read_now = (cycle >= READ_START) && (cycle[0] == READ_PARITY[0]);

  // comp, the (-1)^k weight (cycle[1]) and the kick polarity each flip the sign
  assign read_up = comp ^ cycle[1] ^ kick_neg;

  always_comb begin
    measured_sum = sum;
    if (read_now)
      measured_sum = read_up ? sum + 6'sd1 : sum - 6'sd1;
  end

  assign notch_high = (DECIDE_SIGN == 0) ? (measured_sum > 0) : (measured_sum < 0);

  // next state
  always_comb begin
    state_next     = state;
    cycle_next     = cycle;
    bit_mask_next  = bit_mask;
    trim_next      = trim;
    balance_next   = balance;
    warm_mode_next = warm_mode;
    sum_next       = sum;
    kick_neg_next  = kick_neg;
    kick_sel_next  = kick_sel;

    case (state)
      MEASURE: begin
        cycle_next = cycle + 5'd1;
        sum_next   = measured_sum;
        if (cycle == LAST_CYCLE) begin
          if (!kick_neg && KICK_PAIRS == 2) begin
            kick_neg_next = 1'b1;
          end else begin
            kick_neg_next = 1'b0;
            sum_next      = '0;
            bit_mask_next = bit_mask >> 1;
            trim_next     = (notch_high ? (trim & ~bit_mask) : trim) | bit_mask_next;
            if (bit_mask_next == '0)
              state_next = SETTLE;
          end
        end
      end

      SETTLE: begin
        cycle_next = cycle + 5'd1;
        if (cycle == CLEAR_CYCLES - 5'd1)
          state_next = IDLE;
      end

      IDLE: begin
        if (test_rise) begin
          state_next    = TEST;
          cycle_next    = '0;
          kick_sel_next = select_sync;
        end
      end

      TEST: begin
        if (!test_sync)
          state_next = IDLE;
        else if (cycle != RING_CYCLE)
          cycle_next = cycle + 5'd1;
      end

      default: state_next = IDLE;
    endcase

    // warm start
    // Taken only at the first edge after reset release. The stored code must be static by then,
    // so it is not synchronised.
    if (!started && warm_sync) begin
      state_next     = SETTLE;
      cycle_next     = '0;
      trim_next      = stored_trim;
      balance_next   = stored_balance;
      warm_mode_next = 1'b1;
    end
  end

  // control outputs
  // Every output comes straight from a flop, so the analog control pins never see decode glitches.
  logic clear_next, kick_next, half_next, mute_next, dac_en_next, done_next;
  logic ringing_next;

  always_comb begin
    ringing_next = (state_next == MEASURE) || (state_next == TEST);
    clear_next   = (ringing_next && (cycle_next < CLEAR_CYCLES)) || (state_next == SETTLE);
    kick_next    = ringing_next && (cycle_next == KICK_CYCLE);
    half_next    = (state_next == MEASURE) || (state_next == SETTLE && !warm_mode_next);
    mute_next    = (state_next == MEASURE) || (state_next == SETTLE);
    dac_en_next  = (state_next == IDLE);
    done_next    = (state_next == IDLE) || (state_next == TEST);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= MEASURE;
      cycle     <= '0;
      bit_mask  <= FIRST_BIT;
      trim      <= FIRST_BIT;
      balance   <= BALANCE_MID;
      started   <= 1'b0;
      warm_mode <= 1'b0;
      sum       <= '0;
      kick_neg  <= 1'b0;
      kick_sel  <= 1'b0;
      clear     <= 1'b1;
      kick      <= 1'b0;
      half      <= 1'b1;
      mute      <= 1'b1;
      dac_en    <= 1'b0;
      done      <= 1'b0;
    end else begin
      state     <= state_next;
      cycle     <= cycle_next;
      bit_mask  <= bit_mask_next;
      trim      <= trim_next;
      balance   <= balance_next;
      started   <= 1'b1;
      warm_mode <= warm_mode_next;
      sum       <= sum_next;
      kick_neg  <= kick_neg_next;
      kick_sel  <= kick_sel_next;
      clear     <= clear_next;
      kick      <= kick_next;
      half      <= half_next;
      mute      <= mute_next;
      dac_en    <= dac_en_next;
      done      <= done_next;
    end
  end

endmodule
