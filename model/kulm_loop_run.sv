`timescale 1ps/1fs

// The loop model with an ideal divider and the benches' reference, which writes
// vc every 20 ps and the rising edges of the reference and the feedback.
module kulm_loop_run;

  localparam real REF_PERIOD = 50e-9;
  localparam real REF_FIRST = 5e-9;

  real stop;
  real sample;
  integer n;
  string out;
  integer vc_file, edge_file;

  reg ref_clk = 1'b0;
  reg fb_clk = 1'b0;
  wire vco_clk;

  kulm_loop loop (
    .ref_clk (ref_clk),
    .fb_clk  (fb_clk),
    .vco_clk (vco_clk)
  );

  initial begin
    if (!$value$plusargs("stop=%f", stop)) stop = 2.5e-6;
    if (!$value$plusargs("sample=%f", sample)) sample = 20e-12;
    if (!$value$plusargs("n=%d", n)) n = 24;
    if (!$value$plusargs("out=%s", out)) out = "loop";
    vc_file = $fopen({out, "_vc.dat"}, "w");
    edge_file = $fopen({out, "_edges.dat"}, "w");
    if (vc_file == 0 || edge_file == 0) $fatal(1, "kulm_loop_run: cannot write %s_*.dat", out);
  end

  // reference, rising at 5 ns + k x 50 ns
  initial begin
    #(REF_FIRST / 1e-12);
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD / 2 / 1e-12);
      ref_clk = 1'b0;
      #(REF_PERIOD / 2 / 1e-12);
    end
  end

  // Ideal divider. The loop's phase_start places the VCO's rising edges, and the
  // count starts so that the edge at phase 0 gives the first feedback edge.
  integer count;

  initial begin
    #0;
    #0;
    count = n - 1 - $rtoi($floor(-loop.phase_start));
    if (loop.phase_start == $floor(loop.phase_start)) count = count - 1;
  end

  always @(posedge vco_clk) begin
    count = count + 1;
    if (count >= n) begin
      count = 0;
      fb_clk = 1'b1;
    end else if (count == n / 2)
      fb_clk = 1'b0;
  end

  always @(posedge ref_clk) $fdisplay(edge_file, "ref %.6e", $realtime * 1e-12);
  always @(posedge fb_clk) $fdisplay(edge_file, "fb %.6e", $realtime * 1e-12);

  initial begin
    #(sample / 1e-12);
    forever begin
      $fdisplay(vc_file, "%.6e %.9e", $realtime * 1e-12, loop.vc);
      if ($realtime * 1e-12 >= stop) begin
        $fclose(vc_file);
        $fclose(edge_file);
        $finish;
      end
      #(sample / 1e-12);
    end
  end

endmodule
