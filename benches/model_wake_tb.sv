// Pocalm model wake and power-down testbench

`timescale 1ns / 1ps

module model_wake_tb;

  parameter real EN_RISE_NS = 20e3;
  parameter real EN_FALL_NS = 1520e3;
  parameter real STOP_NS = 5020e3;
  parameter real REST_V = 20e-3;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic bias_en, floor_en, handover, unclamp, unmute, ready;
  logic ready_p, ready_n, asleep;
  real vin = REST_V;
  real vout, idd;
  string out_path;
  int out_file;

  sequencer sequencer (.clk, .rst_n, .en, .ready_p, .ready_n, .asleep, .bias_en, .floor_en, .handover, .unclamp,
                       .unmute, .ready);

  pocalm_model dut (.wake(en), .bias_en, .floor_en, .handover, .unclamp, .unmute, .vin, .ready_p, .ready_n,
                    .asleep, .vout, .idd);

  // 100 kHz clock
  always #5000 clk = ~clk;

  // Write every model step, half a step after it
  initial begin
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_wake_tb: +out= is required");
    out_file = $fopen(out_path, "w");
    #(0.5 * dut.STEP_NS);
    forever begin
      $fwrite(out_file, "%.6e %.9e %.6e %0d %0d\n", ($realtime - 0.5 * dut.STEP_NS) * 1e-9, vout, idd, en === 1'b1,
              ready === 1'b1);
      #(dut.STEP_NS);
    end
  end

  initial begin
    #2000 rst_n = 1'b1;
    #(EN_RISE_NS - 2000) en = 1'b1;
    #(EN_FALL_NS - EN_RISE_NS) en = 1'b0;
    #(STOP_NS - EN_FALL_NS);
    $fclose(out_file);
    $display("model_wake_tb: done, READY %0d, ASLEEP %0d, idd %g A", ready, asleep, idd);
    $finish;
  end

endmodule
