`timescale 1ns / 1ps

// The digital path of commit c572e65, before its arithmetic was narrowed, made from the five RTL
// files of that commit by renaming every module reference_*. tests/narrowing_bench.sv compares
// the narrow path with it.

module reference_digital_path (
    input  logic               clk,
    input  logic               en,
    input  logic               e1_hi,
    input  logic               e1_lo,
    input  logic               e2_hi,
    input  logic               e2_lo,
    input  logic               q,
    input  logic        [15:0] alpha_d1,
    input  logic        [15:0] beta_d1,
    input  logic        [15:0] alpha_d2,
    input  logic        [15:0] beta_d2,
    input  logic        [15:0] gamma_d,
    output logic               pd,
    output logic               rst,
    output logic signed [11:0] y,
    output logic signed [23:0] result,
    output logic               valid,
    output logic               ready
);

  // states are in LSB with 16 fraction bits, y has 6
  localparam int StateWidth = 22;
  localparam int DriveWidth = 26;

  logic run;
  logic signed [2:0] e1, e2;
  logic signed [StateWidth:0] d2_rounded;
  logic signed [12:0] y_wide;
  logic signed [11:0] y_now;
  logic signed [StateWidth-1:0] d1, d2, d1_next, d2_next;
  logic signed [DriveWidth-1:0] drive1, drive2, gamma_d1;

  // enable and reset sequencing
  reference_sequencer sequencer (
      .clk(clk),
      .en (en),
      .run(run)
  );

  assign pd = !en;
  assign rst = !(en && run);
  assign ready = en && run;

  // modulator word
  assign d2_rounded = (StateWidth + 1)'(d2) + (StateWidth + 1)'(512);
  assign y_wide = 13'(d2_rounded >>> 10) + (q ? 13'sd64 : -13'sd64);
  assign y_now = y_wide > 13'sd2047 ? 12'sd2047 : y_wide < -13'sd2048 ? -12'sd2048 : y_wide[11:0];

  // integrator drives, a correction is 4 LSB
  assign e1 = signed'({2'b00, e1_hi}) - signed'({2'b00, e1_lo});
  assign e2 = signed'({2'b00, e2_hi}) - signed'({2'b00, e2_lo});

  assign drive1 = (DriveWidth'(e1) <<< 18) - (DriveWidth'(y_now) <<< 10);
  assign drive2 = gamma_d1 + (DriveWidth'(e2) <<< 18) - (DriveWidth'(y_now) <<< 11);

  reference_scale #(
      .Width(StateWidth),
      .OutWidth(DriveWidth)
  ) gamma_scale (
      .value(d1),
      .coefficient(gamma_d),
      .scaled(gamma_d1)
  );

  reference_digital_integrator #(
      .StateWidth(StateWidth),
      .DriveWidth(DriveWidth)
  ) integrator1 (
      .state(d1),
      .drive(drive1),
      .alpha(alpha_d1),
      .beta(beta_d1),
      .next(d1_next)
  );

  reference_digital_integrator #(
      .StateWidth(StateWidth),
      .DriveWidth(DriveWidth)
  ) integrator2 (
      .state(d2),
      .drive(drive2),
      .alpha(alpha_d2),
      .beta(beta_d2),
      .next(d2_next)
  );

  // the edge that raises run still sees decisions made under reset, so the state moves
  // only on edges that find run already high
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      d1 <= '0;
      d2 <= '0;
      y  <= '0;
    end else if (!run) begin
      d1 <= '0;
      d2 <= '0;
      y  <= '0;
    end else begin
      d1 <= d1_next;
      d2 <= d2_next;
      y  <= y_now;
    end
  end

  reference_sinc2 decimator (
      .clk(clk),
      .en(en),
      .run(run),
      .sample(y_now),
      .result(result),
      .valid(valid)
  );

endmodule


module reference_sequencer (
    input  logic clk,
    input  logic en,
    output logic run
);

  // Two synchroniser stages and a count of ten put the release on the twelfth edge after
  // the first edge that samples en high.
  logic [1:0] sync;
  logic [3:0] count;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      sync  <= '0;
      count <= '0;
      run   <= 1'b0;
    end else begin
      sync <= {sync[0], 1'b1};
      if (sync[1] && !run) begin
        if (count == 4'd10) run <= 1'b1;
        else count <= count + 4'd1;
      end
    end
  end

endmodule


// product of a signed value and an unsigned Q1.15 coefficient, rounded and saturated
module reference_scale #(
    parameter int Width = 22,
    parameter int OutWidth = 22
) (
    input  logic signed [   Width-1:0] value,
    input  logic        [       15:0] coefficient,
    output logic signed [OutWidth-1:0] scaled
);

  localparam int ProductWidth = Width + 17;
  localparam logic signed [ProductWidth-1:0] Maximum = (ProductWidth'(1) <<< (OutWidth - 1)) - 1;
  localparam logic signed [ProductWidth-1:0] Minimum = -(ProductWidth'(1) <<< (OutWidth - 1));

  logic signed [ProductWidth-1:0] product, shifted;

  assign product = ProductWidth'(value) * ProductWidth'(signed'({1'b0, coefficient}))
                 + ProductWidth'(1 << 14);
  assign shifted = product >>> 15;
  assign scaled = shifted > Maximum ? OutWidth'(Maximum)
                : shifted < Minimum ? OutWidth'(Minimum)
                : OutWidth'(shifted);

endmodule


// next = alpha * state + beta * drive, saturated to the state range
module reference_digital_integrator #(
    parameter int StateWidth = 22,
    parameter int DriveWidth = 26
) (
    input  logic signed [StateWidth-1:0] state,
    input  logic signed [DriveWidth-1:0] drive,
    input  logic        [          15:0] alpha,
    input  logic        [          15:0] beta,
    output logic signed [StateWidth-1:0] next
);

  localparam int SumWidth = DriveWidth + 3;
  localparam logic signed [StateWidth-1:0] Maximum = {1'b0, {(StateWidth - 1) {1'b1}}};
  localparam logic signed [StateWidth-1:0] Minimum = {1'b1, {(StateWidth - 1) {1'b0}}};

  logic signed [SumWidth-1:0] leak, gain, sum;

  reference_scale #(
      .Width(StateWidth),
      .OutWidth(SumWidth)
  ) leak_scale (
      .value(state),
      .coefficient(alpha),
      .scaled(leak)
  );

  reference_scale #(
      .Width(DriveWidth),
      .OutWidth(SumWidth)
  ) gain_scale (
      .value(drive),
      .coefficient(beta),
      .scaled(gain)
  );

  assign sum = leak + gain;
  assign next = sum > SumWidth'(Maximum) ? Maximum
              : sum < SumWidth'(Minimum) ? Minimum
              : StateWidth'(sum);

endmodule


// sinc2 decimation by 64, scaled by 8/7 to refer the result to the stage input
module reference_sinc2 (
    input  logic               clk,
    input  logic               en,
    input  logic               run,
    input  logic signed [11:0] sample,
    output logic signed [23:0] result,
    output logic               valid
);

  // 8/7 with 16 fraction bits
  localparam logic signed [17:0] InputGain = 18'sd74898;
  localparam logic signed [41:0] Maximum = 42'sd8388607;
  localparam logic signed [41:0] Minimum = -42'sd8388608;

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
  logic signed [41:0] scaled;
  logic last;

  assign sum1_next = state.sum1 + 24'(sample);
  assign sum2_next = state.sum2 + sum1_next;
  assign comb1_next = sum2_next - state.sum2_last;
  assign comb2 = comb1_next - state.comb1;
  assign scaled = (42'(comb2) * 42'(InputGain) + 42'sd32768) >>> 16;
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
