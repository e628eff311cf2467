`timescale 1ns / 1ps

// sinc2 decimation by 64, scaled by 8/7 to refer the result to the stage input
module sinc2 (
    input  logic               clk,
    input  logic               en,
    input  logic               run,
    input  logic signed [11:0] sample,
    output logic signed [23:0] result,
    output logic               valid
);

  localparam logic signed [24:0] Maximum = 25'sd8388607;
  localparam logic signed [24:0] Minimum = -25'sd8388608;

  // The accumulators wrap modulo 2^24 on purpose. The weights sum to 4096, so the comb output
  // fits in 24 bits and is exact whatever the wrap.
  typedef struct packed {
    logic signed [23:0] sum1;
    logic signed [23:0] sum2;
    logic signed [23:0] sum2_last;
    logic signed [23:0] comb1;
    logic [5:0] phase;
    logic full;
    logic signed [23:0] result;
    logic valid;
  } state_t;

  state_t state, next;
  logic signed [23:0] sum1_next, sum2_next, comb1_next, comb2, limited;
  logic signed [39:0] product;
  logic signed [24:0] scaled;
  logic signed [27:0] comb9;
  logic last;

  assign sum1_next = state.sum1 + 24'(sample);
  assign sum2_next = state.sum2 + sum1_next;
  assign comb1_next = sum2_next - state.sum2_last;
  assign comb2 = comb1_next - state.comb1;
  // 8/7 in 16 fraction bits is 74898 = 2 x 9 x 4161, so three adds
  assign comb9 = 28'(comb2) + (28'(comb2) <<< 3);
  assign product = 40'(comb9) + (40'(comb9) <<< 6) + (40'(comb9) <<< 12) + 40'sd16384;
  assign scaled = 25'(product >>> 15);
  assign limited = scaled > Maximum ? 24'(Maximum) : scaled < Minimum ? 24'(Minimum) : 24'(scaled);
  assign last = state.phase == 6'd63;

  // in the order of state_t; the first decimation period only fills the comb
  assign next = {
    sum1_next,
    sum2_next,
    last ? sum2_next : state.sum2_last,
    last ? comb1_next : state.comb1,
    6'(state.phase + 6'd1),
    state.full || last,
    last && state.full ? limited : state.result,
    last && state.full
  };

  assign result = state.result;
  assign valid = state.valid;

  // cleared while powered down and while the sequencer holds the loop in reset
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state <= '0;
    end else begin
      state <= run ? next : '0;
    end
  end

endmodule
