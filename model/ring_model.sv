// Ring oscillator: frequency fitted per band against the control, phase integrated in time.
`timescale 1fs/1fs
module ring_model (
  input  logic       ring_en,
  input  logic [3:0] band,
  input  real        vc,            // differential control, V
  input  int         filter_steps,  // the filter has a new vc
  output real        phase,         // output cycles since start
  output real        phase_time,    // time of phase, s
  output real        phase_before,  // phase one step earlier
  output real        time_before,
  output real        freq,          // Hz
  output int         steps
);

  real f0 [16];                     // Hz at zero control
  real k1 [16];                     // Hz/V
  real k2 [16];                     // Hz/V^2
  real fit_low, fit_high;           // control range of the fit, V

  // TEST KNOBS
  // Set by plusargs at the start, or by the testbench while running.
  real krel_scale;                  // scales k1 and k2
  real offset_pct;                  // frequency offset from knob_at
  real rail;                        // +1 or -1: control held at that end of the range from knob_at
  bit  stuck;                       // control frozen at stuck_vc
  real stuck_vc;
  real drift_pct_per_us;            // frequency drift from knob_at
  real drift_pct;                   // drift accumulated so far
  real knob_at;                     // s

  initial begin
    for (int b = 0; b < 16; b++) begin
      f0[b] = model_params::get($sformatf("ring_f0_%0d", b));
      k1[b] = model_params::get($sformatf("ring_k1_%0d", b));
      k2[b] = model_params::get($sformatf("ring_k2_%0d", b));
    end
    fit_low  = model_params::get("ring_fit_low_v");
    fit_high = model_params::get("ring_fit_high_v");

    krel_scale       = model_params::plusarg("krel_scale", 1.0);
    offset_pct       = model_params::plusarg("ring_offset_pct", 0.0);
    rail             = model_params::plusarg("ring_rail", 0.0);
    drift_pct_per_us = model_params::plusarg("drift_pct_per_us", 0.0);
    knob_at          = model_params::plusarg("knob_at_us", 0.0) * 1e-6;
    stuck = 0;
    stuck_vc = 0.0;
    drift_pct = 0.0;

    phase = 0.0;
    phase_before = 0.0;
    phase_time = 0.0;
    time_before = 0.0;
    freq = 0.0;
    steps = 0;
  end

  // f = f0 + k1*v + k2*v^2 within the fitted range; the knobs act from knob_at
  function automatic real frequency(input logic [3:0] b, input real v, input real t);
    real f;
    if (stuck)
      v = stuck_vc;
    if (rail != 0.0 && t >= knob_at)
      v = rail > 0.0 ? fit_high : fit_low;
    if (v > fit_high) v = fit_high;
    if (v < fit_low) v = fit_low;
    f = f0[b] + krel_scale * (k1[b] * v + k2[b] * v * v);
    if (t >= knob_at)
      f = f * (1.0 + offset_pct / 100.0) * (1.0 + drift_pct / 100.0);
    return f;
  endfunction

  // PHASE
  // Trapezoidal integration of f over the step, so the divider can place
  // its edges by interpolation between two samples.
  always @(filter_steps) begin
    real now;
    real f_new;
    now = $realtime * 1e-15;
    if (now >= knob_at)
      drift_pct = drift_pct + drift_pct_per_us * (now - phase_time) * 1e6;
    f_new = ring_en ? frequency(band, vc, now) : 0.0;
    phase_before = phase;
    time_before = phase_time;
    phase = phase + 0.5 * (freq + f_new) * (now - phase_time);
    phase_time = now;
    freq = f_new;
    steps = steps + 1;
  end

endmodule
