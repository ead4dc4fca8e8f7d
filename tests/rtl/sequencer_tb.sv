// Sequencer testbench

`timescale 1ns / 1ns

module sequencer_tb;

  localparam int PERIOD = 1000;
  localparam int FADE = 400;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic ready_p = 1'b0;
  logic ready_n = 1'b0;
  logic bias_en, floor_en, handover, unclamp, unmute, ready;

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  logic checking_unknowns = 1'b0;

  time en_rise;
  time bias_en_rise, floor_en_rise, handover_rise, unclamp_rise, unmute_rise, ready_rise;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .ready_p(ready_p),
      .ready_n(ready_n),
      .bias_en(bias_en),
      .floor_en(floor_en),
      .handover(handover),
      .unclamp(unclamp),
      .unmute(unmute),
      .ready(ready)
  );

  // Clock with a stop control
  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  // Log output rises
  always @(posedge bias_en) bias_en_rise = $time;
  always @(posedge floor_en) floor_en_rise = $time;
  always @(posedge handover) handover_rise = $time;
  always @(posedge unclamp) unclamp_rise = $time;
  always @(posedge unmute) unmute_rise = $time;
  always @(posedge ready) ready_rise = $time;

  // Watch for unknown outputs
  wire [5:0] outputs = {bias_en, floor_en, handover, unclamp, unmute, ready};
  always @(outputs or checking_unknowns)
    if (checking_unknowns && $isunknown(outputs)) begin
      unknown_outputs++;
      $display("  unknown output %b at %0t ns", outputs, $time);
    end

  task automatic check(input string name, input logic condition);
    if (condition === 1'b1) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s (at %0t ns, outputs %b)", name, $time, outputs);
    end
  endtask

  task automatic check_outputs(input string name, input logic [5:0] expected);
    check($sformatf("%s: outputs %b", name, expected), outputs === expected);
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  function automatic int clocks_between(input time first, input time second);
    return int'((second - first) / PERIOD);
  endfunction

  task automatic raise_en;
    @(negedge clk);
    #(PERIOD / 4);
    en = 1'b1;
    en_rise = $time;
  endtask

  task automatic lower_everything;
    en = 1'b0;
    ready_p = 1'b0;
    ready_n = 1'b0;
    #1;
  endtask

  initial begin
    $display("sequencer testbench");

    // Reset
    $display("reset");
    #(3 * PERIOD);
    check_outputs("outputs known and low in reset", 6'b000000);
    rst_n = 1'b1;
    checking_unknowns = 1'b1;
    clocks(5);
    check_outputs("EN low holds everything off", 6'b000000);

    // Wake
    $display("wake");
    raise_en;
    clocks(3);
    check("bias_en on the third clock after EN", bias_en === 1'b1 &&
          clocks_between(en_rise, bias_en_rise) == 2);
    check_outputs("bias only", 6'b100000);
    clocks(19);
    check("floor_en still low after 19 clocks", floor_en === 1'b0);
    clocks(1);
    check("floor_en 20 clocks after bias_en",
          clocks_between(bias_en_rise, floor_en_rise) == 20);
    clocks(100);
    check_outputs("clamped and muted while loops settle", 6'b110000);

    // Drop one flag for a clock inside the filter
    ready_p = 1'b1;
    ready_n = 1'b1;
    clocks(10);
    ready_n = 1'b0;
    clocks(1);
    ready_n = 1'b1;
    clocks(17);
    check("filter restarts after a dropped flag", handover === 1'b0);
    clocks(1);
    check("handover after 16 clocks of both flags", handover === 1'b1);
    check_outputs("holds fade with the clamp on", 6'b111000);
    clocks(159);
    check("unclamp still low after 159 clocks", unclamp === 1'b0);
    clocks(1);
    check("unclamp 160 clocks after handover",
          clocks_between(handover_rise, unclamp_rise) == 160);
    clocks(49);
    check("unmute still low after 49 clocks", unmute === 1'b0);
    clocks(1);
    check("unmute 50 clocks after unclamp",
          clocks_between(unclamp_rise, unmute_rise) == 50);
    clocks(FADE - 2);
    check("ready still low before the fade ends", ready === 1'b0);
    clocks(2);
    check("ready when the fade ends",
          clocks_between(unmute_rise, ready_rise) == FADE);
    check_outputs("awake", 6'b111111);

    // Flags dropping after wake
    ready_p = 1'b0;
    clocks(10);
    check_outputs("awake state ignores the flags", 6'b111111);
    ready_p = 1'b1;

    // Drop EN with the clock stopped
    $display("EN low with the clock stopped");
    @(negedge clk);
    clock_running = 1'b0;
    #(3 * PERIOD);
    en = 1'b0;
    #1;
    check_outputs("EN low clears every output without a clock", 6'b000000);
    #(5 * PERIOD);
    en = 1'b1;
    #(5 * PERIOD);
    check_outputs("EN cycled with the clock stopped stays off", 6'b000000);
    en = 1'b0;
    #(5 * PERIOD);
    en = 1'b1;
    en_rise = $time;
    #(5 * PERIOD);
    check_outputs("second EN cycle stays off", 6'b000000);

    // Restart the clock with EN already high
    $display("clock restart");
    clock_running = 1'b1;
    clocks(2);
    check("no output before the synchroniser releases", outputs === 6'b000000);
    clocks(1);
    check_outputs("restart goes through bias first", 6'b100000);
    clocks(20);
    check_outputs("then floor", 6'b110000);
    check("flags alone do not skip the filter", handover === 1'b0);
    clocks(16);
    check("handover after the filter", handover === 1'b1);
    clocks(160);
    check("unclamp after the handover", unclamp === 1'b1);
    clocks(FADE + 60);
    check_outputs("awake again", 6'b111111);

    // Drop RST_N with the clock stopped
    $display("RST_N low with the clock stopped");
    @(negedge clk);
    clock_running = 1'b0;
    #(PERIOD / 3);
    rst_n = 1'b0;
    #1;
    check_outputs("RST_N low clears every output without a clock", 6'b000000);
    #(2 * PERIOD);
    rst_n = 1'b1;
    clock_running = 1'b1;
    clocks(2);
    check_outputs("RST_N release waits for the synchroniser", 6'b000000);
    clocks(1);
    check_outputs("RST_N release starts with bias", 6'b100000);
    lower_everything;
    check_outputs("EN low while clocked", 6'b000000);
    clocks(5);

    // Timeout
    $display("timeout");
    raise_en;
    clocks(23);
    check_outputs("floor on", 6'b110000);
    clocks(1990);
    ready_p = 1'b1;
    clocks(9);
    check("no timeout before 2000 clocks", dut.state != dut.TIMEOUT);
    clocks(1);
    check("timeout 2000 clocks after floor_en", dut.state == dut.TIMEOUT &&
          clocks_between(floor_en_rise, $time) == 2000);
    ready_n = 1'b1;
    clocks(100);
    check_outputs("timeout holds mute and clamp with flags high", 6'b110000);
    lower_everything;
    check_outputs("EN low leaves the timeout", 6'b000000);
    clocks(3);

    // Filter finishing on the last clock
    $display("filter at the timeout edge");
    raise_en;
    clocks(23);
    clocks(2000 - 16 - 2);
    ready_p = 1'b1;
    ready_n = 1'b1;
    clocks(2 + 16);
    check("filter ending on the last clock wins over the timeout",
          handover === 1'b1 && clocks_between(floor_en_rise, handover_rise) == 2000);
    lower_everything;
    clocks(3);

    // Filter one clock too late
    $display("filter one clock late");
    raise_en;
    clocks(23);
    clocks(2000 - 16 - 1);
    ready_p = 1'b1;
    ready_n = 1'b1;
    clocks(2 + 16 + 10);
    check("filter ending after the timeout is ignored", handover === 1'b0);
    lower_everything;

    // Summary
    check("no unknown output after reset", unknown_outputs == 0);
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failed != 0) $fatal(1, "sequencer testbench failed");
    $finish;
  end

endmodule
