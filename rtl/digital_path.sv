`timescale 1ns / 1ps

module digital_path (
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

  // States span +-32 LSB like y. d1 keeps 12 fraction bits, because its rounding enters the
  // loop unshaped like the input and must stay far below the in-band quantization noise at
  // OSR 64 (2^-24/12 over 64 is 109 dB below a full-scale tone). d2 keeps 8, because its
  // rounding is shaped by one integrator and y needs only 6.
  localparam int Fraction1 = 12;
  localparam int Fraction2 = 8;
  localparam int Width1 = Fraction1 + 6;
  localparam int Width2 = Fraction2 + 6;
  localparam int Drive1Width = 13;
  localparam int Drive2Width = Fraction2 + 8;
  localparam int GammaWidth = 13;
  localparam int ProductWidth = Width1 + 17;

  logic run;
  logic signed [2:0] e1, e2;
  logic signed [12:0] d2_rounded, y_wide;
  logic signed [11:0] y_now;
  logic signed [Width1-1:0] d1, d1_next;
  logic signed [Width2-1:0] d2, d2_next;
  logic signed [Drive1Width-1:0] drive1;
  logic signed [Drive2Width-1:0] drive2, gamma_d1;
  logic signed [Width1+GammaWidth-1:0] gamma_offset;
  logic signed [ProductWidth-1:0] gamma_product;

  // enable and reset sequencing
  sequencer sequencer (
      .clk(clk),
      .en (en),
      .run(run)
  );

  assign pd = !en;
  assign rst = !(en && run);
  assign ready = en && run;

  // modulator word
  assign d2_rounded = 13'(((Width2 + 1)'(d2) + ((Width2 + 1)'(1) <<< (Fraction2 - 7)))
                        >>> (Fraction2 - 6));
  assign y_wide = d2_rounded + (q ? 13'sd64 : -13'sd64);
  assign y_now = y_wide > 13'sd2047 ? 12'sd2047 : y_wide < -13'sd2048 ? -12'sd2048 : y_wide[11:0];

  // integrator drives, a correction is 4 LSB
  assign e1 = signed'({2'b00, e1_hi}) - signed'({2'b00, e1_lo});
  assign e2 = signed'({2'b00, e2_hi}) - signed'({2'b00, e2_lo});

  assign drive1 = (Drive1Width'(e1) <<< 8) - Drive1Width'(y_now);
  assign drive2 = gamma_d1 + (Drive2Width'(e2) <<< (Fraction2 + 2))
                - (Drive2Width'(y_now) <<< (Fraction2 - 5));

  // gamma is taken within 0.75 to 1 around 7/8, so |gamma * d1| < 32 LSB and its rounding fits
  scale #(
      .Width(Width1),
      .OffsetWidth(GammaWidth),
      .Dropped(Fraction1 - Fraction2 + 1),
      .Nominal(16'h7000)
  ) gamma_scale (
      .value(d1),
      .coefficient(gamma_d),
      .product(gamma_offset)
  );

  assign gamma_product = (ProductWidth'(d1) <<< 15) - (ProductWidth'(d1) <<< 12)
                       + ProductWidth'(gamma_offset)
                       + (ProductWidth'(1) <<< (Fraction1 + 14 - Fraction2));
  assign gamma_d1 = Drive2Width'(gamma_product >>> (Fraction1 + 15 - Fraction2));

  digital_integrator #(
      .StateWidth(Width1),
      .StateFraction(Fraction1),
      .DriveWidth(Drive1Width),
      .DriveFraction(6),
      .StateDropped(3)
  ) integrator1 (
      .state(d1),
      .drive(drive1),
      .alpha(alpha_d1),
      .beta(beta_d1),
      .next(d1_next)
  );

  digital_integrator #(
      .StateWidth(Width2),
      .StateFraction(Fraction2),
      .DriveWidth(Drive2Width),
      .DriveFraction(Fraction2),
      .StateDropped(3),
      .DriveDropped(2)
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

  sinc2 decimator (
      .clk(clk),
      .en(en),
      .run(run),
      .sample(y_now),
      .result(result),
      .valid(valid)
  );

endmodule
