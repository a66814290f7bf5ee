module kulm_div (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] n,
  output logic       div_out
);

  // reset synchroniser
  logic [1:0] sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  wire run_n = sync[1];

  // down-counter with terminal count one cycle ahead
  // count runs n-1 down to 0; terminal is registered while count is 1, so
  // the reload and div_out both come from a flop and not from a compare
  logic [4:0] count;
  logic       terminal;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      count    <= 5'd0;
      terminal <= 1'b1;
    end else begin
      count    <= terminal ? n - 5'd1 : count - 5'd1;
      terminal <= (count == 5'd1);
    end

  assign div_out = terminal;

endmodule
