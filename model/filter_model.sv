// Active loop filter: opamp with one pole, R, C1 and C2 per side, hold switch, sampled CMFB.
`timescale 1fs/1fs
module filter_model (
  input  logic tick,                // solver step
  input  logic powered,             // bias on
  input  logic hold,                // shorts C1
  input  logic idle,                // no pump switch on, cmfb connected
  input  logic pfd_en,              // low: cmfb in its start mode
  input  real  pump_charge,         // charge steered up minus down a side up to pump_time, C
  input  real  pump_current,        // A, from pump_time on
  input  real  pump_time,           // s
  output real  vc,                  // differential control, V
  output real  vcm,                 // output common mode, V
  output int   steps
);

  // The differential mode is one half circuit carrying the differential
  // voltages and the differential current i = i(inp) - i(inn), so each
  // element keeps its per-side value. x is the opamp input, m the node
  // between R and C1, and o the output (vc).
  real r;                           // ohm
  real c1, c2;                      // F
  real c_in;                        // summing node to ground, F
  real r_hold;                      // hold switch, ohm
  real a0;                          // opamp DC gain
  real pole;                        // opamp pole, rad/s
  real swing;                       // output limit, differential, V
  real vrep;                        // cmfb target, V
  real tau_cm;                      // cmfb time constant while connected, s
  real tau_start;                   // the same in the start mode, s

  real x, m, o;
  real charge_before;
  real time_before;

  initial begin
    r      = model_params::get("filter_r_ohm");
    c1     = model_params::get("filter_c1_f");
    c2     = model_params::get("filter_c2_f");
    c_in   = model_params::get("filter_cin_f");
    r_hold = model_params::get("filter_rhold_ohm");
    a0     = model_params::get("opamp_gain");
    pole   = 2.0 * 3.14159265358979 * model_params::get("opamp_gbw_hz") / a0;
    swing  = model_params::get("opamp_swing_v");
    vrep   = model_params::get("vrep_v");
    tau_cm = model_params::get("cmfb_tau_s");
    tau_start = model_params::get("cmfb_start_tau_s");
    x = 0.0;
    m = 0.0;
    o = 0.0;
    vc = 0.0;
    vcm = 0.0;
    charge_before = 0.0;
    time_before = 0.0;
    steps = 0;
  end

  // DIFFERENTIAL MODE
  // Opamp:  do/dt = pole*(-a0*x - o), held at the swing limit
  // Node x: (c_in + c2)*dx/dt = i + c2*do/dt - (x - m)/r
  // Node m: dm/dt = do/dt + ((x - m)/r - hold*(m - o)/r_hold)/c1
  task automatic slope(input real i, input real xs, input real ms, input real os,
                       output real dx, output real dm, output real dout);
    real i_r;
    real i_hold;
    dout = pole * (-a0 * xs - os);
    if ((os >= swing && dout > 0.0) || (os <= -swing && dout < 0.0))
      dout = 0.0;
    i_r = (xs - ms) / r;
    i_hold = hold ? (ms - os) / r_hold : 0.0;
    dx = (i + c2 * dout - i_r) / (c_in + c2);
    dm = dout + (i_r - i_hold) / c1;
  endtask

  always @(tick) begin
    real now, h, charge, i;
    real dx1, dm1, do1, dx2, dm2, do2, dx3, dm3, do3, dx4, dm4, do4;
    now = $realtime * 1e-15;
    h = now - time_before;

    if (!powered) begin
      x = 0.0;
      m = 0.0;
      o = 0.0;
      vcm = 0.0;
    end else if (h > 0.0) begin
      // An up current leaves inp and enters inn, so the differential current
      // is -2 times the charge a side, averaged over the step.
      charge = pump_charge + pump_current * (now - pump_time);
      i = -2.0 * (charge - charge_before) / h;

      // fourth-order Runge-Kutta
      slope(i, x, m, o, dx1, dm1, do1);
      slope(i, x + 0.5*h*dx1, m + 0.5*h*dm1, o + 0.5*h*do1, dx2, dm2, do2);
      slope(i, x + 0.5*h*dx2, m + 0.5*h*dm2, o + 0.5*h*do2, dx3, dm3, do3);
      slope(i, x + h*dx3, m + h*dm3, o + h*do3, dx4, dm4, do4);
      x = x + h / 6.0 * (dx1 + 2.0*dx2 + 2.0*dx3 + dx4);
      m = m + h / 6.0 * (dm1 + 2.0*dm2 + 2.0*dm3 + dm4);
      o = o + h / 6.0 * (do1 + 2.0*do2 + 2.0*do3 + do4);
      if (o > swing) o = swing;
      if (o < -swing) o = -swing;

      // COMMON MODE
      // The cmfb pulls the output CM to vrep only while its switch is closed
      // and holds it otherwise. With the PFD off idle stays high, except
      // during a forced pulse, and the cmfb runs with its larger start-mode tails.
      if (idle)
        vcm = vcm + (vrep - vcm) * h / (pfd_en ? tau_cm : tau_start);
    end

    charge_before = pump_charge + pump_current * (now - pump_time);
    time_before = now;
    vc = o;
    steps = steps + 1;
  end

endmodule
