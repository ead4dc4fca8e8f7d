// Sequencer bench around the driver model

`timescale 1ns / 1ps

module seq_tb;

  // Clock and sequencer counts
  localparam real PERIOD = 10000.0;
  localparam real SAMPLE = 1000.0;
  localparam int SYNC = 2;
  localparam int FLOOR_DELAY = 2;
  localparam int READY_FILTER = 2;
  localparam int HANDOVER_TIME = 16;
  localparam int CLAMP_RELEASE = 5;
  localparam int FADE = 30;
  localparam int READY_TIMEOUT = 200;

  // Model limits
  localparam real MUTED_V = 10e-3;
  localparam real ASLEEP_A = 1e-6;
  localparam real AWAKE_MIN_A = 0.7e-3;
  localparam real AWAKE_MAX_A = 2.8e-3;
  localparam real LOAD_OHM = 16.0;
  localparam real GAIN_TOLERANCE = 0.05;
  localparam real STEP_LIMIT_V = 50e-3;
  localparam real FLAG_MIN_NS = 50e3;
  localparam real FLAG_MAX_NS = 500e3;
  localparam real SLEEP_MIN_NS = 2e6;
  localparam real SLEEP_MAX_NS = 5e6;
  localparam real ASLEEP_HOLD_NS = 100e3;
  localparam real WAKE_LIMIT_NS = 1e6;
  localparam real SHORT_LOW_NS = 50e3;
  localparam real TONE_HZ = 1000.0;
  localparam real PI = 3.141592653589793;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic hold_p_low = 1'b0;
  logic hold_n_low = 1'b0;
  logic hold_asleep_low = 1'b0;
  real vin = 0.0;
  real tone_amplitude = 0.0;
  real tone_start = 0.0;

  logic bias_en, floor_en, handover, unclamp, unmute, ready;
  logic model_ready_p, model_ready_n, model_asleep;
  real vout, idd;

  // EN reaches the analog core through its own level shifter
  logic wake;
  assign #1 wake = en;

  // The bench can hold any flag low on its way back to the sequencer
  logic seq_ready_p, seq_ready_n, seq_asleep;
  assign seq_ready_p = model_ready_p & ~hold_p_low;
  assign seq_ready_n = model_ready_n & ~hold_n_low;
  assign seq_asleep = model_asleep & ~hold_asleep_low;

  sequencer dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .ready_p(seq_ready_p),
      .ready_n(seq_ready_n),
      .asleep(seq_asleep),
      .bias_en(bias_en),
      .floor_en(floor_en),
      .handover(handover),
      .unclamp(unclamp),
      .unmute(unmute),
      .ready(ready)
  );

  // Step the model at 10 ns rather than its 2 ns, which keeps this long bench to a few
  // CPU minutes. The checks here are far coarser than the model's step error.
  pocalm_model #(.STEP_NS(10.0)) model (
      .wake(wake),
      .bias_en(bias_en),
      .floor_en(floor_en),
      .handover(handover),
      .unclamp(unclamp),
      .unmute(unmute),
      .vin(vin),
      .ready_p(model_ready_p),
      .ready_n(model_ready_n),
      .asleep(model_asleep),
      .vout(vout),
      .idd(idd)
  );

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  logic watching_unknowns = 1'b0;

  wire [5:0] outputs = {bias_en, floor_en, handover, unclamp, unmute, ready};

  // Clock with a stop control
  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  // Tone at the input, updated every 100 ns
  always #100 vin = tone_amplitude * $sin(2.0 * PI * TONE_HZ * ($realtime - tone_start) * 1e-9);

  // Log rises
  realtime bias_en_rise, floor_en_rise, handover_rise, unclamp_rise, unmute_rise, ready_rise;
  realtime ready_p_rise, ready_n_rise, asleep_rise;
  always @(posedge bias_en) bias_en_rise = $realtime;
  always @(posedge floor_en) floor_en_rise = $realtime;
  always @(posedge handover) handover_rise = $realtime;
  always @(posedge unclamp) unclamp_rise = $realtime;
  always @(posedge unmute) unmute_rise = $realtime;
  always @(posedge ready) ready_rise = $realtime;
  always @(posedge model_ready_p) ready_p_rise = $realtime;
  always @(posedge model_ready_n) ready_n_rise = $realtime;
  always @(posedge model_asleep) asleep_rise = $realtime;

  task automatic forget_edges;
    bias_en_rise = -1.0;
    floor_en_rise = -1.0;
    handover_rise = -1.0;
    unclamp_rise = -1.0;
    unmute_rise = -1.0;
    ready_rise = -1.0;
    ready_p_rise = -1.0;
    ready_n_rise = -1.0;
    asleep_rise = -1.0;
  endtask

  // Count every output that turns unknown after reset
  wire [8:0] logic_watched = {outputs, model_ready_p, model_ready_n, model_asleep};
  string watched_names[9] = '{"ASLEEP", "ready_n", "ready_p", "READY", "unmute", "unclamp", "handover",
                              "floor_en", "bias_en"};
  always @(logic_watched or watching_unknowns)
    if (watching_unknowns)
      for (int k = 0; k < 9; k++)
        if ($isunknown(logic_watched[k])) begin
          unknown_outputs++;
          $display("  %s unknown at %0t ns", watched_names[k], $time);
        end

  logic vout_unknown = 1'b0;
  always #100
    if (watching_unknowns) begin
      if ((vout != vout) && !vout_unknown) begin
        unknown_outputs++;
        $display("  vout is not a number at %0t ns", $time);
      end
      vout_unknown = (vout != vout);
    end

  task automatic check(input string name, input bit condition);
    if (condition) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s (at %0t ns, outputs %b, flags %b%b, ASLEEP %b, vout %.4f V, idd %.3g A)",
               name, $time, outputs, model_ready_p, model_ready_n, model_asleep, vout, idd);
    end
  endtask

  task automatic check_outputs(input string name, input logic [5:0] expected);
    check($sformatf("%s: outputs %b", name, expected), outputs === expected);
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  function automatic bit in_clocks(input realtime first, input realtime second, input int count);
    return first >= 0.0 && second >= 0.0 &&
           second - first > (count - 0.01) * PERIOD && second - first < (count + 0.01) * PERIOD;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic play(input real amplitude);
    tone_amplitude = amplitude;
    tone_start = $realtime;
  endtask

  task automatic stop_clock;
    @(negedge clk);
    clock_running = 1'b0;
  endtask

  // Raise EN a quarter period after a falling clock edge
  task automatic raise_en(output realtime start);
    @(negedge clk);
    #(PERIOD / 4);
    forget_edges;
    en = 1'b1;
    start = $realtime;
  endtask

  // Follow a wake from its start to READY and check each step
  task automatic follow_wake(input string label, input realtime start);
    real loudest_muted = 0.0;
    realtime later_flag;
    bit flags_early = 1'b0;

    for (int t = 0; t < 1500 && ready !== 1'b1; t++) begin
      #(SAMPLE);
      if (unmute !== 1'b1 && magnitude(vout) > loudest_muted) loudest_muted = magnitude(vout);
      if (floor_en !== 1'b1 && (model_ready_p !== 1'b0 || model_ready_n !== 1'b0)) flags_early = 1'b1;
    end

    later_flag = ready_p_rise > ready_n_rise ? ready_p_rise : ready_n_rise;
    check($sformatf("%s: bias_en two to three clocks after the start", label),
          bias_en_rise > start + 2.0 * PERIOD - 1.0 && bias_en_rise < start + 3.0 * PERIOD + 1.0);
    check($sformatf("%s: floor_en %0d clocks after bias_en", label, FLOOR_DELAY),
          in_clocks(bias_en_rise, floor_en_rise, FLOOR_DELAY));
    check($sformatf("%s: floor flags low until floor_en", label), !flags_early);
    check($sformatf("%s: ready_p rises 50 to 500 us after floor_en", label),
          floor_en_rise >= 0.0 && ready_p_rise > floor_en_rise + FLAG_MIN_NS &&
          ready_p_rise < floor_en_rise + FLAG_MAX_NS);
    check($sformatf("%s: ready_n rises 50 to 500 us after floor_en", label),
          floor_en_rise >= 0.0 && ready_n_rise > floor_en_rise + FLAG_MIN_NS &&
          ready_n_rise < floor_en_rise + FLAG_MAX_NS);
    check($sformatf("%s: handover %0d to %0d clocks after both flags", label, SYNC + READY_FILTER - 1,
                    SYNC + READY_FILTER),
          ready_p_rise >= 0.0 && ready_n_rise >= 0.0 && handover_rise >= 0.0 &&
          handover_rise - later_flag > (SYNC + READY_FILTER - 1) * PERIOD - 1.0 &&
          handover_rise - later_flag < (SYNC + READY_FILTER) * PERIOD + 1.0);
    check($sformatf("%s: unclamp %0d clocks after handover", label, HANDOVER_TIME),
          in_clocks(handover_rise, unclamp_rise, HANDOVER_TIME));
    check($sformatf("%s: unmute %0d clocks after unclamp", label, CLAMP_RELEASE),
          in_clocks(unclamp_rise, unmute_rise, CLAMP_RELEASE));
    check($sformatf("%s: READY %0d clocks after unmute", label, FADE),
          in_clocks(unmute_rise, ready_rise, FADE));
    check($sformatf("%s: READY within 1 ms of the start", label),
          ready_rise >= 0.0 && ready_rise - start < WAKE_LIMIT_NS);
    check($sformatf("%s: output at the common until unmute (largest %.2f mV)", label,
                    loudest_muted * 1e3), loudest_muted < MUTED_V);
    check_outputs($sformatf("%s: awake", label), 6'b111111);
    check($sformatf("%s: both floor flags high and ASLEEP low", label),
          model_ready_p === 1'b1 && model_ready_n === 1'b1 && model_asleep === 1'b0);
  endtask

  // Measure the gain over two periods of the tone, sampled every microsecond
  task automatic check_awake(input string label);
    real product = 0.0, power = 0.0, gain, standing;
    for (int t = 0; t < 2000; t++) begin
      #(SAMPLE);
      product += vout * vin;
      power += vin * vin;
    end
    gain = power > 0.0 ? product / power : 0.0;
    check($sformatf("%s: gain %.4f within 5 %% of -1", label, gain),
          gain < -1.0 + GAIN_TOLERANCE && gain > -1.0 - GAIN_TOLERANCE);
    // Judge the standing part alone, because VDD also sources the load current on
    // the positive half of the tone.
    standing = idd - (vout > 0.0 ? vout / LOAD_OHM : 0.0);
    check($sformatf("%s: standing supply current %.3f mA awake", label, standing * 1e3),
          standing > AWAKE_MIN_A && standing < AWAKE_MAX_A);
    check_outputs($sformatf("%s: still awake", label), 6'b111111);
  endtask

  // Follow a power-down from its start until ASLEEP has been high for 100 us. The shunt
  // must be back on before either floor flag falls, because the floors ramp down last.
  // A driver that was awake runs the whole fade, so ASLEEP takes 2 to 5 ms.
  task automatic follow_power_down(input string label, input bit was_awake = 1'b1);
    real last = vout, largest_step = 0.0, first_fall_vout = 1.0, asleep_idd = 1.0;
    realtime start = $realtime, asleep_at = -1.0;
    bit outputs_moved = 1'b0, fall_seen = 1'b0;

    #1;
    check_outputs($sformatf("%s: every sequencer output clears at once", label), 6'b000000);
    for (int t = 0; t < int'(SLEEP_MAX_NS / SAMPLE) + 200 &&
         !(asleep_at >= 0.0 && $realtime - asleep_at >= ASLEEP_HOLD_NS); t++) begin
      #(SAMPLE);
      if (magnitude(vout - last) > largest_step) largest_step = magnitude(vout - last);
      last = vout;
      if (outputs !== 6'b000000) outputs_moved = 1'b1;
      if (!fall_seen && (model_ready_p !== 1'b1 || model_ready_n !== 1'b1)) begin
        fall_seen = 1'b1;
        first_fall_vout = vout;
      end
      if (asleep_at < 0.0 && model_asleep === 1'b1) begin
        asleep_at = $realtime;
        asleep_idd = idd;
      end
    end

    check($sformatf("%s: sequencer outputs stay low", label), !outputs_moved);
    check($sformatf("%s: output at the common when the first flag falls (%.2f mV)", label,
                    first_fall_vout * 1e3), fall_seen && magnitude(first_fall_vout) < MUTED_V);
    if (was_awake)
      check($sformatf("%s: ASLEEP 2 to 5 ms after the start (%.3f ms)", label, (asleep_at - start) * 1e-6),
            asleep_at >= 0.0 && asleep_at - start > SLEEP_MIN_NS && asleep_at - start < SLEEP_MAX_NS);
    else
      check($sformatf("%s: ASLEEP within 5 ms of the start (%.3f ms)", label, (asleep_at - start) * 1e-6),
            asleep_at >= 0.0 && asleep_at - start < SLEEP_MAX_NS);
    check($sformatf("%s: supply current %.4f uA when ASLEEP rises", label, asleep_idd * 1e6),
          asleep_idd < ASLEEP_A);
    check($sformatf("%s: both floor flags low and ASLEEP high", label),
          model_ready_p === 1'b0 && model_ready_n === 1'b0 && model_asleep === 1'b1);
    check($sformatf("%s: no output step over 50 mV in 1 us (largest %.2f mV)", label,
                    largest_step * 1e3), largest_step < STEP_LIMIT_V);
    check($sformatf("%s: output at the common (%.2f mV)", label, vout * 1e3),
          magnitude(vout) < MUTED_V);
    check($sformatf("%s: supply current %.4f uA asleep", label, idd * 1e6), idd < ASLEEP_A);
  endtask

  // Watch that nothing moves, sampling every 100 ns
  logic watching_still = 1'b0;
  int still_moves = 0;
  logic [7:0] still_logic;
  real still_vout;
  always #100
    if (watching_still) begin
      if ({outputs, model_ready_p, model_ready_n} !== still_logic) still_moves++;
      if (magnitude(vout - still_vout) > 1e-3 || idd > ASLEEP_A) still_moves++;
    end

  task automatic watch_still;
    still_logic = {outputs, model_ready_p, model_ready_n};
    still_vout = vout;
    still_moves = 0;
    watching_still = 1'b1;
  endtask

  // Pulse EN for a width in ns, starting an offset after a rising clock edge
  task automatic glitch(input real offset, input real width);
    @(posedge clk);
    #(offset);
    en = 1'b1;
    #(width);
    en = 1'b0;
    clocks(10);
  endtask

  // Wake with one floor flag held low and check that the timeout keeps it muted
  task automatic check_timeout(input string label);
    realtime start;
    real loudest = 0.0;
    bit moved = 1'b0;

    raise_en(start);
    clocks(3 + FLOOR_DELAY);
    check_outputs($sformatf("%s: floor on", label), 6'b110000);
    for (int t = 0; t < READY_TIMEOUT + 100; t++) begin
      #(PERIOD);
      if (magnitude(vout) > loudest) loudest = magnitude(vout);
      if (outputs !== 6'b110000) moved = 1'b1;
    end
    check($sformatf("%s: no handover past %0d clocks", label, READY_TIMEOUT), !moved);
    check($sformatf("%s: the other flag rose", label),
          hold_p_low ? model_ready_n === 1'b1 : model_ready_p === 1'b1);

    // Release the held flag and check that the timeout holds
    hold_p_low = 1'b0;
    hold_n_low = 1'b0;
    for (int t = 0; t < 300; t++) begin
      #(PERIOD);
      if (magnitude(vout) > loudest) loudest = magnitude(vout);
      if (outputs !== 6'b110000) moved = 1'b1;
    end
    check($sformatf("%s: stays muted with READY low once the flag returns", label), !moved);
    check($sformatf("%s: output at the common throughout (largest %.2f mV)", label, loudest * 1e3),
          loudest < MUTED_V);

    en = 1'b0;
    follow_power_down($sformatf("%s, EN low", label), 1'b0);
  endtask

  // Drop EN from awake for a while, raise it again before ASLEEP, and follow the full
  // power-down and the wake that waits for it
  task automatic follow_short_low(input string label, input real low_ns);
    real last = vout, largest_step = 0.0, first_fall_vout = 1.0, asleep_idd = 1.0;
    realtime fall, rise;
    bit outputs_moved = 1'b0, fall_seen = 1'b0;

    @(negedge clk);
    forget_edges;
    en = 1'b0;
    fall = $realtime;
    #1;
    check_outputs($sformatf("%s: every sequencer output clears at once", label), 6'b000000);
    #(low_ns - 1.0);
    en = 1'b1;
    rise = $realtime;
    $display("  EN low for %.0f us", (rise - fall) * 1e-3);

    for (int t = 0; t < int'(SLEEP_MAX_NS / SAMPLE) && model_asleep !== 1'b1; t++) begin
      #(SAMPLE);
      if (magnitude(vout - last) > largest_step) largest_step = magnitude(vout - last);
      last = vout;
      if (model_asleep !== 1'b1 && outputs !== 6'b000000) outputs_moved = 1'b1;
      if (!fall_seen && (model_ready_p !== 1'b1 || model_ready_n !== 1'b1)) begin
        fall_seen = 1'b1;
        first_fall_vout = vout;
      end
      if (model_asleep === 1'b1) asleep_idd = idd;
    end

    check($sformatf("%s: sequencer outputs low until ASLEEP", label), !outputs_moved);
    check($sformatf("%s: ASLEEP 2 to 5 ms after EN fell (%.3f ms)", label, (asleep_rise - fall) * 1e-6),
          asleep_rise >= 0.0 && asleep_rise - fall > SLEEP_MIN_NS && asleep_rise - fall < SLEEP_MAX_NS);
    check($sformatf("%s: supply current %.4f uA when ASLEEP rises", label, asleep_idd * 1e6),
          asleep_idd < ASLEEP_A);
    check($sformatf("%s: output at the common when the first flag falls (%.2f mV)", label,
                    first_fall_vout * 1e3), fall_seen && magnitude(first_fall_vout) < MUTED_V);
    check($sformatf("%s: no output step over 50 mV in 1 us (largest %.2f mV)", label,
                    largest_step * 1e3), largest_step < STEP_LIMIT_V);

    follow_wake($sformatf("%s, wake from ASLEEP", label), asleep_rise);
    $display("  %s: READY %.3f ms after EN rose, %.3f ms after it fell", label,
             (ready_rise - rise) * 1e-6, (ready_rise - fall) * 1e-6);
    check_awake(label);
  endtask

  // Stop the bench if a wait never ends
  initial begin
    #(150e6);
    $display("seq bench: stopped by its watchdog at %0t ns", $time);
    $fatal(1, "seq bench did not finish");
  end

  initial begin
    realtime start;
    real peak;

    $display("seq bench: sequencer around the driver model");
    forget_edges;

    // Reset
    $display("reset");
    #(PERIOD);
    watching_unknowns = 1'b1;
    #(2 * PERIOD);
    check_outputs("outputs known and low in reset", 6'b000000);
    check("floor flags known and low in reset", model_ready_p === 1'b0 && model_ready_n === 1'b0);
    check($sformatf("supply current %.4f uA in reset", idd * 1e6), idd < ASLEEP_A);
    rst_n = 1'b1;
    clocks(5);
    check_outputs("EN low holds everything off", 6'b000000);

    // First wake with a tone at the input
    $display("wake");
    play(0.25);
    raise_en(start);
    follow_wake("first wake", start);
    check_awake("first wake");

    // Power-down by EN
    $display("power-down by EN");
    en = 1'b0;
    follow_power_down("EN low");

    // Second wake
    $display("second wake");
    raise_en(start);
    follow_wake("second wake", start);
    check_awake("second wake");

    // Reset at the peak of a 1 Vpp tone
    $display("reset at a tone peak");
    play(0.5);
    clocks(10);
    peak = tone_start + ($floor(($realtime - tone_start) * TONE_HZ * 1e-9) + 1.25) / TONE_HZ * 1e9;
    #(peak - $realtime);
    $display("  RST_N low at %0t ns with vin at %.4f V", $time, vin);
    rst_n = 1'b0;
    follow_power_down("RST_N low at a peak");
    rst_n = 1'b1;
    start = $realtime;
    forget_edges;
    follow_wake("wake after reset", start);
    check_awake("wake after reset");

    // Stop the clock while awake, then drop EN
    $display("EN low with the clock stopped");
    play(0.25);
    stop_clock;
    #(10 * PERIOD);
    en = 1'b0;
    follow_power_down("EN low, clock stopped");

    // Raise EN with the clock still stopped
    $display("EN high with the clock stopped");
    play(0.0);
    forget_edges;
    en = 1'b1;
    #(10 * PERIOD);
    watch_still;
    #(2e6);
    watching_still = 1'b0;
    check($sformatf("nothing starts without a clock (%0d moves)", still_moves), still_moves == 0);

    // Restart the clock with EN high
    $display("clock restart");
    play(0.25);
    clock_running = 1'b1;
    start = $realtime;
    follow_wake("wake on clock restart", start);
    check_awake("wake on clock restart");
    en = 1'b0;
    follow_power_down("EN low after the restart");

    // EN glitches shorter than the synchroniser
    $display("EN glitches");
    play(0.0);
    clocks(10);
    watch_still;
    glitch(2000.0, 3000.0);
    glitch(PERIOD - 3000.0, 6000.0);
    glitch(PERIOD - 3000.0, 16000.0);
    clocks(50);
    watching_still = 1'b0;
    check($sformatf("no output moves on EN glitches (%0d moves)", still_moves), still_moves == 0);

    // Timeouts
    $display("timeout with ready_p held low");
    play(0.25);
    hold_p_low = 1'b1;
    check_timeout("ready_p held low");

    $display("timeout with ready_n held low");
    hold_n_low = 1'b1;
    check_timeout("ready_n held low");

    // A flag released just inside the timeout still wakes the driver
    $display("flag released inside the timeout");
    hold_n_low = 1'b1;
    raise_en(start);
    clocks(3 + FLOOR_DELAY);
    clocks(READY_TIMEOUT - SYNC - READY_FILTER - 1);
    hold_n_low = 1'b0;
    start = $realtime;
    for (int t = 0; t < 1500 && ready !== 1'b1; t++) #(SAMPLE);
    check($sformatf("late flag: handover %0d to %0d clocks after the release", SYNC + READY_FILTER - 1,
                    SYNC + READY_FILTER),
          handover_rise > start + (SYNC + READY_FILTER - 1) * PERIOD - 1.0 &&
          handover_rise < start + (SYNC + READY_FILTER) * PERIOD + 1.0);
    check_outputs("late flag: awake", 6'b111111);

    // EN back high a millisecond into the power-down
    $display("EN high again before ASLEEP");
    play(0.25);
    follow_short_low("EN low for 1 ms", 1e6);

    // EN low for 50 us
    $display("EN low for 50 us");
    follow_short_low("EN low for 50 us", SHORT_LOW_NS);
    en = 1'b0;
    follow_power_down("EN low after the short pulses");

    // ASLEEP stuck low
    $display("ASLEEP stuck low");
    play(0.0);
    hold_asleep_low = 1'b1;
    raise_en(start);
    #(10 * PERIOD);
    watch_still;
    #(3e6);
    watching_still = 1'b0;
    check($sformatf("ASLEEP stuck low: no wake and nothing moves for 3 ms (%0d moves)", still_moves),
          still_moves == 0);
    check_outputs("ASLEEP stuck low: READY low", 6'b000000);
    play(0.25);
    hold_asleep_low = 1'b0;
    start = $realtime;
    forget_edges;
    follow_wake("ASLEEP released", start);
    check_awake("ASLEEP released");
    en = 1'b0;
    follow_power_down("EN low after ASLEEP returns");

    // Summary
    check($sformatf("no unknown output after reset (%0d)", unknown_outputs), unknown_outputs == 0);
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
