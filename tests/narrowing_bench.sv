`timescale 1ns / 1ps

module narrowing_bench;

  localparam int Cycles = 4000;

  // Step bounds in 2^-16 LSB. The narrow path rounds once (half its LSB) and leaves low bits out
  // of each offset product (less than half its LSB each), the present path rounds twice.
  localparam int D1Bound = 16 + 1;
  localparam int GammaBound = 192 + 1;
  localparam int D2Bound = 384 + 1;

  // Whole-path bounds in LSB of y and RESULT for legal pins. Once the two paths round one y
  // differently they follow apart, and the difference stays within the L1 gain of the digital
  // loop from a rounding step of y to y (below 5.4 over the legal ranges) times the step and
  // the carried state errors (below 1.4 LSB of y).
  localparam int YBound = 8;
  localparam int ResultBound = 8 * 4096 * YBound / 7 + 1;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic e1_hi = 1'b0, e1_lo = 1'b0, e2_hi = 1'b0, e2_lo = 1'b0, q = 1'b0;
  logic [15:0] alpha_d1, beta_d1, alpha_d2, beta_d2, gamma_d;
  logic [15:0] reference_alpha_d1, reference_beta_d1, reference_alpha_d2, reference_beta_d2;
  logic [15:0] reference_gamma_d;
  logic pd, rst, valid, ready, reference_pd, reference_rst, reference_valid, reference_ready;
  logic signed [11:0] y, reference_y;
  logic signed [23:0] result, reference_result, rescaled_result;
  logic rescaled_valid;
  logic signed [21:0] wide_d1, wide_d2, checked_d1_next, checked_d2_next;
  logic signed [25:0] wide_drive1, wide_drive2, checked_gamma_d1;
  logic [31:0] random = 32'h2545_f491;
  logic legal_pins;
  int mismatches = 0, largest_y = 0, largest_result = 0, results = 0, cycles = 0;
  int largest_d1 = 0, largest_gamma = 0, largest_d2 = 0, saturated = 0;

  digital_path narrow (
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

  reference_digital_path reference (
      .clk(clk),
      .en(en),
      .e1_hi(e1_hi),
      .e1_lo(e1_lo),
      .e2_hi(e2_hi),
      .e2_lo(e2_lo),
      .q(q),
      .alpha_d1(reference_alpha_d1),
      .beta_d1(reference_beta_d1),
      .alpha_d2(reference_alpha_d2),
      .beta_d2(reference_beta_d2),
      .gamma_d(reference_gamma_d),
      .pd(reference_pd),
      .rst(reference_rst),
      .y(reference_y),
      .result(reference_result),
      .valid(reference_valid),
      .ready(reference_ready)
  );

  // the reference decimator on the narrow path's own words must give its result exactly
  reference_sinc2 rescaled (
      .clk(clk),
      .en(en),
      .run(narrow.run),
      .sample(narrow.y_now),
      .result(rescaled_result),
      .valid(rescaled_valid)
  );

  // one step of the present arithmetic from the narrow path's own state and drives
  assign wide_d1 = 22'(narrow.d1) <<< 4;
  assign wide_d2 = 22'(narrow.d2) <<< 8;
  assign wide_drive1 = 26'(narrow.drive1) <<< 10;
  assign wide_drive2 = 26'(narrow.drive2) <<< 8;

  reference_scale #(
      .Width(22),
      .OutWidth(26)
  ) gamma_check (
      .value(wide_d1),
      .coefficient(reference_gamma_d),
      .scaled(checked_gamma_d1)
  );

  reference_digital_integrator #(
      .StateWidth(22),
      .DriveWidth(26)
  ) integrator1_check (
      .state(wide_d1),
      .drive(wide_drive1),
      .alpha(reference_alpha_d1),
      .beta(reference_beta_d1),
      .next(checked_d1_next)
  );

  reference_digital_integrator #(
      .StateWidth(22),
      .DriveWidth(26)
  ) integrator2_check (
      .state(wide_d2),
      .drive(wide_drive2),
      .alpha(reference_alpha_d2),
      .beta(reference_beta_d2),
      .next(checked_d2_next)
  );

  function automatic logic signed [11:0] present_y(logic signed [21:0] d2, logic q);
    logic signed [12:0] word;
    word = 13'((23'(d2) + 23'sd512) >>> 10) + (q ? 13'sd64 : -13'sd64);
    return word > 13'sd2047 ? 12'sd2047 : word < -13'sd2048 ? -12'sd2048 : word[11:0];
  endfunction

  // the narrow path clamps alpha to 0.9375..1.0625, beta to 0.875..1.125 and gamma to 0.75..1
  function automatic logic [15:0] clamp(logic [15:0] pin, logic [15:0] least, logic [15:0] most);
    return pin < least ? least : pin > most ? most : pin;
  endfunction

  always_comb begin
    reference_alpha_d1 = clamp(alpha_d1, 16'h7800, 16'h87ff);
    reference_alpha_d2 = clamp(alpha_d2, 16'h7800, 16'h87ff);
    reference_beta_d1  = clamp(beta_d1, 16'h7000, 16'h8fff);
    reference_beta_d2  = clamp(beta_d2, 16'h7000, 16'h8fff);
    reference_gamma_d  = clamp(gamma_d, 16'h6000, 16'h7fff);
  end

  function automatic logic [31:0] next_random(logic [31:0] value);
    value = value ^ (value << 13);
    value = value ^ (value >> 17);
    return value ^ (value << 5);
  endfunction

  function automatic int distance(int a, int b);
    return a > b ? a - b : b - a;
  endfunction

  task automatic track(input int difference, inout int largest, input int bound, input string what);
    if (difference > largest) largest = difference;
    if (difference > bound) mismatch(what);
  endtask

  task automatic mismatch(string what);
    mismatches++;
    if (mismatches <= 10)
      $display("mismatch of %s at %0t ns, pins %h %h %h %h %h: y %0d, %0d, result %0d, %0d",
               what, $time, alpha_d1, beta_d1, alpha_d2, beta_d2, gamma_d, y, reference_y, result,
               reference_result);
  endtask

  // outputs compared on the falling edge, then new legal decisions
  always @(negedge clk) begin
    cycles++;
    if ({pd, rst, valid, ready} !== {reference_pd, reference_rst, reference_valid, reference_ready})
      mismatch("strobes");
    if ($isunknown(y) || $isunknown(result)) mismatch("unknown output");

    // one step against the present arithmetic
    if (narrow.run) begin
      track(distance(22'(narrow.d1_next) <<< 4, checked_d1_next), largest_d1, D1Bound, "d1 step");
      track(distance(26'(narrow.gamma_d1) <<< 8, checked_gamma_d1), largest_gamma, GammaBound,
            "gamma step");
      track(distance(22'(narrow.d2_next) <<< 8, checked_d2_next), largest_d2, D2Bound, "d2 step");
      if (narrow.y_now !== present_y(wide_d2, q)) mismatch("word");
      if (checked_d1_next == 22'h1fffff || checked_d1_next == 22'h200000) saturated++;
      if (checked_d2_next == 22'h1fffff || checked_d2_next == 22'h200000) saturated++;
    end
    if (result !== rescaled_result || valid !== rescaled_valid) mismatch("decimator");

    // whole paths
    if (legal_pins) begin
      track(distance(y, reference_y), largest_y, YBound, "y");
      track(distance(result, reference_result), largest_result, ResultBound, "result");
    end
    if (valid) results++;
    random = next_random(random);
    {e1_hi, e1_lo} = random[1:0] == 2'b11 ? 2'b00 : random[1:0];
    {e2_hi, e2_lo} = random[3:2] == 2'b11 ? 2'b00 : random[3:2];
    q = random[4];
  end

  // kick: 1 or -1 sets d1 to that end of its range and d2 to the other halfway through, which
  // drives both integrators into saturation on the next steps
  task automatic convert(logic [15:0] alpha1, logic [15:0] beta1, logic [15:0] alpha2,
                         logic [15:0] beta2, logic [15:0] gamma, int kick = 0);
    {alpha_d1, beta_d1, alpha_d2, beta_d2, gamma_d} = {alpha1, beta1, alpha2, beta2, gamma};
    legal_pins = alpha1 >= 16'h799a && alpha1 <= 16'h8000
              && alpha2 >= 16'h799a && alpha2 <= 16'h8000
              && beta1 >= 16'h7333 && beta1 <= 16'h8ccd && beta2 >= 16'h7333 && beta2 <= 16'h8ccd
              && gamma >= 16'h6666 && gamma <= 16'h799a;
    en = 1'b0;
    repeat (3) begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end
    en = 1'b1;
    for (int cycle = 0; cycle < Cycles; cycle++) begin
      #50 clk = 1'b1;
      if (cycle == Cycles / 2 && kick != 0) begin
        #10 narrow.d1 = kick > 0 ? {1'b0, {17{1'b1}}} : {1'b1, {17{1'b0}}};
        narrow.d2 = kick > 0 ? {1'b1, {13{1'b0}}} : {1'b0, {13{1'b1}}};
        #40 clk = 1'b0;
      end else begin
        #50 clk = 1'b0;
      end
    end
  endtask

  // pins from a random legal setting: alpha 0.95..1, beta 0.9..1.1, gamma 0.8..0.95
  function automatic logic [15:0] legal(logic [31:0] value, logic [15:0] least, logic [15:0] most);
    return least + 16'(value % (32'(most) - 32'(least) + 1));
  endfunction

  initial begin
    logic [31:0] draw;

    // nominal, both ends of the legal ranges, and mixed ends
    convert(16'h8000, 16'h8000, 16'h8000, 16'h8000, 16'h7000);
    convert(16'h799a, 16'h7333, 16'h799a, 16'h7333, 16'h6666);
    convert(16'h8000, 16'h8ccd, 16'h8000, 16'h8ccd, 16'h799a);
    convert(16'h799a, 16'h8ccd, 16'h8000, 16'h7333, 16'h6666);
    convert(16'h8000, 16'h7333, 16'h799a, 16'h8ccd, 16'h799a);

    // outside the legal ranges, inside and beyond the clamp
    convert(16'h7801, 16'h7001, 16'h87fe, 16'h8ffe, 16'h6001);
    convert(16'h87ff, 16'h8fff, 16'h7800, 16'h7000, 16'h7fff);
    convert(16'h0000, 16'h0000, 16'hffff, 16'hffff, 16'h0000, 1);
    convert(16'hffff, 16'hffff, 16'h0000, 16'h0000, 16'hffff, -1);
    convert(16'h4000, 16'hc000, 16'h6000, 16'h2000, 16'h9000);

    // random legal settings
    draw = 32'h0bad_5eed;
    repeat (10) begin
      logic [15:0] pins[5];
      foreach (pins[i]) begin
        draw = next_random(draw);
        pins[i] = i == 4 ? legal(draw, 16'h6666, 16'h799a)
                : i % 2 ? legal(draw, 16'h7333, 16'h8ccd) : legal(draw, 16'h799a, 16'h8000);
      end
      convert(pins[0], pins[1], pins[2], pins[3], pins[4]);
    end

    if (saturated < 4) mismatch("saturation, which was never reached");
    $display("cycles = %0d", cycles);
    $display("saturated_steps = %0d", saturated);
    $display("results = %0d", results);
    $display("largest_d1_step_error = %0d", largest_d1);
    $display("largest_gamma_step_error = %0d", largest_gamma);
    $display("largest_d2_step_error = %0d", largest_d2);
    $display("largest_y_difference = %0d", largest_y);
    $display("largest_result_difference = %0d", largest_result);
    $display("mismatches = %0d", mismatches);
    $finish;
  end

endmodule
