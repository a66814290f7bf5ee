// the routed divider behind scalar ports, for ngspice's d_cosim: Icarus maps
// scalar ports in declaration order, inputs and outputs each in their own order
module kulm_div_cosim (
  input  logic clk,
  input  logic rst_n,
  input  logic n4,
  input  logic n3,
  input  logic n2,
  input  logic n1,
  input  logic n0,
  output logic div_out
);

  kulm_div divider (
    .clk     (clk),
    .rst_n   (rst_n),
    .n       ({n4, n3, n2, n1, n0}),
    .div_out (div_out)
  );

endmodule
