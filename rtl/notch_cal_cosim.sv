`timescale 1ns / 1ns

// A 1 ns precision: the logic has no delays of its own and every output follows the clock.

// The d_cosim bridge maps its first listed node to the leftmost bit of each vector,
// so the deck lists the pins in the order of the concatenations below.
module notch_cal_cosim (
  input  logic [14:0] sense,
  output logic [22:0] drive
);

  logic       clk, rst_n, comp, test, test_sel, warm;
  logic [4:0] stored_trim, trim;
  logic [3:0] stored_balance, balance, offset;
  logic       half, balance_half, dac_en, mute, kick, kick_sel, kick_neg, clear1, clear2, done;

  assign {clk, rst_n, comp, test, test_sel, warm, stored_trim, stored_balance} = sense;

  notch_cal core (
    .clk,
    .rst_n,
    .comp,
    .test,
    .test_sel,
    .warm,
    .stored_trim,
    .stored_balance,
    .trim,
    .half,
    .balance,
    .balance_half,
    .offset,
    .dac_en,
    .mute,
    .kick,
    .kick_sel,
    .kick_neg,
    .clear1,
    .clear2,
    .done
  );

  assign drive = {trim, half, balance, balance_half, offset, dac_en, mute, kick, kick_sel, kick_neg,
                  clear1, clear2, done};

endmodule
