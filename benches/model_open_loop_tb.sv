// Pocalm model open-loop testbench

`timescale 1ns / 1ps

module model_open_loop_tb;

  `include "pocalm_model_params.svh"

  logic wake = 1'b1, bias_en = 1'b1, floor_en = 1'b1, handover = 1'b1, unclamp = 1'b1, unmute = 1'b1;
  real vin = 0.0;
  logic ready_p, ready_n, asleep;
  real vout, idd;

  pocalm_model dut (.*);

  localparam real AMPLITUDE = 1e-3;
  localparam real WAKE_NS = 300e3;
  localparam real SETTLE_NS = 5e3;
  localparam real LEAST_WINDOW_NS = 4e3;
  localparam real TWO_PI = 6.283185307179586;

  real frequencies [0:63];
  int count;
  string list_path, out_path;
  int list_file, out_file;
  real frequency = 0.0, tone_start = 0.0;
  real out_re, out_im, vd_re, vd_im;
  logic summing = 1'b0;

  // Drive the tone and correlate half a step after each model step, so that vout and
  // vd are read after the step that made them
  initial begin
    #(0.5 * STEP_NS);
    forever begin
      real phase;
      phase = TWO_PI * frequency * ($realtime - tone_start) * 1e-9;
      vin = AMPLITUDE * $sin(phase);
      if (summing) begin
        phase = TWO_PI * frequency * ($realtime - 0.5 * STEP_NS - tone_start) * 1e-9;
        out_re = out_re + dut.vout * $sin(phase);
        out_im = out_im + dut.vout * $cos(phase);
        vd_re = vd_re + dut.vd * $sin(phase);
        vd_im = vd_im + dut.vd * $cos(phase);
      end
      #(STEP_NS);
    end
  end

  initial begin
    real period_ns;
    int periods;
    if (!$value$plusargs("frequencies=%s", list_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "model_open_loop_tb: +frequencies= and +out= are required");
    list_file = $fopen(list_path, "r");
    if (list_file == 0) $fatal(1, "model_open_loop_tb: cannot read %s", list_path);
    count = 0;
    while (count < 64 && $fscanf(list_file, "%f", frequencies[count]) == 1) count++;
    $fclose(list_file);
    if (count < 4) $fatal(1, "model_open_loop_tb: only %0d frequencies", count);
    out_file = $fopen(out_path, "w");

    // wake with every ramp at once
    #(WAKE_NS);
    if (!ready_p || !ready_n) $fatal(1, "model_open_loop_tb: the model is not awake");

    for (int k = 0; k < count; k++) begin
      frequency = frequencies[k];
      tone_start = $realtime;
      period_ns = 1e9 / frequency;
      periods = $rtoi($ceil(LEAST_WINDOW_NS / period_ns));
      if (periods < 3) periods = 3;
      #(SETTLE_NS);

      // sum over whole periods
      out_re = 0.0; out_im = 0.0; vd_re = 0.0; vd_im = 0.0;
      summing = 1'b1;
      #(periods * period_ns);
      summing = 1'b0;
      $fwrite(out_file, "%.9e %.9e %.9e %.9e %.9e\n", frequency, out_re, out_im, vd_re, vd_im);
      $display("model_open_loop_tb: %g Hz", frequency);
    end
    $fclose(out_file);
    $display("model open loop done");
    $finish;
  end

endmodule
