`timescale 1ns / 1fs

module counter_tb;

  logic        clk_div = 1'b0;
  logic        ref_clk = 1'b0;
  logic        start = 1'b0;
  logic        periods = 1'b0;
  logic        en = 1'b1;
  logic [13:0] count;
  logic        flag;
  logic        done;

  counter dut (.*);

  int passed = 0;
  int failed = 0;
  int unknowns = 0;  // output events with X or Z after the first reset
  bit watching = 0;

  // CHECKS
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0.3f ns: count=%0d flag=%b done=%b", what, $realtime, count, flag,
               done);
    end
  endtask

  // Reduction XOR instead of $isunknown, which Icarus 13 was seen to report
  // true on known values once a run had been going for a while
  function automatic bit known();
    return (^{count, flag, done}) !== 1'bx;
  endfunction

  always @(count, flag, done)
    if (watching && !known()) begin
      unknowns++;
      $display("unknown output at %0.3f ns: count=%b flag=%b done=%b", $realtime, count, flag,
               done);
    end

  function automatic bit cleared();
    return count === 14'd0 && flag === 1'b0 && done === 1'b0;
  endfunction

  // CLOCKS
  // Each generator starts after its delay once run is set, and stops at the end
  // of a whole period once run is cleared. The 1 fs precision keeps the drift
  // over a 256-period window far below one clk_div period.
  real div_period = 10.0;
  real ref_period = 100.0;
  real div_delay = 0.0;
  real ref_delay = 0.0;
  bit  div_run = 0;
  bit  ref_run = 0;

  always begin
    wait (div_run);
    #(div_delay);
    while (div_run) begin
      clk_div = 1'b1;
      #(div_period / 2.0);
      clk_div = 1'b0;
      #(div_period / 2.0);
    end
  end

  always begin
    wait (ref_run);
    #(ref_delay);
    while (ref_run) begin
      ref_clk = 1'b1;
      #(ref_period / 2.0);
      ref_clk = 1'b0;
      #(ref_period / 2.0);
    end
  end

  task automatic stop_clocks();
    div_run = 0;
    ref_run = 0;
    #(2.0 * (ref_period > div_period ? ref_period : div_period) + 1.0);
  endtask

  task automatic pulse_start();
    start = 1'b1;
    #0.001;
    check(cleared(), "START clears the result at once");
    #5.0;
    start = 1'b0;
  endtask

  // Waits up to limit ns for DONE, waking on every clock edge to read the time.
  // With both clocks stopped only the watchdog ends it.
  task automatic wait_done(input real limit, output bit came);
    real deadline;
    deadline = $realtime + limit;
    while (done !== 1'b1 && $realtime < deadline)
      @(posedge done or posedge clk_div or posedge ref_clk);
    came = done === 1'b1;
  endtask

  // ONE COUNT FROM FRESH CLOCKS
  // REF first rises one REF period after both clocks start, START comes half a
  // period before that, and the last clk_div edge before the gate opens lies
  // phase clk_div periods ahead of it. The clk_div edges inside the window are
  // then exactly floor(ratio + phase), unless an edge lands on a gate edge.
  task automatic measure(input string name, input real div_mhz, input real ref_mhz,
                         input bit long_window, input real phase, input bit want_flag);
    real ratio, window, opened, latency;
    int  expected;
    int  failed_before;
    bit  came;

    failed_before = failed;
    stop_clocks();
    periods    = long_window;
    div_period = 1000.0 / div_mhz;
    ref_period = 1000.0 / ref_mhz;
    ref_delay  = ref_period;
    div_delay  = ref_period - phase * div_period;
    window     = (long_window ? 256.0 : 1.0) * ref_period;
    ratio      = window / div_period;
    expected   = $rtoi($floor(ratio + phase));

    opened     = $realtime + ref_period;
    div_run    = 1;
    ref_run    = 1;
    #(ref_period / 2.0);
    pulse_start();

    wait_done(window + 2.0 * ref_period + 10.0 * div_period, came);
    latency = $realtime - opened - window;
    check(came, {name, ": DONE rises"});
    check(expected > 16383 || (count > ratio - 1.0 && count < ratio + 1.0),
          {name, ": count within one of ratio"});
    check(count == (expected > 16383 ? 16383 : expected), {name, ": exact count"});
    check(flag == want_flag, {name, ": flag"});
    check(latency > 2.0 * div_period && latency < 3.0 * div_period + 0.01,
          {name, ": DONE two to three clk_div periods after the gate closes"});
    if (failed != failed_before)
      $display("  %s: expected %0d of %0.3f, latency %0.3f ns", name, expected, ratio, latency);
  endtask

  // SEQUENCE
  real edge_time;
  bit  came;
  int  held;

  initial begin
    // Power-up with EN high leaves the flops unknown until EN goes low
    #2.0;
    en = 1'b0;
    #0.001;
    check(known(), "outputs known right after EN low");
    check(cleared(), "reset clears the outputs");
    watching = 1;
    #10.0;
    en = 1'b1;
    #10.0;

    // One REF period, asynchronous phases
    measure("300 MHz / 40 MHz, phase 0.3", 300.0, 40.0, 0, 0.3, 0);
    measure("300 MHz / 40 MHz, phase 0.7", 300.0, 40.0, 0, 0.7, 0);
    measure("296.48 MHz / 40 MHz", 296.484375, 40.0, 0, 0.41, 0);
    measure("305.1 MHz / 10 MHz", 305.1, 10.0, 0, 0.13, 0);
    measure("150 MHz / 40 MHz", 150.0, 40.0, 0, 0.9, 0);
    measure("320 MHz / 10 MHz", 320.0, 10.0, 0, 0.66, 0);

    // 256 REF periods
    measure("300 MHz x 256 / 40 MHz", 300.0, 40.0, 1, 0.37, 0);
    measure("280.3 MHz x 256 / 10 MHz", 280.3, 10.0, 1, 0.61, 0);
    measure("303.7 MHz x 256 / 10 MHz", 303.7, 10.0, 1, 0.85, 1);

    // Flag edges, exact counts
    measure("count 7599", 7599.0 * 10.0 / 256.0, 10.0, 1, 0.5, 0);
    measure("count 7600", 7600.0 * 10.0 / 256.0, 10.0, 1, 0.5, 1);
    measure("count 7800", 7800.0 * 10.0 / 256.0, 10.0, 1, 0.5, 1);
    measure("count 7801", 7801.0 * 10.0 / 256.0, 10.0, 1, 0.5, 0);

    // Band edges through the divide-by-128
    measure("37.95 GHz", 37950.0 / 128.0, 10.0, 1, 0.29, 0);
    measure("38.05 GHz", 38050.0 / 128.0, 10.0, 1, 0.29, 1);
    measure("38.95 GHz", 38950.0 / 128.0, 10.0, 1, 0.29, 1);
    measure("39.05 GHz", 39050.0 / 128.0, 10.0, 1, 0.29, 0);

    // Saturation, where a wrapping counter would read 0 and 4096
    measure("count 16383", 16383.0 * 10.0 / 256.0, 10.0, 1, 0.5, 0);
    measure("count 16384 saturates", 16384.0 * 10.0 / 256.0, 10.0, 1, 0.5, 0);
    measure("800 MHz saturates", 800.0, 10.0, 1, 0.5, 0);

    // The result holds while the clocks run on
    measure("hold", 300.0, 40.0, 0, 0.3, 0);
    held = count;
    #(10.0 * ref_period);
    check(done === 1'b1 && count == held, "result holds without START");

    // START during a count closes the gate at the next REF edge and reopens it
    // one period later
    measure("before restart", 300.0, 10.0, 1, 0.4, 1);
    start = 1'b1;
    @(posedge ref_clk);
    edge_time = $realtime;
    start = 1'b0;
    #(100.5 * ref_period);
    pulse_start();
    #(160.0 * ref_period);
    check(cleared(), "restart: no DONE at the first window's end");
    wait_done(100.0 * ref_period, came);
    check(came, "restart: DONE rises");
    check(count >= 7679 && count <= 7681, "restart: count of a full window");
    check($realtime - edge_time > 358.0 * ref_period && $realtime - edge_time < 358.1 * ref_period,
          "restart: DONE one window after the reopened gate");

    // A second START in the first REF period restarts the count as well: the
    // gate closes at the second REF edge and reopens at the third
    measure("before early restart", 300.0, 10.0, 1, 0.4, 1);
    start = 1'b1;
    @(posedge ref_clk);
    edge_time = $realtime;
    start = 1'b0;
    #(0.5 * ref_period);
    pulse_start();
    #(256.5 * ref_period);
    check(cleared(), "early restart: no DONE at the first window's end");
    wait_done(10.0 * ref_period, came);
    check(came && $realtime - edge_time > 259.0 * ref_period
          && $realtime - edge_time < 259.1 * ref_period, "early restart: DONE one window after the reopened gate");
    check(count >= 7679 && count <= 7681, "early restart: count of a full window");

    // With PERIODS low, START during the one-period window restarts it
    measure("before short restart", 300.0, 40.0, 0, 0.3, 0);
    start = 1'b1;
    @(posedge ref_clk);
    edge_time = $realtime;
    start = 1'b0;
    #(0.52 * ref_period);
    pulse_start();
    #(ref_period);
    check(cleared(), "short restart: no DONE at the first window's end");
    wait_done(5.0 * ref_period, came);
    check(came && $realtime - edge_time > 3.0 * ref_period
          && $realtime - edge_time < 3.4 * ref_period, "short restart: DONE one period after the reopened gate");
    check(count >= 7 && count <= 8, "short restart: count of a full window");

    // Review case: START with both clocks dead clears an in-band result
    measure("count 7700", 7700.0 * 10.0 / 256.0, 10.0, 1, 0.5, 1);
    check(count == 14'd7700 && flag && done, "in-band result stands before START");
    stop_clocks();
    pulse_start();
    #50000.0;
    check(cleared(), "dead clocks: result stays clear");

    // START with clk_div dead and REF running
    measure("count 7700 again", 7700.0 * 10.0 / 256.0, 10.0, 1, 0.5, 1);
    div_run = 0;
    #(2.0 * div_period);
    pulse_start();
    #(300.0 * ref_period);
    check(cleared(), "dead clk_div: result stays clear");

    // No REF: DONE stays low
    measure("count 7700 third", 7700.0 * 10.0 / 256.0, 10.0, 1, 0.5, 1);
    ref_run = 0;
    #(2.0 * ref_period);
    pulse_start();
    #(800.0 * ref_period);
    check(cleared(), "no REF: DONE stays low");

    // EN low clears a result with the clocks stopped
    measure("before EN low", 300.0, 40.0, 0, 0.3, 0);
    stop_clocks();
    en = 1'b0;
    #0.001;
    check(cleared(), "EN low clears the result at once");
    #10.0;
    en = 1'b1;

    // EN low during a count aborts it
    measure("before abort", 300.0, 10.0, 1, 0.4, 1);
    pulse_start();
    #(100.0 * ref_period);
    en = 1'b0;
    #0.001;
    check(cleared(), "EN low during a count");
    #(5.0 * ref_period);
    en = 1'b1;
    #(300.0 * ref_period);
    check(cleared(), "aborted count leaves no result");

    // START while EN is low is ignored
    en = 1'b0;
    #10.0;
    start = 1'b1;
    #10.0;
    start = 1'b0;
    #10.0;
    en = 1'b1;
    #(300.0 * ref_period);
    check(cleared(), "START during EN low is ignored");

    // Normal count after all of that
    measure("recovery", 300.0, 40.0, 1, 0.37, 0);

    check(unknowns == 0, "outputs never unknown after reset");
    $display("reset_unknowns = %0d", unknowns);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    // The logic row judges the failures figure, so a failed check ends the run normally.
    // Only the watchdog is an error.
    $finish;
  end

  initial begin
    #20ms;
    $fatal(1, "counter_tb: watchdog");
  end

endmodule
