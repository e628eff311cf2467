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
  localparam int ValueWidth = Width - Dropped;
  localparam int Digits = (OffsetWidth + 1) / 2;
  localparam int ProductWidth = ValueWidth + OffsetWidth;

  // Radix-4 Booth rows. Each row's sign bit is inverted and the sum starts from minus the sign
  // weights, so that no row is sign-extended.
  function automatic logic [ProductWidth-1:0] booth_sum(logic signed [ValueWidth-1:0] factor,
                                                        logic [2*Digits:0] recoded);
    logic [ProductWidth-1:0] total;
    logic [2:0] triplet;
    logic [ValueWidth:0] magnitude, row;
    total = '0;
    for (int i = 0; i < Digits; i++) begin
      total = total - (ProductWidth'(1) << (ValueWidth + 2 * i));
    end
    for (int i = 0; i < Digits; i++) begin
      triplet = recoded[2*i+:3];
      magnitude = triplet[0] ^ triplet[1] ? {factor[ValueWidth-1], factor}
                : triplet == 3'b100 || triplet == 3'b011 ? {factor, 1'b0} : '0;
      row = triplet[2] ? ~magnitude : magnitude;
      total = total + (ProductWidth'({~row[ValueWidth], row[ValueWidth-1:0]}) << (2 * i))
                    + (ProductWidth'(triplet[2]) << (2 * i));
    end
    return total;
  endfunction

  logic signed [16:0] distance;
  logic signed [OffsetWidth-1:0] offset;
  logic signed [ValueWidth-1:0] multiplicand;
  logic [2*Digits:0] digits;
  logic [ProductWidth-1:0] sum;

  assign distance = signed'({1'b0, coefficient}) - signed'({1'b0, Nominal});
  assign offset = distance > Most ? OffsetWidth'(Most)
                : distance < Least ? OffsetWidth'(Least)
                : OffsetWidth'(distance);

  assign multiplicand = ValueWidth'(value >>> Dropped);
  assign digits = (2 * Digits + 1)'(signed'({offset, 1'b0}));

  assign sum = booth_sum(multiplicand, digits);

  assign product = (Width + OffsetWidth)'(signed'(sum)) <<< Dropped;

endmodule
