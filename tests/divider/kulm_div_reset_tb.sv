`timescale 1ps/1fs

module kulm_div_reset_tb;

  localparam real HALF_PERIOD = 1e6 / 660.0 / 2.0;
  localparam int RESET_EDGES = 16;
  localparam int RUN_EDGES = 600;

  // rst_n and n hold their values from time zero without an edge, so the
  // asynchronous resets see no falling edge and the first VCO edge clears them
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [4:0] n_low = 5'd16;
  logic [4:0] n_lock = 5'd24;
  logic [4:0] n_high = 5'd31;
  logic [2:0] div_out;

  kulm_div low  (.clk(clk), .rst_n(rst_n), .n(n_low),  .div_out(div_out[0]));
  kulm_div lock (.clk(clk), .rst_n(rst_n), .n(n_lock), .div_out(div_out[1]));
  kulm_div high (.clk(clk), .rst_n(rst_n), .n(n_high), .div_out(div_out[2]));

  always #(HALF_PERIOD) clk = ~clk;

  int unknowns = 0;

  task automatic expect_known(input logic [7:0] value, input string what, input string phase);
    if ($isunknown(value)) begin
      unknowns++;
      $display("FAIL at %0.3f ns: %s is %b %s", $realtime / 1000.0, what, value, phase);
    end
  endtask

  // The prescaler's toggle flop has no reset. The first VCO edge clears
  // run_sync, hold_n follows through the delay gate, and the second edge sets
  // the toggle flop to 1 through its nand. Every node, the toggle flop and
  // half_clk included, is checked from just after that second edge on, and a
  // reset shorter than two VCO edges is not supported.
  task automatic sample_all(input string phase);
    expect_known(div_out, "div_out", phase);
    expect_known({low.copy_a.count, low.copy_a.terminal, low.copy_a.counting, low.copy_a.div_q, low.modulus},
                 "N = 16 counter state, copy a", phase);
    expect_known({low.copy_b.count, low.copy_b.terminal, low.copy_b.counting, low.copy_b.div_q},
                 "N = 16 counter state, copy b", phase);
    expect_known({low.copy_c.count, low.copy_c.terminal, low.copy_c.counting, low.copy_c.div_q},
                 "N = 16 counter state, copy c", phase);
    expect_known({low.run_sync, low.copy_a.count_sync, low.copy_b.count_sync, low.copy_c.count_sync},
                 "N = 16 synchronisers", phase);
    expect_known({lock.copy_a.count, lock.copy_a.terminal, lock.copy_a.counting, lock.copy_a.div_q, lock.modulus},
                 "N = 24 counter state, copy a", phase);
    expect_known({lock.copy_b.count, lock.copy_b.terminal, lock.copy_b.counting, lock.copy_b.div_q},
                 "N = 24 counter state, copy b", phase);
    expect_known({lock.copy_c.count, lock.copy_c.terminal, lock.copy_c.counting, lock.copy_c.div_q},
                 "N = 24 counter state, copy c", phase);
    expect_known({lock.run_sync, lock.copy_a.count_sync, lock.copy_b.count_sync, lock.copy_c.count_sync},
                 "N = 24 synchronisers", phase);
    expect_known({high.copy_a.count, high.copy_a.terminal, high.copy_a.counting, high.copy_a.div_q, high.modulus},
                 "N = 31 counter state, copy a", phase);
    expect_known({high.copy_b.count, high.copy_b.terminal, high.copy_b.counting, high.copy_b.div_q},
                 "N = 31 counter state, copy b", phase);
    expect_known({high.copy_c.count, high.copy_c.terminal, high.copy_c.counting, high.copy_c.div_q},
                 "N = 31 counter state, copy c", phase);
    expect_known({high.run_sync, high.copy_a.count_sync, high.copy_b.count_sync, high.copy_c.count_sync},
                 "N = 31 synchronisers", phase);
    expect_known({low.prescaler.toggle, low.prescaler.hold_n, low.half_clk,
                  lock.prescaler.toggle, lock.prescaler.hold_n, lock.half_clk},
                 "prescalers", phase);
    expect_known({high.prescaler.toggle, high.prescaler.hold_n, high.half_clk}, "N = 31 prescaler", phase);
  endtask

  initial begin
    // in reset, sampled between edges
    @(posedge clk);
    repeat (RESET_EDGES - 1) begin
      @(posedge clk);
      @(negedge clk);
      sample_all("in reset");
      if (div_out !== 3'b000) begin
        unknowns++;
        $display("FAIL at %0.3f ns: div_out is %b in reset, not low", $realtime / 1000.0, div_out);
      end
    end

    // release away from a clock edge
    #(HALF_PERIOD * 0.37);
    rst_n = 1'b1;

    repeat (RUN_EDGES) begin
      @(negedge clk);
      sample_all("after release");
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
