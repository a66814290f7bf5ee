`timescale 1ps/1fs

module kulm_div_lock_tb;

  // ten reference cycles, from the edge at 2455 ns to the one at 2955 ns
  localparam realtime LOCK_FROM = 2455000;
  localparam realtime LOCK_TO = 2955000;
  localparam realtime REFERENCE_PERIOD = 50000;

  logic ref_clk = 1'b0;
  logic rst_n;
  logic fb_clk;
  wire  vco_clk;

  kulm_loop loop (
    .ref_clk (ref_clk),
    .fb_clk  (fb_clk),
    .vco_clk (vco_clk)
  );

  kulm_div dut (
    .clk     (vco_clk),
    .rst_n   (rst_n),
    .n       (5'd24),
    .div_out (fb_clk)
  );

  // reference, rising at 5 ns + k x 50 ns
  initial begin
    #5000;
    forever begin
      ref_clk = 1'b1;
      #(REFERENCE_PERIOD / 2);
      ref_clk = 1'b0;
      #(REFERENCE_PERIOD / 2);
    end
  end

  // The model's first VCO edge comes near 2 ns, and the toggle flop of the
  // prescaler is only set by an edge in reset, so rst_n is held past several.
  initial begin
    rst_n = 1'b0;
    repeat (4) @(posedge vco_clk);
    #100 rst_n = 1'b1;
  end

  // feedback edges near the window, and VCO cycles per feedback period in it
  realtime fb_rises[$];
  int unsigned vco_edges = 0;
  int unsigned fb_start = 0;
  int wrong_periods = 0;
  always @(posedge vco_clk) vco_edges++;
  always @(posedge fb_clk) begin
    if ($realtime > LOCK_FROM - REFERENCE_PERIOD && $realtime < LOCK_TO + REFERENCE_PERIOD)
      fb_rises.push_back($realtime);
    if ($realtime > LOCK_FROM + REFERENCE_PERIOD / 2 && $realtime < LOCK_TO + REFERENCE_PERIOD / 2 &&
        vco_edges - fb_start != 24)
      wrong_periods++;
    fb_start = vco_edges;
  end

  // vc summed over each reference cycle
  real vc_sums[10];
  int  vc_samples[10];
  initial begin
    int cycle;
    foreach (vc_sums[i]) begin
      vc_sums[i] = 0.0;
      vc_samples[i] = 0;
    end
    #(LOCK_FROM);
    while ($realtime < LOCK_TO) begin
      cycle = $rtoi(($realtime - LOCK_FROM) / REFERENCE_PERIOD);
      vc_sums[cycle] += loop.vc;
      vc_samples[cycle]++;
      #5;
    end
  end

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  initial begin
    realtime edge_time, error, worst_error;
    real vc_mean, worst_vc;
    int failures;

    #(LOCK_TO + REFERENCE_PERIOD);
    failures = 0;

    // phase at each reference edge that closes a cycle
    worst_error = 0.0;
    for (int cycle = 1; cycle <= 10; cycle++) begin
      edge_time = LOCK_FROM + cycle * REFERENCE_PERIOD;
      error = 1e9;
      foreach (fb_rises[i])
        if (distance(fb_rises[i], edge_time) < error) error = distance(fb_rises[i], edge_time);
      if (error > worst_error) worst_error = error;
    end

    // cycle averages of vc about their mean
    vc_mean = 0.0;
    foreach (vc_sums[i]) vc_mean += vc_sums[i] / vc_samples[i] / 10.0;
    worst_vc = 0.0;
    foreach (vc_sums[i])
      if (distance(vc_sums[i] / vc_samples[i], vc_mean) > worst_vc)
        worst_vc = distance(vc_sums[i] / vc_samples[i], vc_mean);

    $display("phase error %0.3f ps, vc within %0.5f mV of %0.4f V, %0d periods not of 24 VCO cycles, over the ten cycles to 2955 ns",
             worst_error, worst_vc * 1e3, vc_mean, wrong_periods);
    if (worst_error >= 100 || worst_vc >= 3e-3 || wrong_periods > 0) begin
      failures = 1;
      $display("FAIL at %0.3f ns: no lock at N = 24 (phase error of 100 ps, vc spread of 3 mV or a period not of 24 VCO cycles)",
               $realtime / 1000.0);
    end
    $display("lock_failures = %0d", failures);
    $finish;
  end

endmodule
