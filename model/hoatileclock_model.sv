// Real-number loop model of the hoatileclock PLL around its control logic.
`timescale 1fs/1fs
module hoatileclock_model (
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        locked,
  output logic        cal_fail,

  input  real         ref_shift_ps, // reference edges move this much earlier
  output logic        ref_clk,
  output logic        fb,
  output real         phase_error_ps,
  output int          compares,
  output real         ring_phase,   // output cycles
  output real         ring_time,    // s, time of ring_phase
  output real         fout_hz,
  output real         vctl_diff,
  output real         vctl_cm,
  output logic [3:0]  band,
  output logic [4:0]  code,
  output logic [3:0]  p,
  output logic        hold,
  output logic        pfd_en
);

  localparam real REF_PERIOD = 8.0 * model_params::NS;

  real step_ps;                     // solver step

  logic bias_en, ring_en, frc_up, frc_dn, div_rst, tspc_rst_n, clk_en;
  logic q, qb;
  logic fb_cml;
  logic up, dn, idle;
  logic tick;

  real pump_charge, pump_current, pump_time, phase_error;
  real vc, vcm;
  int  filter_steps, ring_steps;
  real phase, phase_time, phase_before, time_before, freq;

  // REFERENCE
  // Edges sit on a fixed 8 ns grid, moved by ref_shift_ps, so a change of
  // the shift is a phase step of the reference.
  initial begin
    real next_edge;
    ref_clk = 0;
    next_edge = REF_PERIOD;
    forever begin
      #(next_edge - ref_shift_ps * model_params::PS - $realtime);
      ref_clk = 1;
      #(REF_PERIOD / 2.0);
      ref_clk = 0;
      next_edge = next_edge + REF_PERIOD;
    end
  end

  // SOLVER STEP
  initial begin
    step_ps = model_params::plusarg("step_ps", 50.0);
    tick = 0;
    forever #(step_ps * model_params::PS) tick = !tick;
  end

  // CONTROL LOGIC
  hoatileclock_ctrl u_ctrl (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .q          (q),
    .qb         (qb),
    .reg_write  (reg_write),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_rdata  (reg_rdata),
    .bias_en    (bias_en),
    .ring_en    (ring_en),
    .pfd_en     (pfd_en),
    .frc_up     (frc_up),
    .frc_dn     (frc_dn),
    .hold       (hold),
    .band       (band),
    .code       (code),
    .p          (p),
    .div_rst    (div_rst),
    .tspc_rst_n (tspc_rst_n),
    .clk_en     (clk_en),
    .locked     (locked),
    .cal_fail   (cal_fail)
  );

  // DETECTOR AND PUMP
  pfd_pump_model u_pfd_pump (
    .ref_clk      (ref_clk),
    .fb           (fb),
    .en           (pfd_en),
    .frc_up       (frc_up),
    .frc_dn       (frc_dn),
    .code         (code),
    .up           (up),
    .dn           (dn),
    .idle         (idle),
    .pump_charge  (pump_charge),
    .pump_current (pump_current),
    .pump_time    (pump_time),
    .phase_error  (phase_error),
    .compares     (compares)
  );

  // ACTIVE FILTER
  filter_model u_filter (
    .tick         (tick),
    .powered      (bias_en),
    .hold         (hold),
    .idle         (idle),
    .pfd_en       (pfd_en),
    .pump_charge  (pump_charge),
    .pump_current (pump_current),
    .pump_time    (pump_time),
    .vc           (vc),
    .vcm          (vcm),
    .steps        (filter_steps)
  );

  // OSCILLATOR
  ring_model u_ring (
    .ring_en      (ring_en && bias_en),
    .band         (band),
    .vc           (vc),
    .filter_steps (filter_steps),
    .phase        (phase),
    .phase_time   (phase_time),
    .phase_before (phase_before),
    .time_before  (time_before),
    .freq         (freq),
    .steps        (ring_steps)
  );

  // FEEDBACK PATH
  divider_model u_divider (
    .p            (p),
    .rst          (div_rst),
    .phase        (phase),
    .phase_time   (phase_time),
    .phase_before (phase_before),
    .time_before  (time_before),
    .ring_steps   (ring_steps),
    .fb           (fb_cml)
  );

  cml2cmos_model u_c2c (
    .in  (fb_cml),
    .out (fb)
  );

  tspc_div2_model u_tspc (
    .clk   (fb),
    .rst_n (tspc_rst_n),
    .q     (q),
    .qb    (qb)
  );

  // OBSERVATION
  assign phase_error_ps = phase_error * 1e12;
  assign ring_phase = phase;
  assign ring_time = phase_time;
  assign fout_hz = freq;
  assign vctl_diff = vc;
  assign vctl_cm = vcm;

endmodule
