`timescale 1ns / 1ps

module kulm_div_upset_cosim (
  input  logic clk,
  input  logic rst_n,
  input  logic n4,
  input  logic n3,
  input  logic n2,
  input  logic n1,
  input  logic n0,
  input  logic flip_count,
  input  logic flip_prescaler,
  output logic div_out
);

  kulm_div divider (
    .clk     (clk),
    .rst_n   (rst_n),
    .n       ({n4, n3, n2, n1, n0}),
    .div_out (div_out)
  );

  logic count_held;
  logic toggle_held;

  // 0.2 ns after the edge, past the flops' 0.15 ns clock to output, so that the
  // captured value is the new state and not the one it replaces. The forces take
  // constants: icarus evaluates a forced expression only once
  always @(posedge flip_count) begin
    @(posedge divider.\clknet_0_copy_a.half_clk ) #0.2;
    count_held = divider.\copy_a.count[3] ;
    if (count_held) force divider.\copy_a.count[3]  = 1'b0;
    else force divider.\copy_a.count[3]  = 1'b1;
    @(posedge divider.\clknet_0_copy_a.half_clk ) #0.2;
    release divider.\copy_a.count[3] ;
  end

  always @(posedge flip_prescaler) begin
    @(posedge clk) #0.2;
    toggle_held = divider.\prescaler.toggle ;
    if (toggle_held) begin
      force divider.\prescaler.toggle  = 1'b0;
      force divider.\prescaler.toggle_n  = 1'b1;
    end else begin
      force divider.\prescaler.toggle  = 1'b1;
      force divider.\prescaler.toggle_n  = 1'b0;
    end
    @(posedge clk) #0.2;
    release divider.\prescaler.toggle ;
    release divider.\prescaler.toggle_n ;
  end

endmodule
