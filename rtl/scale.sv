`timescale 1ns / 1ps

// Product of a signed value and the offset of an unsigned Q1.15 coefficient from its nominal.
// The offset is clamped to OffsetWidth bits, so a pin outside the window gives the product of
// the window's edge and never wraps. The offset is small, so the value's low Dropped bits are
// left out of the multiplier (floor), which errs by less than 2^(Dropped + OffsetWidth - 16)
// of the value's LSB.
module scale #(
    parameter int Width = 18,
    parameter int OffsetWidth = 13,
    parameter int Dropped = 0,
    parameter logic [15:0] Nominal = 16'h8000
) (
    input  logic signed [            Width-1:0] value,
    input  logic        [                 15:0] coefficient,
    output logic signed [Width+OffsetWidth-1:0] product
);

  localparam logic signed [16:0] Most = 17'((1 <<< (OffsetWidth - 1)) - 1);
  localparam logic signed [16:0] Least = -17'(1 <<< (OffsetWidth - 1));

  logic signed [16:0] distance;
  logic signed [OffsetWidth-1:0] offset;

  assign distance = signed'({1'b0, coefficient}) - signed'({1'b0, Nominal});
  assign offset = distance > Most ? OffsetWidth'(Most)
                : distance < Least ? OffsetWidth'(Least)
                : OffsetWidth'(distance);
  assign product = ((Width + OffsetWidth)'(value >>> Dropped) * (Width + OffsetWidth)'(offset))
                 <<< Dropped;

endmodule
