`timescale 1ns / 1ps

// next = alpha * state + beta * drive, rounded once and saturated to the state range
module digital_integrator #(
    parameter int StateWidth = 18,
    parameter int StateFraction = 12,
    parameter int DriveWidth = 13,
    parameter int DriveFraction = 6,
    parameter int StateDropped = 0,
    parameter int DriveDropped = 0
) (
    input  logic signed [StateWidth-1:0] state,
    input  logic signed [DriveWidth-1:0] drive,
    input  logic        [          15:0] alpha,
    input  logic        [          15:0] beta,
    output logic signed [StateWidth-1:0] next
);

  // alpha is taken within 0.9375 to 1.0625 and beta within 0.875 to 1.125
  localparam int LeakWidth = 12;
  localparam int GainWidth = 13;
  localparam int Align = StateFraction - DriveFraction;
  localparam int Widest = StateWidth > DriveWidth + Align ? StateWidth : DriveWidth + Align;
  localparam int SumWidth = Widest + 18;
  localparam logic signed [SumWidth-1:0] Maximum = (SumWidth'(1) <<< (StateWidth - 1)) - 1;
  localparam logic signed [SumWidth-1:0] Minimum = -(SumWidth'(1) <<< (StateWidth - 1));

  logic signed [StateWidth+LeakWidth-1:0] leak;
  logic signed [DriveWidth+GainWidth-1:0] gain;
  logic signed [SumWidth-1:0] sum, shifted;

  scale #(
      .Width(StateWidth),
      .OffsetWidth(LeakWidth),
      .Dropped(StateDropped)
  ) leak_scale (
      .value(state),
      .coefficient(alpha),
      .product(leak)
  );

  scale #(
      .Width(DriveWidth),
      .OffsetWidth(GainWidth),
      .Dropped(DriveDropped)
  ) gain_scale (
      .value(drive),
      .coefficient(beta),
      .product(gain)
  );

  // terms at StateFraction + 15 fraction bits
  assign sum = (SumWidth'(state) <<< 15) + SumWidth'(leak)
             + (SumWidth'(drive) <<< (15 + Align)) + (SumWidth'(gain) <<< Align)
             + SumWidth'(1 << 14);
  assign shifted = sum >>> 15;
  assign next = shifted > Maximum ? StateWidth'(Maximum)
              : shifted < Minimum ? StateWidth'(Minimum)
              : StateWidth'(shifted);

endmodule
