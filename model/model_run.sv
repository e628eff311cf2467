`timescale 1ns / 1ps

// Top of the Verilator model run. Every setting is a plusarg (+name=value), and the words it
// records go to the file named by +output.
module model_run;

  localparam real Lsb = 0.15;
  localparam real Pi = 3.14159265358979323846;

  logic clk = 1'b0;
  logic en = 1'b0;
  real x = 0.0;

  logic [15:0] alpha_d1 = 16'h8000, beta_d1 = 16'h8000;
  logic [15:0] alpha_d2 = 16'h8000, beta_d2 = 16'h8000;
  logic [15:0] gamma_d = 16'h7000;

  // nominal stage: lossless, b = 1, g = 7/8, correction 4 LSB
  real leak1 = 1.0, input_gain1 = 0.875, correction_high1 = 4.0, correction_low1 = 4.0;
  real offset1 = 0.0, estimator_gain1 = 0.875;
  real estimator_offset_high1 = 0.0, estimator_offset_low1 = 0.0;
  real leak2 = 1.0, input_gain2 = 0.875, correction_high2 = 4.0, correction_low2 = 4.0;
  real offset2 = 0.0, estimator_gain2 = 0.875;
  real estimator_offset_high2 = 0.0, estimator_offset_low2 = 0.0;
  real quantizer_offset = 0.0;
  real limit = 4.0;

  real a1, a2;
  logic e1_hi, e1_lo, e2_hi, e2_lo, q, pd, rst, valid, ready;
  logic signed [11:0] y;
  logic signed [23:0] result;

  modulator_model model (.*);

  // stimulus and record settings
  string stimulus = "dc";
  string record = "result";
  string output_path = "model.dat";
  real input_v = 0.0;
  real amplitude_v = 0.0;
  real impulse_v = 0.0;
  longint period = 8;
  longint bin = 1;
  longint length = 1;
  longint skip = 0;
  longint count = 1;

  int file;
  longint cycle = 0;
  longint recorded = 0;
  real peak1 = 0.0, peak2 = 0.0;
  longint clipped = 0;

  initial begin
    void'($value$plusargs("stimulus=%s", stimulus));
    void'($value$plusargs("record=%s", record));
    void'($value$plusargs("output=%s", output_path));
    void'($value$plusargs("input_v=%f", input_v));
    void'($value$plusargs("amplitude_v=%f", amplitude_v));
    void'($value$plusargs("impulse_v=%f", impulse_v));
    void'($value$plusargs("period=%d", period));
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("length=%d", length));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("count=%d", count));

    void'($value$plusargs("alpha_d1=%h", alpha_d1));
    void'($value$plusargs("beta_d1=%h", beta_d1));
    void'($value$plusargs("alpha_d2=%h", alpha_d2));
    void'($value$plusargs("beta_d2=%h", beta_d2));
    void'($value$plusargs("gamma_d=%h", gamma_d));

    void'($value$plusargs("leak1=%f", leak1));
    void'($value$plusargs("input_gain1=%f", input_gain1));
    void'($value$plusargs("correction_high1=%f", correction_high1));
    void'($value$plusargs("correction_low1=%f", correction_low1));
    void'($value$plusargs("offset1=%f", offset1));
    void'($value$plusargs("estimator_gain1=%f", estimator_gain1));
    void'($value$plusargs("estimator_offset_high1=%f", estimator_offset_high1));
    void'($value$plusargs("estimator_offset_low1=%f", estimator_offset_low1));
    void'($value$plusargs("leak2=%f", leak2));
    void'($value$plusargs("input_gain2=%f", input_gain2));
    void'($value$plusargs("correction_high2=%f", correction_high2));
    void'($value$plusargs("correction_low2=%f", correction_low2));
    void'($value$plusargs("offset2=%f", offset2));
    void'($value$plusargs("estimator_gain2=%f", estimator_gain2));
    void'($value$plusargs("estimator_offset_high2=%f", estimator_offset_high2));
    void'($value$plusargs("estimator_offset_low2=%f", estimator_offset_low2));
    void'($value$plusargs("quantizer_offset=%f", quantizer_offset));
    void'($value$plusargs("limit=%f", limit));

    if (!(stimulus inside {"dc", "sine", "impulse"}) || !(record inside {"y", "result"})
        || period < 1 || length < 1 || count < 1 || skip < 0) begin
      $display("model_run: bad settings");
      $fatal(1);
    end
    file = $fopen(output_path, "w");
    if (file == 0) begin
      $display("model_run: cannot write %s", output_path);
      $fatal(1);
    end

    #25 en = 1'b1;
  end

  always #50 clk = !clk;

  // the input of cycle n, set just after the edge that starts it
  always @(posedge clk) begin
    if (ready) begin
      case (stimulus)
        "sine": x <= amplitude_v / Lsb * $sin(2.0 * Pi * real'(bin) * real'(cycle % length)
                                             / real'(length));
        "impulse": x <= (cycle % period == 0) ? impulse_v / Lsb : 0.0;
        default: x <= input_v / Lsb;
      endcase
      cycle <= cycle + 1;
    end
  end

  // records, with the peak of both integrators
  always @(negedge clk) begin
    if (ready) begin
      if (a1 > peak1) peak1 = a1;
      if (-a1 > peak1) peak1 = -a1;
      if (a2 > peak2) peak2 = a2;
      if (-a2 > peak2) peak2 = -a2;
      if (a1 >= limit || a1 <= -limit || a2 >= limit || a2 <= -limit) clipped = clipped + 1;

      if (record == "y" && cycle > skip) begin
        $fwrite(file, "%0d\n", y);
        recorded = recorded + 1;
      end else if (record == "result" && valid) begin
        $fwrite(file, "%0d\n", result);
        recorded = recorded + 1;
      end

      if (recorded == (record == "y" ? length : count)) begin
        $fclose(file);
        $display("cycles = %0d", cycle);
        $display("peak_a1_v = %.6f", peak1 * Lsb);
        $display("peak_a2_v = %.6f", peak2 * Lsb);
        $display("clipped_cycles = %0d", clipped);
        $finish;
      end
    end
  end

endmodule
