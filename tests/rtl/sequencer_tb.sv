// Sequencer testbench

`timescale 1ns / 1ns

module sequencer_tb;

  localparam int PERIOD = 10000;
  localparam int SYNC = 2;
  localparam int FLOOR_DELAY = 2;
  localparam int READY_FILTER = 2;
  localparam int HANDOVER_TIME = 16;
  localparam int CLAMP_RELEASE = 5;
  localparam int FADE = 30;
  localparam int READY_TIMEOUT = 200;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic ready_p = 1'b0;
  logic ready_n = 1'b0;
  logic asleep = 1'b1;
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
      .asleep(asleep),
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
    asleep = 1'b0;
    clocks(FLOOR_DELAY - 1);
    check("floor_en still low a clock early", floor_en === 1'b0);
    clocks(1);
    check($sformatf("floor_en %0d clocks after bias_en", FLOOR_DELAY),
          clocks_between(bias_en_rise, floor_en_rise) == FLOOR_DELAY);
    clocks(10);
    check_outputs("clamped and muted while loops settle", 6'b110000);

    // Drop one flag for a clock inside the filter
    ready_p = 1'b1;
    ready_n = 1'b1;
    clocks(1);
    ready_n = 1'b0;
    clocks(1);
    ready_n = 1'b1;
    clocks(SYNC + READY_FILTER - 1);
    check("filter restarts after a dropped flag", handover === 1'b0);
    clocks(1);
    check($sformatf("handover after %0d clocks of both flags", READY_FILTER), handover === 1'b1);
    check_outputs("holds fade with the clamp on", 6'b111000);
    clocks(HANDOVER_TIME - 1);
    check("unclamp still low a clock early", unclamp === 1'b0);
    clocks(1);
    check($sformatf("unclamp %0d clocks after handover", HANDOVER_TIME),
          clocks_between(handover_rise, unclamp_rise) == HANDOVER_TIME);
    clocks(CLAMP_RELEASE - 1);
    check("unmute still low a clock early", unmute === 1'b0);
    clocks(1);
    check($sformatf("unmute %0d clocks after unclamp", CLAMP_RELEASE),
          clocks_between(unclamp_rise, unmute_rise) == CLAMP_RELEASE);
    clocks(FADE - 2);
    check("ready still low before the fade ends", ready === 1'b0);
    clocks(2);
    check("ready when the fade ends",
          clocks_between(unmute_rise, ready_rise) == FADE);
    check_outputs("awake", 6'b111111);

    // Flags and ASLEEP moving after wake
    ready_p = 1'b0;
    asleep = 1'b1;
    clocks(10);
    check_outputs("awake state ignores the flags and ASLEEP", 6'b111111);
    ready_p = 1'b1;
    asleep = 1'b0;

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

    // Restart the clock with EN already high, and the analog core asleep later
    $display("clock restart");
    clock_running = 1'b1;
    clocks(20);
    check_outputs("no wake while ASLEEP is low", 6'b000000);
    asleep = 1'b1;
    clocks(2);
    check("no output before the ASLEEP synchroniser releases", outputs === 6'b000000);
    clocks(1);
    check_outputs("restart goes through bias first", 6'b100000);
    asleep = 1'b0;
    clocks(FLOOR_DELAY);
    check_outputs("then floor", 6'b110000);
    check("flags alone do not skip the filter", handover === 1'b0);
    clocks(READY_FILTER);
    check("handover after the filter", handover === 1'b1);
    clocks(HANDOVER_TIME);
    check("unclamp after the handover", unclamp === 1'b1);
    clocks(CLAMP_RELEASE + FADE + 6);
    check_outputs("awake again", 6'b111111);

    // EN low for 50 us while the analog power-down runs on
    $display("EN low for 50 us");
    @(negedge clk);
    en = 1'b0;
    #1;
    check_outputs("EN low clears every output", 6'b000000);
    #(5 * PERIOD - 1);
    en = 1'b1;
    en_rise = $time;
    clocks(100);
    check_outputs("EN back high waits for ASLEEP", 6'b000000);
    asleep = 1'b1;
    clocks(3);
    check_outputs("wake starts on the third clock after ASLEEP", 6'b100000);
    asleep = 1'b0;
    clocks(FLOOR_DELAY + 1 + SYNC + READY_FILTER + HANDOVER_TIME + CLAMP_RELEASE + FADE);
    check_outputs("awake after the short EN-low pulse", 6'b111111);

    // Drop RST_N with the clock stopped
    $display("RST_N low with the clock stopped");
    @(negedge clk);
    clock_running = 1'b0;
    #(PERIOD / 3);
    rst_n = 1'b0;
    #1;
    check_outputs("RST_N low clears every output without a clock", 6'b000000);
    #(2 * PERIOD);
    asleep = 1'b1;
    rst_n = 1'b1;
    clock_running = 1'b1;
    clocks(2);
    check_outputs("RST_N release waits for the synchroniser", 6'b000000);
    clocks(1);
    check_outputs("RST_N release starts with bias", 6'b100000);
    lower_everything;
    check_outputs("EN low while clocked", 6'b000000);
    clocks(5);

    // ASLEEP stuck low
    $display("ASLEEP stuck low");
    asleep = 1'b0;
    raise_en;
    clocks(READY_TIMEOUT + 50);
    check_outputs("no wake with ASLEEP stuck low", 6'b000000);
    check("state held in OFF", dut.state == dut.OFF);
    asleep = 1'b1;
    clocks(3);
    check_outputs("wake once ASLEEP rises", 6'b100000);
    lower_everything;
    clocks(3);

    // Timeout
    $display("timeout");
    raise_en;
    clocks(3 + FLOOR_DELAY);
    check_outputs("floor on", 6'b110000);
    clocks(READY_TIMEOUT - 10);
    ready_p = 1'b1;
    clocks(9);
    check("no timeout a clock early", dut.state != dut.TIMEOUT);
    clocks(1);
    check($sformatf("timeout %0d clocks after floor_en", READY_TIMEOUT), dut.state == dut.TIMEOUT &&
          clocks_between(floor_en_rise, $time) == READY_TIMEOUT);
    ready_n = 1'b1;
    clocks(100);
    check_outputs("timeout holds mute and clamp with flags high", 6'b110000);
    lower_everything;
    check_outputs("EN low leaves the timeout", 6'b000000);
    clocks(3);

    // Filter finishing on the last clock
    $display("filter at the timeout edge");
    raise_en;
    clocks(3 + FLOOR_DELAY);
    clocks(READY_TIMEOUT - READY_FILTER - SYNC);
    ready_p = 1'b1;
    ready_n = 1'b1;
    clocks(SYNC + READY_FILTER);
    check("filter ending on the last clock wins over the timeout",
          handover === 1'b1 && clocks_between(floor_en_rise, handover_rise) == READY_TIMEOUT);
    lower_everything;
    clocks(3);

    // Filter one clock too late
    $display("filter one clock late");
    raise_en;
    clocks(3 + FLOOR_DELAY);
    clocks(READY_TIMEOUT - READY_FILTER - SYNC + 1);
    ready_p = 1'b1;
    ready_n = 1'b1;
    clocks(SYNC + READY_FILTER + 10);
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
