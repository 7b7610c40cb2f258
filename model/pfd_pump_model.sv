// Three-state detector with a reset overlap and the pump's 5-bit current DAC.
`timescale 1fs/1fs
module pfd_pump_model (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       en,
  input  logic       frc_up,
  input  logic       frc_dn,
  input  logic [4:0] code,
  output logic       up,
  output logic       dn,
  output logic       idle,
  output real        pump_charge,   // charge steered up minus down a side, C
  output real        pump_current,  // A, from pump_time on
  output real        pump_time,     // s
  output real        phase_error,   // fb edge minus ref edge at the last reset, s
  output int         compares
);

  real delay_up;                    // ref edge to up, ps
  real delay_dn;                    // fb edge to dn, ps
  real overlap;                     // both outputs high after the later edge, ps
  real idle_lag;                    // ps
  real i_up [32];                   // A per code
  real i_dn [32];

  logic up_ff, dn_ff;
  logic clearing;
  real  ref_edge, fb_edge;          // s
  int   pulses;

  initial begin
    delay_up = model_params::get("pfd_delay_up_ps");
    delay_dn = model_params::get("pfd_delay_dn_ps");
    overlap  = model_params::get("pfd_overlap_ps");
    idle_lag = model_params::get_or("pump_idle_lag_ps", 50.0);
    i_up[0] = 0.0;
    i_dn[0] = 0.0;
    for (int k = 1; k < 32; k++) begin
      i_up[k] = model_params::get($sformatf("pump_up_ua_%0d", k)) * 1e-6;
      i_dn[k] = model_params::get($sformatf("pump_dn_ua_%0d", k)) * 1e-6;
    end
    up_ff = 0;
    dn_ff = 0;
    clearing = 0;
    ref_edge = 0.0;
    fb_edge = 0.0;
    pump_charge = 0.0;
    pump_current = 0.0;
    pump_time = 0.0;
    phase_error = 0.0;
    compares = 0;
    pulses = 0;
    idle = 1;
  end

  // DETECTOR
  // The clock-to-output delay is folded into each flip-flop. An edge that
  // arrives while the reset acts, or with the detector disabled, is lost.
  always @(posedge ref_clk) begin
    ref_edge = $realtime * 1e-15;
    if (en && !clearing)
      fork
        begin
          #(delay_up * model_params::PS);
          if (en && !clearing) up_ff = 1;
        end
      join_none
  end

  always @(posedge fb) begin
    fb_edge = $realtime * 1e-15;
    if (en && !clearing)
      fork
        begin
          #(delay_dn * model_params::PS);
          if (en && !clearing) dn_ff = 1;
        end
      join_none
  end

  always @(posedge up_ff or posedge dn_ff) begin
    if (up_ff && dn_ff && !clearing) begin
      clearing = 1;
      phase_error = fb_edge - ref_edge;
      compares = compares + 1;
      #(overlap * model_params::PS);
      up_ff = 0;
      dn_ff = 0;
      clearing = 0;
    end
  end

  always @(negedge en) begin
    up_ff = 0;
    dn_ff = 0;
  end

  assign up = (up_ff && en) || frc_up;
  assign dn = (dn_ff && en) || frc_dn;

  // IDLE
  // idle falls with the first pulse and rises idle_lag after the last one
  // ends, unless another pulse has begun by then.
  always @(up or dn) begin
    pulses = pulses + 1;
    if (up || dn)
      idle = 0;
    else
      fork
        release_idle(pulses);
      join_none
  end

  task automatic release_idle(input int pulse);
    #(idle_lag * model_params::PS);
    if (pulse == pulses) idle = 1;
  endtask

  // PUMP
  // The charge is kept exactly at every switching instant, so the filter can
  // take the charge of any step whatever its length.
  always @(up or dn or code) begin
    real now;
    now = $realtime * 1e-15;
    pump_charge = pump_charge + pump_current * (now - pump_time);
    pump_time = now;
    pump_current = (up ? i_up[code] : 0.0) - (dn ? i_dn[code] : 0.0);
  end

endmodule
