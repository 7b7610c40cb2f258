// TSPC divide-by-two of the feedback clock, with its complement.
`timescale 1fs/1fs
module tspc_div2_model (
  input  logic clk,
  input  logic rst_n,
  output logic q,
  output logic qb
);

  real delay;                       // ps, clock to output

  initial begin
    delay = model_params::get_or("tspc_delay_ps", 60.0);
    q = 0;
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      q = 0;
    else
      q <= #(delay * model_params::PS) !q;
  end

  assign qb = !q;

endmodule
