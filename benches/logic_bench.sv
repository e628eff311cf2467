`timescale 1ns / 1ps

module logic_bench;

  localparam real Period = 100.0;
  localparam real LsbVolts = 0.15;
  localparam real Pi = 3.14159265358979323846;
  localparam int Reports = 20;

  // The digital integrators keep 12 (d1) and 8 (d2) fraction bits and clip at +-32 LSB. These
  // are inside the RTL and must follow it when its widths change.
  localparam int Fraction1 = 12;
  localparam int Fraction2 = 8;
  localparam real StateLimit = 32.0;

  // CLK rises from enable to two results
  localparam int Conversion = 141 + 64;
  localparam int CycleLimit = 20000;
  localparam int SinePeriod = 200;

  // the specification's function limit, 0.5% of full scale
  localparam real FunctionError = 0.003;

  // legal pin ranges, rounded inwards to Q1.15
  localparam logic [15:0] One = 16'h8000;
  localparam logic [15:0] AlphaLow = 16'h799A;
  localparam logic [15:0] BetaLow = 16'h7334;
  localparam logic [15:0] BetaHigh = 16'h8CCC;
  localparam logic [15:0] GammaLow = 16'h6667;
  localparam logic [15:0] GammaHigh = 16'h799A;
  localparam logic [15:0] GammaNominal = 16'h7000;

  logic clk = 1'b0, en, clock_running = 1'b0;
  logic [15:0] alpha_d1 = One, beta_d1 = One, alpha_d2 = One, beta_d2 = One;
  logic [15:0] gamma_d = GammaNominal;
  real input_v = 0.0;

  logic e1_hi, e1_lo, e2_hi, e2_lo, q;
  logic pd, rst, valid, ready;
  logic signed [11:0] y;
  logic signed [23:0] result;

  logic pd_expected, rst_expected, valid_expected, ready_expected;
  real y_expected, result_expected, d1_expected, d2_expected;

  string case_name = "power-up";
  int checks = 0, failures = 0, cases = 0;
  real y_bound, result_bound, y_error, result_error, state_peak;
  int rise_count, release_rise, last_result_rise, first_result, results;
  logic ready_before = 1'b0, judge_input = 1'b0;
  real sine_amplitude_v = 0.0;
  int sine_phase;
  real last_result_v;

  // nominal analog stages: lossless, b = 1, g = 7/8, a correction of 4 LSB, no offsets
  real leak = 1.0, input_gain = 0.875, correction = 4.0, limit = 4.0, no_offset = 0.0;

  modulator_model model (
      .clk(clk),
      .en(en),
      .x(input_v / LsbVolts),
      .alpha_d1(alpha_d1),
      .beta_d1(beta_d1),
      .alpha_d2(alpha_d2),
      .beta_d2(beta_d2),
      .gamma_d(gamma_d),
      .leak1(leak),
      .input_gain1(input_gain),
      .correction_high1(correction),
      .correction_low1(correction),
      .offset1(no_offset),
      .estimator_gain1(input_gain),
      .estimator_offset_high1(no_offset),
      .estimator_offset_low1(no_offset),
      .leak2(leak),
      .input_gain2(input_gain),
      .correction_high2(correction),
      .correction_low2(correction),
      .offset2(no_offset),
      .estimator_gain2(input_gain),
      .estimator_offset_high2(no_offset),
      .estimator_offset_low2(no_offset),
      .quantizer_offset(no_offset),
      .limit(limit),
      .a1(),
      .a2(),
      .e1_hi(e1_hi),
      .e1_lo(e1_lo),
      .e2_hi(e2_hi),
      .e2_lo(e2_lo),
      .q(q),
      .pd(pd),
      .rst(rst),
      .y(y),
      .result(result),
      .valid(valid),
      .ready(ready)
  );

  digital_reference #(
      .Fraction1(Fraction1),
      .Fraction2(Fraction2),
      .StateLimit(StateLimit)
  ) reference (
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
      .pd(pd_expected),
      .rst(rst_expected),
      .ready(ready_expected),
      .valid(valid_expected),
      .y(y_expected),
      .result(result_expected),
      .d1(d1_expected),
      .d2(d2_expected)
  );

  // a sine input moves just after the edge that starts its cycle
  always @(posedge clk) begin
    if (sine_amplitude_v != 0.0) begin
      input_v <= sine_amplitude_v * $sin(2.0 * Pi * real'(sine_phase) / real'(SinePeriod));
      sine_phase <= sine_phase + 1;
    end
  end

  always begin
    #(Period / 2);
    if (clock_running) clk = !clk;
  end

  // checking

  function automatic real pin(input logic [15:0] word);
    return real'(word) / 32768.0;
  endfunction

  // The RTL rounds y to 6 fraction bits and each product to its state's, and its loop carries these
  // errors on. The bound on Y is the sum of the magnitudes of that loop's error response at the
  // case's pins. RESULT adds the rounding of 8/7 to 16 fraction bits and of the result itself.
  // Outside the legal ranges the response need not decay and only clipping bounds the error, so
  // Y is then held within a quarter LSB of the reference, which still tells a clip from a wrap.
  function automatic real rounding_bound();
    real sources[3], bound = 0.0, tail = 0.0;
    real alpha1 = reference.alpha(alpha_d1), beta1 = reference.beta(beta_d1);
    real alpha2 = reference.alpha(alpha_d2), beta2 = reference.beta(beta_d2);
    real gamma = reference.gamma_of(gamma_d);

    // Each step of d1 rounds once and drops state bits worth half its LSB. Each step of d2 does
    // the same and drops drive bits worth another half, and takes gamma times d1 with an error of
    // one and a half d2 LSB through beta2.
    sources = '{2.0 ** -7, 2.0 ** -Fraction1,
                3.0 * 2.0 ** -(Fraction2 + 1) + beta2 * 1.5 * 2.0 ** -Fraction2};
    for (int source = 0; source < 3; source++) begin
      real d1 = 0.0, d2 = 0.0, error, d1_next;
      for (int n = 0; n < 512; n++) begin
        error = d2 + (source == 0 && n == 0 ? 1.0 : 0.0);
        bound += sources[source] * (error < 0.0 ? -error : error);
        if (n >= 448) tail += error < 0.0 ? -error : error;
        d1_next = alpha1 * d1 - beta1 * error + (source == 1 && n == 0 ? 1.0 : 0.0);
        d2 = alpha2 * d2 + beta2 * (gamma * d1 - 2.0 * error) + (source == 2 && n == 0 ? 1.0 : 0.0);
        d1 = d1_next;
      end
    end
    return tail < 1e-9 ? bound : 0.25;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= Reports) $display("FAIL %s at %0.1f ns: %s", case_name, $realtime, what);
  endtask

  task automatic check_bit(input string name, input logic actual, input logic expected);
    checks++;
    if (actual !== expected || $isunknown(actual))
      fail($sformatf("%s is %b, expected %b", name, actual, expected));
  endtask

  task automatic check_word(input string name, input logic known, input real actual,
                            input real expected, input real bound, inout real worst);
    real error = actual - expected;
    checks++;
    if (error < 0.0) error = -error;
    if (error > worst) worst = error;
    if (!known) fail($sformatf("%s is unknown", name));
    else if (error > bound)
      fail($sformatf("%s is %0.6f LSB, expected %0.6f within %0.6f", name, actual, expected,
                     bound));
  endtask

  task automatic compare();
    check_bit("PD", pd, pd_expected);
    check_bit("RST", rst, rst_expected);
    check_bit("READY", ready, ready_expected);
    check_bit("VALID", valid, valid_expected);
    check_word("Y", !$isunknown(y), real'(y) / 64.0, y_expected, y_bound, y_error);
    check_word("RESULT", !$isunknown(result), real'(result) / 262144.0, result_expected,
               result_bound, result_error);
  endtask

  // every output at its cleared level, with no clock edge needed
  task automatic check_cleared(input string when);
    checks++;
    if (pd !== 1'b1 || rst !== 1'b1 || ready !== 1'b0 || valid !== 1'b0 || y !== '0
        || result !== '0)
      fail($sformatf("%s: PD %b RST %b READY %b VALID %b Y %h RESULT %h, expected 1 1 0 0 0 0",
                     when, pd, rst, ready, valid, y, result));
    compare();
  endtask

  // release and result timing, in CLK rises from the first one that sees EN high
  always @(posedge clk or negedge en) begin
    if (!en) rise_count = 0;
    else rise_count++;
  end

  always @(negedge clk) begin
    compare();
    if (d1_expected > state_peak) state_peak = d1_expected;
    if (-d1_expected > state_peak) state_peak = -d1_expected;
    if (d2_expected > state_peak) state_peak = d2_expected;
    if (-d2_expected > state_peak) state_peak = -d2_expected;

    if (ready && !ready_before) begin
      release_rise = rise_count;
      last_result_rise = -1;
      checks++;
      if (rise_count != 13) fail($sformatf("READY after %0d cycles, expected 12", rise_count - 1));
    end
    if (valid) begin
      checks++;
      if (last_result_rise < 0 && rise_count - release_rise != 128)
        fail($sformatf("first VALID %0d cycles after READY, expected 128",
                       rise_count - release_rise));
      if (last_result_rise >= 0 && rise_count - last_result_rise != 64)
        fail($sformatf("VALID %0d cycles after the last, expected 64",
                       rise_count - last_result_rise));
      if (last_result_rise < 0) first_result = rise_count - release_rise;
      last_result_rise = rise_count;
      results++;
      last_result_v = real'(result) / 262144.0 * LsbVolts;
      if (judge_input && (last_result_v > input_v + FunctionError
                          || last_result_v < input_v - FunctionError))
        fail($sformatf("RESULT is %0.5f V at an input of %0.5f V", last_result_v, input_v));
    end
    ready_before = ready;
  end

  // sequences

  task automatic start_case(input string name, input real volts);
    case_name = name;
    input_v <= volts;
    y_bound = rounding_bound();
    result_bound = 8.0 / 7.0 * y_bound + 32.0 * 2.0 ** -17 + 2.0 ** -19;
    y_error = 0.0;
    result_error = 0.0;
    state_peak = 0.0;
    first_result = -1;
    results = 0;
    last_result_v = 0.0;
    cases++;
  endtask

  task automatic end_case();
    $display({"case %s: first result %0d cycles after READY, %0d results, last %0.5f V, ",
              "Y error %0.5f of %0.5f LSB, RESULT error %0.6f of %0.6f LSB, state peak %0.3f LSB"},
             case_name, first_result, results, last_result_v, y_error, y_bound, result_error,
             result_bound, state_peak);
  endtask

  // enable 1 ns after a CLK rise, convert for a number of rises, and power down mid-cycle
  task automatic enable();
    @(posedge clk);
    #1 en = 1'b1;
  endtask

  task automatic disable_mid_cycle();
    @(posedge clk);
    #37 en = 1'b0;
    #1 check_cleared("EN low mid-cycle");
  endtask

  task automatic rises(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic convert(input string name, input real volts, input int count);
    start_case(name, volts);
    rises(2);
    enable();
    rises(count);
    disable_mid_cycle();
    rises(2);
    end_case();
  endtask

  task automatic pins(input logic [15:0] alpha1, input logic [15:0] beta1, input logic [15:0] alpha2,
                      input logic [15:0] beta2, input logic [15:0] gamma);
    {alpha_d1, beta_d1, alpha_d2, beta_d2, gamma_d} = {alpha1, beta1, alpha2, beta2, gamma};
  endtask

  // a stopped CLK, low or high, while converting; EN then falls with no edge to follow
  task automatic stop_clock(input string name, input logic level);
    start_case(name, 0.25);
    rises(2);
    enable();
    rises(150);
    if (level) @(posedge clk);
    else @(negedge clk);
    clock_running = 1'b0;
    #230 en = 1'b0;
    #1 check_cleared("EN low with CLK stopped");
    #500 check_cleared("500 ns later with CLK stopped");
    clock_running = 1'b1;
    rises(3);
    check_cleared("CLK running with EN low");
    enable();
    rises(142);
    disable_mid_cycle();
    rises(2);
    end_case();
  endtask

  // a sequence that hangs ends with no summary, which the command counts as a failed run
  initial begin
    #(Period * CycleLimit);
    $display("logic_bench: stopped after %0d cycles", CycleLimit);
    $fatal(1);
  end

  initial begin
    pins(One, One, One, One, GammaNominal);
    #1 en = 1'b0;
    #9 check_cleared("power-up with CLK stopped");
    clock_running = 1'b1;
    rises(4);
    check_cleared("CLK running with EN low");

    // reset and release at nominal pins
    judge_input = 1'b1;
    convert("nominal", 0.25, 141 + 3 * 64);
    convert("zero input", 0.0, Conversion);
    convert("negative input", -0.25, Conversion);
    convert("input +0.66 V", 0.66, Conversion);
    convert("input -0.66 V", -0.66, Conversion);
    judge_input = 1'b0;

    // full-scale sine, with decisions of both signs in both stages
    sine_phase = 0;
    sine_amplitude_v = 0.6;
    convert("full-scale sine", 0.0, 141 + 4 * 64);
    sine_amplitude_v = 0.0;

    // EN low during a conversion, for less than a cycle
    start_case("EN pulse low", 0.25);
    enable();
    rises(170);
    @(posedge clk);
    #37 en = 1'b0;
    #1 check_cleared("EN low mid-cycle");
    #20 en = 1'b1;
    rises(142);
    disable_mid_cycle();
    end_case();

    // EN low during the release count
    start_case("EN low while held in reset", 0.25);
    enable();
    rises(6);
    disable_mid_cycle();
    rises(1);
    enable();
    rises(142);
    disable_mid_cycle();
    end_case();

    stop_clock("CLK stopped low", 1'b0);
    stop_clock("CLK stopped high", 1'b1);

    // each pin at both ends of its legal range
    pins(AlphaLow, One, One, One, GammaNominal);
    convert("ALPHA_D1 low", 0.25, Conversion);
    pins(One, BetaLow, One, One, GammaNominal);
    convert("BETA_D1 low", 0.25, Conversion);
    pins(One, BetaHigh, One, One, GammaNominal);
    convert("BETA_D1 high", 0.25, Conversion);
    pins(One, One, AlphaLow, One, GammaNominal);
    convert("ALPHA_D2 low", 0.25, Conversion);
    pins(One, One, One, BetaLow, GammaNominal);
    convert("BETA_D2 low", 0.25, Conversion);
    pins(One, One, One, BetaHigh, GammaNominal);
    convert("BETA_D2 high", 0.25, Conversion);
    pins(One, One, One, One, GammaLow);
    convert("GAMMA_D low", 0.25, Conversion);
    pins(One, One, One, One, GammaHigh);
    convert("GAMMA_D high", 0.25, Conversion);
    pins(AlphaLow, BetaLow, AlphaLow, BetaLow, GammaLow);
    convert("every pin low", 0.25, Conversion);
    pins(One, BetaHigh, One, BetaHigh, GammaHigh);
    convert("every pin high", 0.25, Conversion);

    // pins far outside the legal ranges act as the edge of their window and never wrap
    pins(16'hFFFF, One, One, One, GammaNominal);
    convert("ALPHA_D1 at 0xFFFF", 0.25, Conversion);
    pins(One, One, 16'h0000, One, GammaNominal);
    convert("ALPHA_D2 at 0x0000", 0.25, Conversion);
    pins(One, One, One, 16'hFFFF, GammaNominal);
    convert("BETA_D2 at 0xFFFF", 0.25, Conversion);

    $display("logic_bench: %0d cases, %0d checks, %0d failures", cases, checks, failures);
    $finish(0);
  end

endmodule
