// Active loop filter: two-pole opamp with output resistance, R, C1, C2, hold switch and sampled CMFB.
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
  // between R and C1, and o the output (vc). The opamp is a gain with poles
  // at pole and pole2 (u after the first, v after the second) behind r_out.
  // Without r_out in the parameter file it is the older single-pole source
  // that drives o itself.
  real r;                           // ohm
  real c1, c2;                      // F
  real c_in;                        // summing node to ground, F
  real c_out;                       // output to ground, F
  real r_hold;                      // hold switch, ohm
  real r_out;                       // opamp output, ohm, 0 for an ideal output
  real a0;                          // opamp DC gain
  real pole, pole2;                 // opamp poles, rad/s
  real swing;                       // output limit, differential, V
  real vrep;                        // cmfb target, V
  real tau_cm;                      // cmfb time constant while connected, s
  real tau_start;                   // the same in the start mode, s

  real x, m, o, u, v;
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
    r_out  = model_params::get_or("opamp_rout_ohm", 0.0);
    if (r_out > 0.0) begin
      pole2 = 2.0 * 3.14159265358979 * model_params::get("opamp_pole2_hz");
      c_out = model_params::get("filter_cout_f");
    end else begin
      pole2 = 0.0;
      c_out = 0.0;
    end
    swing  = model_params::get("opamp_swing_v");
    vrep   = model_params::get("vrep_v");
    tau_cm = model_params::get("cmfb_tau_s");
    tau_start = model_params::get("cmfb_start_tau_s");
    x = 0.0;
    m = 0.0;
    o = 0.0;
    u = 0.0;
    v = 0.0;
    vc = 0.0;
    vcm = 0.0;
    charge_before = 0.0;
    time_before = 0.0;
    steps = 0;
  end

  // DIFFERENTIAL MODE
  // Opamp:  du/dt = pole*(-a0*x - u), dv/dt = pole2*(u - v), both held at the swing limit
  // Node x: (c_in + c2)*dx/dt - c2*do/dt = i - (x - m)/r
  // Node o: (c_out + c2)*do/dt - c2*dx/dt = (v - o)/r_out + (x - m)/r
  // Node m: dm/dt = do/dt + ((x - m)/r - hold*(m - o)/r_hold)/c1
  // With an ideal output o takes the place of v, and node o drops out.
  function automatic real limited(input real level, input real slope_in);
    if ((level >= swing && slope_in > 0.0) || (level <= -swing && slope_in < 0.0))
      return 0.0;
    return slope_in;
  endfunction

  task automatic slope(input real i, input real xs, input real ms, input real os,
                       input real us, input real vs,
                       output real dx, output real dm, output real dout,
                       output real du, output real dv);
    real i_r;
    real i_hold;
    real into_x, into_o, node_x, node_o;
    i_r = (xs - ms) / r;
    i_hold = hold ? (ms - os) / r_hold : 0.0;
    if (r_out > 0.0) begin
      du = limited(us, pole * (-a0 * xs - us));
      dv = limited(vs, pole2 * (us - vs));
      into_x = i - i_r;
      into_o = (vs - os) / r_out + i_r;
      node_x = c_in + c2;
      node_o = c_out + c2;
      dx = (node_o * into_x + c2 * into_o) / (node_x * node_o - c2 * c2);
      dout = (c2 * into_x + node_x * into_o) / (node_x * node_o - c2 * c2);
    end else begin
      du = 0.0;
      dv = 0.0;
      dout = limited(os, pole * (-a0 * xs - os));
      dx = (i + c2 * dout - i_r) / (c_in + c2);
    end
    dm = dout + (i_r - i_hold) / c1;
  endtask

  always @(tick) begin
    real now, h, charge, i;
    real dx1, dm1, do1, du1, dv1, dx2, dm2, do2, du2, dv2;
    real dx3, dm3, do3, du3, dv3, dx4, dm4, do4, du4, dv4;
    now = $realtime * 1e-15;
    h = now - time_before;

    if (!powered) begin
      x = 0.0;
      m = 0.0;
      o = 0.0;
      u = 0.0;
      v = 0.0;
      vcm = 0.0;
    end else if (h > 0.0) begin
      // An up current leaves inp and enters inn, so the differential current
      // is -2 times the charge a side, averaged over the step.
      charge = pump_charge + pump_current * (now - pump_time);
      i = -2.0 * (charge - charge_before) / h;

      // fourth-order Runge-Kutta
      slope(i, x, m, o, u, v, dx1, dm1, do1, du1, dv1);
      slope(i, x + 0.5*h*dx1, m + 0.5*h*dm1, o + 0.5*h*do1, u + 0.5*h*du1, v + 0.5*h*dv1,
            dx2, dm2, do2, du2, dv2);
      slope(i, x + 0.5*h*dx2, m + 0.5*h*dm2, o + 0.5*h*do2, u + 0.5*h*du2, v + 0.5*h*dv2,
            dx3, dm3, do3, du3, dv3);
      slope(i, x + h*dx3, m + h*dm3, o + h*do3, u + h*du3, v + h*dv3, dx4, dm4, do4, du4, dv4);
      x = x + h / 6.0 * (dx1 + 2.0*dx2 + 2.0*dx3 + dx4);
      m = m + h / 6.0 * (dm1 + 2.0*dm2 + 2.0*dm3 + dm4);
      o = o + h / 6.0 * (do1 + 2.0*do2 + 2.0*do3 + do4);
      u = u + h / 6.0 * (du1 + 2.0*du2 + 2.0*du3 + du4);
      v = v + h / 6.0 * (dv1 + 2.0*dv2 + 2.0*dv3 + dv4);
      if (u > swing) u = swing;
      if (u < -swing) u = -swing;
      if (v > swing) v = swing;
      if (v < -swing) v = -swing;
      if (r_out == 0.0 && o > swing) o = swing;
      if (r_out == 0.0 && o < -swing) o = -swing;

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
