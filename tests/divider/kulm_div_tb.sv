`timescale 1ps/1fs

module kulm_div_tb;

  // VCO edges from rst_n rising to the first div_out rise: two for run_sync,
  // one for the hold flop, two to the first half_clk rise and two more to each
  // of the next two, which set count_sync[1] and then load the count
  localparam int FIRST_RISE_EDGES = 9;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [4:0] n = 5'd24;
  logic       div_out;

  real half_period = 1e6 / 480.0 / 2.0;
  int  failures = 0;
  int  seed = 7;

  kulm_div dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .n       (n),
    .div_out (div_out)
  );

  always #(half_period) clk = ~clk;

  // vco edges and output toggles
  int unsigned edges = 0;
  int unsigned toggles = 0;
  int unsigned toggles_seen = 0;
  always @(posedge clk) edges++;
  always @(div_out) toggles++;

  // A divider that stops would hang the tasks below, so div_out still out of
  // reset for longer than a first rise and two of the longest periods ends the
  // bench as a failure.
  int unsigned still_edges = 0;
  always @(posedge clk) begin
    still_edges = (rst_n !== 1'b1 || toggles != toggles_seen) ? 0 : still_edges + 1;
    toggles_seen = toggles;
    if (still_edges > FIRST_RISE_EDGES + 2 * 31) begin
      failures++;
      $display("FAIL at %0.3f ns: div_out still for %0d vco edges out of reset", $realtime / 1000.0, still_edges);
      $display("bench_failures = %0d", failures);
      $finish;
    end
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime / 1000.0, what);
    end
  endtask

  task automatic set_clock(input real mhz);
    half_period = 1e6 / mhz / 2.0;
  endtask

  // 0.1 to 1.7 half periods, so that inputs change at any phase of the clock
  task automatic wait_offset();
    #(half_period * (0.1 + 1.6 * ($unsigned($random(seed)) % 1000) / 1000.0));
  endtask

  // reset, held for a number of vco edges with div_out low and quiet
  task automatic hold_reset(input int hold_edges, input string where);
    int unsigned toggles_before;
    rst_n = 1'b0;
    #200;
    check(div_out === 1'b0, $sformatf("%s: div_out is %b, not low, 200 ps into reset", where, div_out));
    toggles_before = toggles;
    repeat (hold_edges) begin
      @(posedge clk);
      check(div_out === 1'b0, $sformatf("%s: div_out is %b during reset", where, div_out));
    end
    check(toggles == toggles_before,
          $sformatf("%s: div_out toggled %0d times during reset", where, toggles - toggles_before));
    wait_offset();
    rst_n = 1'b1;
  endtask

  // first div_out rise after release, within FIRST_RISE_EDGES
  task automatic first_rise(input string where);
    int unsigned start;
    bit seen;
    start = edges;
    seen = 1'b0;
    fork
      begin
        @(posedge div_out);
        seen = 1'b1;
      end
      begin
        while (!seen && edges - start <= FIRST_RISE_EDGES + 1) @(posedge clk or posedge div_out);
      end
    join_any
    disable fork;
    check(seen && edges - start <= FIRST_RISE_EDGES,
          $sformatf("%s: no div_out rise within %0d vco edges of release", where, FIRST_RISE_EDGES));
    if (!seen) @(posedge div_out);
  endtask

  // output periods in vco edges, counted from the current div_out rise
  task automatic check_periods(input int count, input int expected, input string where);
    int unsigned start;
    start = edges;
    repeat (count) begin
      @(posedge div_out);
      check(edges - start == expected,
            $sformatf("%s: period of %0d vco cycles, expected %0d", where, edges - start, expected));
      start = edges;
    end
  endtask

  // every N from reset
  task automatic sweep(input real mhz);
    string where;
    for (int modulus = 16; modulus <= 31; modulus++) begin
      where = $sformatf("%0.0f MHz, N = %0d from reset", mhz, modulus);
      @(negedge clk);
      n = modulus[4:0];
      hold_reset(8, where);
      first_rise(where);
      check_periods(6, modulus, where);
    end
  endtask

  // reset asserted at every vco edge of a count
  task automatic reset_in_count(input real mhz, input int modulus);
    string where;
    n = modulus[4:0];
    for (int offset = 0; offset < modulus; offset++) begin
      where = $sformatf("%0.0f MHz, N = %0d, reset %0d edges into a period", mhz, modulus, offset);
      @(posedge div_out);
      repeat (offset) @(posedge clk);
      wait_offset();
      hold_reset(20, where);
      first_rise(where);
      check_periods(3, modulus, where);
    end
  endtask

  // n is read only on the terminal edge, where the count is loaded and the
  // modulus set from the same n, so the period under way when n changes keeps
  // the old N. The first whole period after the change may keep it too,
  // because div_out rises a clock-to-Q and a buffer after that terminal edge.
  // Every later period must have the new N.
  task automatic change_running(input real mhz, input int changes);
    int old_modulus, new_modulus;
    int unsigned start;
    string where;
    old_modulus = n;
    for (int change = 0; change < changes; change++) begin
      new_modulus = 16 + $unsigned($random(seed)) % 16;
      where = $sformatf("%0.0f MHz, N from %0d to %0d while running", mhz, old_modulus, new_modulus);
      repeat ($unsigned($random(seed)) % 40) @(posedge clk);
      wait_offset();
      n = new_modulus[4:0];
      @(posedge div_out);
      start = edges;
      @(posedge div_out);
      check(edges - start == old_modulus || edges - start == new_modulus,
            $sformatf("%s: first period after the change is %0d vco cycles", where, edges - start));
      check_periods(4, new_modulus, where);
      old_modulus = new_modulus;
    end
  endtask

  task automatic at_frequency(input real mhz);
    set_clock(mhz);
    sweep(mhz);
    reset_in_count(mhz, 16);
    reset_in_count(mhz, 31);
    change_running(mhz, 60);
  endtask

  initial begin
    // start-up reset, whose unknowns are the reset test's own
    rst_n = 1'b0;
    repeat (8) @(posedge clk);
    rst_n = 1'b1;

    // the lock point, the VCO's highest frequency and the prescaler's closure
    at_frequency(480.0);
    at_frequency(660.0);
    at_frequency(735.0);

    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
