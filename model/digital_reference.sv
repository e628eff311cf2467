`timescale 1ns / 1ps

// Real-number reference of the digital path, in LSB (Vref/2). It takes the same decisions as
// the RTL and gives the values that the RTL's outputs must approach within its rounding.
module digital_reference #(
    parameter int Fraction1 = 12,
    parameter int Fraction2 = 8,
    parameter real StateLimit = 32.0
) (
    input  logic        clk,
    input  logic        en,
    input  logic        e1_hi,
    input  logic        e1_lo,
    input  logic        e2_hi,
    input  logic        e2_lo,
    input  logic        q,
    input  logic [15:0] alpha_d1,
    input  logic [15:0] beta_d1,
    input  logic [15:0] alpha_d2,
    input  logic [15:0] beta_d2,
    input  logic [15:0] gamma_d,
    output logic        pd,
    output logic        rst,
    output logic        ready,
    output logic        valid,
    output real         y,
    output real         result,
    output real         d1,
    output real         d2
);

  // feedback weights of the output y into each digital integrator
  localparam real C1 = 1.0;
  localparam real C2 = 2.0;

  // release on the twelfth CLK rise after the first one that sees EN high
  localparam int ReleaseEdge = 13;
  localparam int Decimation = 64;
  localparam real InputGain = 8.0 / 7.0;

  // ranges of the words in LSB: Y has 6 fraction bits, RESULT 18
  localparam real Maximum1 = StateLimit - 2.0 ** -Fraction1;
  localparam real Maximum2 = StateLimit - 2.0 ** -Fraction2;
  localparam real WordMaximum = 32.0 - 2.0 ** -6;
  localparam real ResultMaximum = 32.0 - 2.0 ** -18;

  int edges, samples;
  real history[2*Decimation-1];

  // A pin acts within a window of 2^(bits - 1) codes about its nominal: alpha 0.9375 to 1.0625,
  // beta 0.875 to 1.125, gamma 0.75 to 1.
  function automatic real window(input logic [15:0] pin, input int nominal, input int bits);
    int distance = int'(pin) - nominal;
    int most = (1 << (bits - 1)) - 1;
    distance = distance > most ? most : distance < -most - 1 ? -most - 1 : distance;
    return real'(nominal + distance) / 32768.0;
  endfunction

  function automatic real alpha(input logic [15:0] pin);
    return window(pin, 32768, 12);
  endfunction

  function automatic real beta(input logic [15:0] pin);
    return window(pin, 32768, 13);
  endfunction

  function automatic real gamma_of(input logic [15:0] pin);
    return window(pin, 28672, 13);
  endfunction

  function automatic real limit(input real value, input real minimum, input real maximum);
    return value > maximum ? maximum : value < minimum ? minimum : value;
  endfunction

  // sinc2 by 64: two boxcars of 64, triangle weights 1 to 64 to 1 summing to 4096
  function automatic real sinc2();
    real sum = 0.0;
    for (int k = 0; k < 2 * Decimation - 1; k++) begin
      sum += real'(k < Decimation ? k + 1 : 2 * Decimation - 1 - k) * history[k];
    end
    return sum / real'(Decimation * Decimation);
  endfunction

  assign pd = !en;
  assign ready = en && edges >= ReleaseEdge;
  assign rst = !ready;

  always @(posedge clk or negedge en) begin
    if (!en) begin
      edges = 0;
      samples = 0;
      d1 = 0.0;
      d2 = 0.0;
      y = 0.0;
      result = 0.0;
      valid = 1'b0;
      foreach (history[k]) history[k] = 0.0;
    end else if (edges < ReleaseEdge) begin
      edges++;
    end else begin
      real alpha1, beta1, alpha2, beta2, gamma, e1, e2, d1_last;

      alpha1 = alpha(alpha_d1);
      beta1 = beta(beta_d1);
      alpha2 = alpha(alpha_d2);
      beta2 = beta(beta_d2);
      gamma = gamma_of(gamma_d);
      e1 = real'(int'(e1_hi) - int'(e1_lo));
      e2 = real'(int'(e2_hi) - int'(e2_lo));

      // hybrid digital integrators
      y = limit(d2 + (q ? 1.0 : -1.0), -32.0, WordMaximum);
      d1_last = d1;
      d1 = limit(alpha1 * d1 + beta1 * (4.0 * e1 - C1 * y), -StateLimit, Maximum1);
      d2 = limit(alpha2 * d2 + beta2 * (gamma * d1_last + 4.0 * e2 - C2 * y), -StateLimit,
                 Maximum2);

      // decimation, the first 64 samples only fill the filter
      for (int k = 2 * Decimation - 2; k > 0; k--) history[k] = history[k-1];
      history[0] = y;
      samples++;
      valid = samples >= 2 * Decimation && samples % Decimation == 0;
      if (valid) result = limit(InputGain * sinc2(), -32.0, ResultMaximum);
    end
  end

endmodule
