`timescale 1ns / 1ps

module reset_test;

  localparam int Cycles = 400;

  logic clk = 1'b0;
  logic en = 1'b1;
  logic e1_hi = 1'b0, e1_lo = 1'b0, e2_hi = 1'b0, e2_lo = 1'b0, q = 1'b0;
  logic pd, rst, valid, ready;
  logic signed [11:0] y;
  logic signed [23:0] result;
  logic [31:0] random = 32'h1234_5678;
  logic checking = 1'b0;
  int unknown_outputs = 0;
  int checks = 0;

  digital_path dut (
      .clk(clk),
      .en(en),
      .e1_hi(e1_hi),
      .e1_lo(e1_lo),
      .e2_hi(e2_hi),
      .e2_lo(e2_lo),
      .q(q),
      .alpha_d1(16'h7e00),
      .beta_d1(16'h8400),
      .alpha_d2(16'h7c00),
      .beta_d2(16'h7800),
      .gamma_d(16'h7000),
      .pd(pd),
      .rst(rst),
      .y(y),
      .result(result),
      .valid(valid),
      .ready(ready)
  );

  task automatic check(string when);
    logic [41:0] outputs;
    outputs = {pd, rst, y, result, valid, ready};
    checks++;
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("unknown output %s at %0t ns: pd %b rst %b y %h result %h valid %b ready %b", when,
               $time, pd, rst, y, result, valid, ready);
    end
  endtask

  task automatic cycles(int count);
    repeat (count) begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end
  endtask

  // decisions are legal levels (an estimator never fires both ways) and change on the falling edge
  always @(negedge clk) begin
    if (checking) check("while clocked");
    random = random ^ (random << 13);
    random = random ^ (random >> 17);
    random = random ^ (random << 5);
    {e1_hi, e1_lo} = random[1:0] == 2'b11 ? 2'b00 : random[1:0];
    {e2_hi, e2_lo} = random[3:2] == 2'b11 ? 2'b00 : random[3:2];
    q = random[4];
  end

  initial begin
    // power-up state unknown, clock stopped, then EN low clears it at once
    #20 en = 1'b0;
    #1 checking = 1'b1;
    check("after EN fell with the clock stopped");

    cycles(5);
    en = 1'b1;
    cycles(Cycles);

    // EN low between edges while clocked, held through a stopped clock, then a second wake-up
    #20 en = 1'b0;
    #1 check("after EN fell while clocked");
    cycles(3);
    #300 check("with the clock stopped");
    en = 1'b1;
    cycles(Cycles);

    if (checks < 2 * Cycles) $fatal(1, "only %0d checks ran", checks);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
