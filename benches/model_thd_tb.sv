// Pocalm model distortion testbench

`timescale 1ns / 1ps

module model_thd_tb;

  // STEP_NS must divide one period into a whole multiple of SAMPLES steps.
  parameter real FREQUENCY = 1093.75;
  parameter real VPP = 1.0;
  parameter real STEP_NS = 18.6;
  parameter int SAMPLES = 8192;
  parameter real WAKE_NS = 300e3;
  parameter real SETTLE_NS = 500e3;

  logic wake = 1'b1, bias_en = 1'b1, floor_en = 1'b1, handover = 1'b1, unclamp = 1'b1, unmute = 1'b1;
  real vin = 0.0;
  logic ready_p, ready_n, asleep;
  real vout, idd;

  pocalm_model #(.STEP_NS(STEP_NS)) dut (.*);

  localparam real TWO_PI = 6.283185307179586;

  real sum, sum_squares, sum_sin, sum_cos, residual_squares;
  real mean = 0.0, sine = 0.0, cosine = 0.0;
  longint count = 0;
  int every, sample_file;
  logic playing = 1'b0, summing = 1'b0;
  string sums_path, samples_path;

  // Drive the tone and read vout half a step after each model step. The phase counts
  // model steps, because the simulator rounds each step to a picosecond.
  longint step_count = 0, tone_step = 0;
  initial begin
    #(0.5 * STEP_NS);
    forever begin
      real phase;
      step_count = step_count + 1;
      phase = TWO_PI * FREQUENCY * (step_count - tone_step) * STEP_NS * 1e-9;
      if (playing) vin = 0.5 * VPP * $sin(phase);
      if (summing) begin
        phase = TWO_PI * FREQUENCY * (step_count - 1 - tone_step) * STEP_NS * 1e-9;
        sum = sum + dut.vout;
        sum_squares = sum_squares + dut.vout * dut.vout;
        sum_sin = sum_sin + dut.vout * $sin(phase);
        sum_cos = sum_cos + dut.vout * $cos(phase);
        residual_squares = residual_squares + (dut.vout - mean - sine * $sin(phase) - cosine * $cos(phase)) ** 2;
        if (count % every == 0) $fwrite(sample_file, "%.12e\n", dut.vout);
        count = count + 1;
      end
      #(STEP_NS);
    end
  end

  initial begin
    real period_ns, steps;
    if (!$value$plusargs("sums=%s", sums_path) || !$value$plusargs("samples=%s", samples_path))
      $fatal(1, "model_thd_tb: +sums= and +samples= are required");
    period_ns = 1e9 / FREQUENCY;
    steps = period_ns / STEP_NS;
    if (steps - $floor(steps + 0.5) > 1e-6 || $floor(steps + 0.5) - steps > 1e-6)
      $fatal(1, "model_thd_tb: a period is not a whole number of steps");
    every = $rtoi($floor(steps + 0.5)) / SAMPLES;
    if (every * SAMPLES != $rtoi($floor(steps + 0.5)))
      $fatal(1, "model_thd_tb: a period is not a whole multiple of %0d samples", SAMPLES);

    // wake with every ramp at once, then play and settle
    #(WAKE_NS);
    if (!ready_p || !ready_n) $fatal(1, "model_thd_tb: the model is not awake");
    tone_step = step_count;
    playing = 1'b1;
    #(SETTLE_NS < period_ns ? SETTLE_NS : period_ns);

    // Take the mean and fundamental over one whole period, then sum the squared residual
    // about them over the next, which resolves far below the rounding of one sum of squares.
    for (int pass = 0; pass < 2; pass++) begin
      sample_file = $fopen(samples_path, "w");
      sum = 0.0; sum_squares = 0.0; sum_sin = 0.0; sum_cos = 0.0; residual_squares = 0.0;
      count = 0;
      summing = 1'b1;
      wait (count == $rtoi($floor(steps + 0.5)));
      summing = 1'b0;
      $fclose(sample_file);
      mean = sum / count;
      sine = 2.0 * sum_sin / count;
      cosine = 2.0 * sum_cos / count;
    end
    sample_file = $fopen(sums_path, "w");
    $fwrite(sample_file, "frequency %.12e vpp %.12e steps %0d sum %.17e sum_squares %.17e sum_sin %.17e sum_cos %.17e residual_squares %.17e\n",
            FREQUENCY, VPP, count, sum, sum_squares, sum_sin, sum_cos, residual_squares);
    $fclose(sample_file);
    $display("model_thd_tb: %g Hz, %g Vpp, %0d steps of %g ns", FREQUENCY, VPP, count, STEP_NS);
    $finish;
  end

endmodule
