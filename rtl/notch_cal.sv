`timescale 1ns / 1ns

module notch_cal #(
  // The parities and signs follow the transistor loop's delays and polarities. A parity names the
  // cycles of a decision on which the comparator holds a zero sample of the ringing, and a sign of 1
  // reads a negative sum of reads as a notch or offset too high.
  parameter int OFFSET_SIGN    = 0,
  parameter int TRIM_PARITY    = 0,
  parameter int TRIM_SIGN      = 1,
  parameter int BALANCE_PARITY = 0,
  parameter int BALANCE_SIGN   = 1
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
  output logic       balance_half,
  output logic [3:0] offset,
  output logic       dac_en,
  output logic       mute,
  output logic       kick,
  output logic       kick_sel,
  output logic       kick_neg,
  output logic       clear1,
  output logic       clear2,
  output logic       done
);

  localparam logic [4:0] OFFSET_LAST = 5'd3;
  localparam logic [4:0] TRIM_LAST = 5'd27;
  localparam logic [4:0] BALANCE_LAST = 5'd23;
  localparam logic [4:0] CLEAR_CYCLES = 5'd2;
  localparam logic [4:0] KICK_CYCLE = 5'd2;
  localparam logic [4:0] TRIM_READ_START = 5'd18;
  localparam logic [4:0] BALANCE_READ_START = 5'd14;
  localparam logic [4:0] TEST_HOLD = 5'd3;
  localparam logic [4:0] TRIM_FIRST = 5'b10000;
  localparam logic [4:0] FOUR_BIT_FIRST = 5'b01000;

  typedef enum logic [2:0] {
    OFFSET,
    TRIM,
    BALANCE,
    SETTLE,
    IDLE,
    TEST
  } state_t;

  state_t            state, state_next;
  logic [4:0]        cycle, cycle_next;
  logic [4:0]        bit_mask, bit_mask_next;
  logic [4:0]        trim_next;
  logic [3:0]        balance_next, offset_next;
  logic              kick_sel_next;
  logic              started;
  logic signed [3:0] sum, sum_next, measured_sum;
  logic              read_now, read_up, too_high, last_cycle;
  logic [4:0]        code, next_mask, decided;
  logic [3:0]        decided_low;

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

  // reads
  // A read takes comp at the clock edge that ends its cycle, which holds the decision made in that
  // cycle. The offset search reads every cycle after the first, in which the trial code settles.
  // A ringing search reads five zero samples. The ringing that the clear release starts from an
  // offset at the kicked node adds the whole offset to every second zero sample and nothing to the
  // others, so the window starts and ends on clean ones and three of the five reads carry none of
  // it. A parity of 1 delays both ringings by a cycle and moves the window with them.
  logic trim_phase, balance_phase, demodulated;

  assign trim_phase    = (cycle >= TRIM_READ_START) && (cycle[0] == TRIM_PARITY[0]);
  assign balance_phase = (cycle >= BALANCE_READ_START) && (cycle[0] == BALANCE_PARITY[0]);

  // zero samples alternate in sign every second cycle
  assign demodulated = comp ^ cycle[1];

  always_comb begin
    read_now   = 1'b0;
    read_up    = comp;
    last_cycle = 1'b0;
    case (state)
      OFFSET: begin
        read_now   = (cycle != '0);
        last_cycle = (cycle == OFFSET_LAST);
      end
      TRIM: begin
        read_now   = trim_phase;
        read_up    = demodulated;
        last_cycle = (cycle == TRIM_LAST);
      end
      BALANCE: begin
        read_now   = balance_phase;
        read_up    = demodulated;
        last_cycle = (cycle == BALANCE_LAST);
      end
      default: ;
    endcase
  end

  always_comb begin
    measured_sum = sum;
    if (read_now)
      measured_sum = read_up ? sum + 4'sd1 : sum - 4'sd1;
  end

  always_comb begin
    case (state)
      OFFSET:  too_high = (OFFSET_SIGN == 0) ? (measured_sum > 0) : (measured_sum < 0);
      TRIM:    too_high = (TRIM_SIGN == 0) ? (measured_sum > 0) : (measured_sum < 0);
      default: too_high = (BALANCE_SIGN == 0) ? (measured_sum > 0) : (measured_sum < 0);
    endcase
  end

  // successive approximation on the code of the search in progress
  // A trial bit is kept when the notch or the offset reads low.
  always_comb begin
    case (state)
      OFFSET:  code = {1'b0, offset};
      TRIM:    code = trim;
      default: code = {1'b0, balance};
    endcase
  end

  assign next_mask   = bit_mask >> 1;
  assign decided     = (too_high ? (code & ~bit_mask) : code) | next_mask;
  assign decided_low = decided[3:0];

  // next state
  always_comb begin
    state_next    = state;
    cycle_next    = cycle;
    bit_mask_next = bit_mask;
    trim_next     = trim;
    balance_next  = balance;
    offset_next   = offset;
    sum_next      = measured_sum;
    kick_sel_next = kick_sel;

    case (state)
      OFFSET, TRIM, BALANCE: begin
        cycle_next = cycle + 5'd1;
        if (last_cycle) begin
          cycle_next    = '0;
          sum_next      = '0;
          bit_mask_next = next_mask;

          case (state)
            OFFSET:  offset_next = decided_low;
            TRIM:    trim_next = decided;
            default: balance_next = decided_low;
          endcase

          if (next_mask == '0) begin
            case (state)
              OFFSET: begin
                state_next    = TRIM;
                bit_mask_next = TRIM_FIRST;
              end
              TRIM: begin
                state_next    = BALANCE;
                bit_mask_next = FOUR_BIT_FIRST;
              end
              default: state_next = SETTLE;
            endcase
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
        else if (cycle != TEST_HOLD)
          cycle_next = cycle + 5'd1;
      end

      default: state_next = IDLE;
    endcase

    if (state_next == TRIM)
      kick_sel_next = 1'b1;
    else if (state_next == BALANCE)
      kick_sel_next = 1'b0;

    // warm start
    // Taken only at the first edge after reset release. The stored codes must be static by then,
    // so they are not synchronised.
    if (!started && warm_sync) begin
      state_next   = SETTLE;
      cycle_next   = '0;
      trim_next    = stored_trim;
      balance_next = stored_balance;
    end
  end

  // control outputs
  // Every switching output comes straight from a flop, so the analog control pins never see decode
  // glitches.
  logic clear1_next, clear2_next, kick_next, half_next, balance_half_next;
  logic mute_next, dac_en_next, done_next, clearing;

  always_comb begin
    clearing          = (cycle_next < CLEAR_CYCLES);
    kick_next         = (state_next == TRIM || state_next == BALANCE || state_next == TEST) &&
                        (cycle_next == KICK_CYCLE);
    half_next         = (state_next == OFFSET) || (state_next == TRIM);
    balance_half_next = (state_next == BALANCE);
    mute_next         = (state_next == OFFSET) || (state_next == TRIM) ||
                        (state_next == BALANCE) || (state_next == SETTLE);
    dac_en_next       = (state_next == IDLE);
    done_next         = (state_next == IDLE) || (state_next == TEST);

    case (state_next)
      OFFSET, SETTLE: begin
        clear1_next = 1'b1;
        clear2_next = 1'b1;
      end
      TRIM: begin
        clear1_next = 1'b1;
        clear2_next = clearing;
      end
      BALANCE: begin
        clear1_next = clearing;
        clear2_next = clearing;
      end
      // the resonator not rung stays cleared
      TEST: begin
        clear1_next = clearing || kick_sel_next;
        clear2_next = clearing || !kick_sel_next;
      end
      default: begin
        clear1_next = 1'b0;
        clear2_next = 1'b0;
      end
    endcase
  end

  // one kick sign, so every read is demodulated against the same polarity
  assign kick_neg = 1'b0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= OFFSET;
      cycle        <= '0;
      bit_mask     <= FOUR_BIT_FIRST;
      trim         <= TRIM_FIRST;
      balance      <= FOUR_BIT_FIRST[3:0];
      offset       <= FOUR_BIT_FIRST[3:0];
      started      <= 1'b0;
      sum          <= '0;
      kick_sel     <= 1'b0;
      clear1       <= 1'b1;
      clear2       <= 1'b1;
      kick         <= 1'b0;
      half         <= 1'b1;
      balance_half <= 1'b0;
      mute         <= 1'b1;
      dac_en       <= 1'b0;
      done         <= 1'b0;
    end else begin
      state        <= state_next;
      cycle        <= cycle_next;
      bit_mask     <= bit_mask_next;
      trim         <= trim_next;
      balance      <= balance_next;
      offset       <= offset_next;
      started      <= 1'b1;
      sum          <= sum_next;
      kick_sel     <= kick_sel_next;
      clear1       <= clear1_next;
      clear2       <= clear2_next;
      kick         <= kick_next;
      half         <= half_next;
      balance_half <= balance_half_next;
      mute         <= mute_next;
      dac_en       <= dac_en_next;
      done         <= done_next;
    end
  end

endmodule
