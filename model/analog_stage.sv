`timescale 1ns / 1ps

// One hybrid integrator's analog part in LSB units (Vref/2, 0.15 V differential):
//   A[n+1] = a·A[n] + b·g·u[n] − (b·4)·e[n] + offset
// with the estimator's prediction P = A + g·u against ±Vref (±2 LSB).
module analog_stage (
    input  logic clk,
    input  logic rst,
    input  real  u,
    input  real  leak,
    input  real  input_gain,
    input  real  correction_high,
    input  real  correction_low,
    input  real  offset,
    input  real  estimator_gain,
    input  real  estimator_offset_high,
    input  real  estimator_offset_low,
    input  real  limit,
    output real  a,
    output logic e_hi,
    output logic e_lo
);

  localparam real Threshold = 2.0;

  real predicted, next;

  // overload estimator
  assign predicted = a + estimator_gain * u;
  assign e_hi = predicted > Threshold + estimator_offset_high;
  assign e_lo = predicted < -Threshold + estimator_offset_low;

  // switched-capacitor integrator, held by the OTA's output range
  always_comb begin
    next = leak * a + input_gain * u + offset;
    if (e_hi) next = next - correction_high;
    if (e_lo) next = next + correction_low;
    if (next > limit) next = limit;
    if (next < -limit) next = -limit;
  end

  always_ff @(posedge clk) begin
    if (rst) a <= 0.0;
    else a <= next;
  end

endmodule
