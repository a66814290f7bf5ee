`timescale 1ps/1fs

// Upsets of the routed divider's flops. Each flop's output net is forced to the
// opposite of its value just after an edge of the flop's own clock and released
// just after the next one, so the flop and everything it feeds take the wrong
// value for one clock, as after a single-event upset. Each flop is flipped at
// several points of an output period, for N = 16, 24 and 31, and the periods
// from the one under way at the flip to the sixth after it are counted in VCO
// cycles. A tripled flop must give no wrong period; a single flop (the
// prescaler's two, the full-rate synchroniser's two and the modulus that the
// prescaler reads) may give one period off by one VCO cycle, and the bench
// prints how many it gives and by how much.
//
// upset_flops.svh, written beside the compiled bench by benches/divider.tcl from
// the routed netlist, defines FLOPS, flop_name(k), flop_tripled(k) and the task
// flip(k), a static task, since a force may not name an automatic variable.

module kulm_div_upset_tb;

  localparam int PERIODS = 6;
  localparam int POINTS = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] n = 5'd24;
  logic       div_out;

  localparam real HALF_PERIOD = 1e6 / 480.0 / 2.0;

  kulm_div dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .n       (n),
    .div_out (div_out)
  );

  always #(HALF_PERIOD) clk = ~clk;

  int unsigned edges = 0;
  always @(posedge clk) edges++;

  `include "upset_flops.svh"

  int failures = 0;
  int tripled_wrong = 0;
  int single_wrong_max = 0;
  int single_cycles_max = 0;
  int single_slip_max = 0;

  // the periods of the settled divider, from one div_out rise, all of N cycles
  task automatic settle(input int modulus);
    int unsigned start;
    n = modulus[4:0];
    rst_n = 1'b0;
    repeat (8) @(posedge clk);
    #(HALF_PERIOD * 0.6) rst_n = 1'b1;
    repeat (3) @(posedge div_out);
    start = edges;
    repeat (2) begin
      @(posedge div_out);
      if (edges - start != modulus) begin
        failures++;
        $display("FAIL N = %0d: period of %0d vco cycles before any upset", modulus, edges - start);
      end
      start = edges;
    end
  endtask

  // one flip, offset vco edges after a div_out rise; the periods from that rise on
  task automatic upset(input int k, input int modulus, input int offset);
    int unsigned start;
    int wrong, cycles, slip, period;
    @(posedge div_out);
    start = edges;
    repeat (offset) @(posedge clk);
    fork
      flip(k);
    join_none
    wrong = 0;
    cycles = 0;
    slip = 0;
    repeat (PERIODS) begin
      @(posedge div_out);
      period = edges - start;
      start = edges;
      slip += period - modulus;
      if (period != modulus) begin
        wrong++;
        if ((period > modulus ? period - modulus : modulus - period) > cycles)
          cycles = period > modulus ? period - modulus : modulus - period;
      end
    end
    wait fork;
    if (flop_tripled(k)) begin
      tripled_wrong += wrong;
      if (wrong > 0) begin
        failures++;
        $display("FAIL N = %0d: tripled flop %s flipped %0d edges into a period gave %0d wrong periods, %0d cycles at most, %0d cycles slipped",
                 modulus, flop_name(k), offset, wrong, cycles, slip);
      end
    end else begin
      if (wrong > single_wrong_max) single_wrong_max = wrong;
      if (cycles > single_cycles_max) single_cycles_max = cycles;
      if ((slip < 0 ? -slip : slip) > single_slip_max) single_slip_max = slip < 0 ? -slip : slip;
      $display("single flop %s, N = %0d, flipped %0d edges into a period: %0d wrong periods, %0d cycles at most, %0d cycles slipped",
               flop_name(k), modulus, offset, wrong, cycles, slip);
    end
  endtask

  int moduli[3] = '{16, 24, 31};

  initial begin
    int flips;
    int modulus;
    flips = 0;
    foreach (moduli[m]) begin
      modulus = moduli[m];
      for (int k = 0; k < FLOPS; k++) begin
        for (int point = 0; point < POINTS; point++) begin
          // a fresh reset for each flip, so that no upset carries into the next
          settle(modulus);
          upset(k, modulus, 1 + point * modulus / POINTS);
          flips++;
        end
      end
    end
    $display("upset_flops = %0d", FLOPS);
    $display("upset_flips = %0d", flips);
    $display("upset_tripled_wrong_periods = %0d", tripled_wrong);
    $display("upset_single_wrong_periods = %0d", single_wrong_max);
    $display("upset_single_cycles = %0d", single_cycles_max);
    $display("upset_single_slip_cycles = %0d", single_slip_max);
    $display("upset_failures = %0d", failures);
    $finish;
  end

endmodule
