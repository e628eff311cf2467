`timescale 1ns / 1ps

// Both analog stages and the quantizer around the digital path. The input and every stage
// parameter are in LSB (0.15 V differential); the limit is the OTA's differential output range.
module modulator_model (
    input  logic               clk,
    input  logic               en,
    input  real                x,
    input  logic        [15:0] alpha_d1,
    input  logic        [15:0] beta_d1,
    input  logic        [15:0] alpha_d2,
    input  logic        [15:0] beta_d2,
    input  logic        [15:0] gamma_d,
    input  real                leak1,
    input  real                input_gain1,
    input  real                correction_high1,
    input  real                correction_low1,
    input  real                offset1,
    input  real                estimator_gain1,
    input  real                estimator_offset_high1,
    input  real                estimator_offset_low1,
    input  real                leak2,
    input  real                input_gain2,
    input  real                correction_high2,
    input  real                correction_low2,
    input  real                offset2,
    input  real                estimator_gain2,
    input  real                estimator_offset_high2,
    input  real                estimator_offset_low2,
    input  real                quantizer_offset,
    input  real                limit,
    output real                a1,
    output real                a2,
    output logic               e1_hi,
    output logic               e1_lo,
    output logic               e2_hi,
    output logic               e2_lo,
    output logic               q,
    output logic               pd,
    output logic               rst,
    output logic signed [11:0] y,
    output logic signed [23:0] result,
    output logic               valid,
    output logic               ready
);

  logic analog_reset;

  // the integrators are held at zero while powered down and in reset
  assign analog_reset = pd || rst;

  analog_stage stage1 (
      .clk(clk),
      .rst(analog_reset),
      .u(x),
      .leak(leak1),
      .input_gain(input_gain1),
      .correction_high(correction_high1),
      .correction_low(correction_low1),
      .offset(offset1),
      .estimator_gain(estimator_gain1),
      .estimator_offset_high(estimator_offset_high1),
      .estimator_offset_low(estimator_offset_low1),
      .limit(limit),
      .a(a1),
      .e_hi(e1_hi),
      .e_lo(e1_lo)
  );

  analog_stage stage2 (
      .clk(clk),
      .rst(analog_reset),
      .u(a1),
      .leak(leak2),
      .input_gain(input_gain2),
      .correction_high(correction_high2),
      .correction_low(correction_low2),
      .offset(offset2),
      .estimator_gain(estimator_gain2),
      .estimator_offset_high(estimator_offset_high2),
      .estimator_offset_low(estimator_offset_low2),
      .limit(limit),
      .a(a2),
      .e_hi(e2_hi),
      .e_lo(e2_lo)
  );

  // quantizer
  assign q = a2 > quantizer_offset;

  digital_path digital_path (
      .clk(clk),
      .en(en),
      .e1_hi(e1_hi),
      .e1_lo(e1_lo),
      .e2_hi(e2_hi),
      .e2_lo(e2_lo),
      .q(q),
      .alpha_d1(alpha_d1),
      .beta_d1(beta_d1),
      .alpha_d2(alpha_d2),
      .beta_d2(beta_d2),
      .gamma_d(gamma_d),
      .pd(pd),
      .rst(rst),
      .y(y),
      .result(result),
      .valid(valid),
      .ready(ready)
  );

endmodule
