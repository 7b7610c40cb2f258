// CML-to-CMOS converter of the feedback path: a delay.
`timescale 1fs/1fs
module cml2cmos_model (
  input  logic in,
  output logic out
);

  real delay;                       // ps

  initial begin
    delay = model_params::get("c2c_delay_ps");
    out = 0;
  end

  always @(in) out <= #(delay * model_params::PS) in;

endmodule
