`timescale 1ps / 1ps

// Behavioural ring, divider and divide-by-two for the sequencer self-check.
module ctrl_ring_stub (
  input  logic       ref_clk,
  input  logic       ring_en,
  input  logic       pfd_en,
  input  logic       hold,
  input  logic       frc_up,
  input  logic       frc_dn,
  input  logic [3:0] band,
  input  logic [3:0] p,
  input  logic       div_rst,
  input  logic       tspc_rst_n,
  output logic       q,
  output logic       qb
);

  localparam real F_REF     = 125.0e6;
  localparam real F_TOP     = 5.2e9;     // band 0
  localparam real BAND_STEP = 1.0818;    // 1.6 to 5.2 GHz over 16 bands
  localparam real STEP_PS   = 500.0;
  localparam real TAU_NS    = 6.6;       // R and C2 with C1 shorted
  localparam real V_FORCE   = 0.375;     // 2*Icp*R at code 5, differential
  localparam real V_RAIL    = 0.5;
  localparam real PULL_NS   = 100.0;

  real krel   = 0.27;
  real offset = 0.0;                     // ring scaled by 1 + offset
  int  drop   = 0;                       // feedback edges to swallow

  real vctl  = 0.0;
  real phase = 0.0;
  bit  aligned = 1'b0;
  longint ref_time = 0;

  function automatic real band_hz(input logic [3:0] b);
    return F_TOP / (BAND_STEP ** b) * (1.0 + offset);
  endfunction

  always @(posedge ref_clk) ref_time = $time;

  assign qb = !q;

  initial q = 1'b0;

  always #(STEP_PS) begin
    real f0;
    real need;
    real target;
    real f_ring;
    bit  edge_now;
    int  n_div;

    f0      = band_hz(band);
    n_div   = 16 + p;
    need    = (n_div * F_REF / f0 - 1.0) / krel;
    edge_now = 1'b0;

    // CONTROL
    if (hold) begin
      aligned = 1'b0;
      target  = frc_up ? V_FORCE : (frc_dn ? -V_FORCE : 0.0);
      vctl    = vctl + (target - vctl) * (1.0 - $exp(-STEP_PS / 1000.0 / TAU_NS));
    end else if (pfd_en && !div_rst) begin
      if (need > V_RAIL || need < -V_RAIL || krel == 0.0) begin
        aligned = 1'b0;
        target  = need > 0.0 ? V_RAIL : -V_RAIL;
      end else begin
        target = need;
      end
      vctl = vctl + (target - vctl) * (1.0 - $exp(-STEP_PS / 1000.0 / PULL_NS));
      if (!aligned && (need <= V_RAIL && need >= -V_RAIL) && krel != 0.0
          && (vctl - need) * krel < 1.0e-3 && (need - vctl) * krel < 1.0e-3) begin
        aligned = 1'b1;
      end
    end

    f_ring = f0 * (1.0 + krel * vctl);

    // FEEDBACK EDGES
    if (!ring_en || div_rst) begin
      phase = 0.0;
    end else if (aligned) begin
      edge_now = ($time - ref_time) == 1000;
    end else begin
      phase = phase + f_ring / n_div * STEP_PS * 1.0e-12;
      if (phase >= 1.0) begin
        phase    = phase - 1.0;
        edge_now = 1'b1;
      end
    end

    if (edge_now && drop > 0) begin
      drop     = drop - 1;
      edge_now = 1'b0;
    end

    if (!tspc_rst_n) begin
      q = 1'b0;
    end else if (edge_now) begin
      q = !q;
    end
  end

endmodule
