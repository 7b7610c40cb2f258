// Divider chain of 2/3 cells, N = 16 + p, counted on the ring phase.
`timescale 1fs/1fs
module divider_model (
  input  logic [3:0] p,
  input  logic       rst,           // high holds the chain; its release restarts it
  input  real        phase,         // ring output cycles
  input  real        phase_time,    // s
  input  real        phase_before,
  input  real        time_before,
  input  int         ring_steps,
  output logic       fb             // CML feedback, rising edge ends the division
);

  real restart;                     // ring cycles from release to the first edge
  real delay;                       // s, from the ring edge to the feedback edge
  real slip_at;                     // s
  int  slip_cycles;

  real next_edge;                   // phase of the next feedback edge
  bit  running;
  bit  slipped;
  int  modulus;

  initial begin
    restart = model_params::get("div_restart_cycles");
    delay   = model_params::get("div_delay_ps") * 1e-12;
    slip_at     = model_params::plusarg("slip_at_us", -1.0) * 1e-6;
    slip_cycles = int'(model_params::plusarg("slip_cycles", 1.0));
    fb = 0;
    running = 0;
    slipped = 0;
    next_edge = 0.0;
  end

  // RESET
  // After the release the first division cycle is always 16, and the rising
  // feedback edge comes 8 input cycles after its end, so the first edge is
  // restart cycles after the release whatever N is.
  always @(posedge rst) begin
    running = 0;
    fb = 0;
  end

  always @(negedge rst) begin
    running = 1;
    next_edge = phase + restart;
  end

  // EDGES
  // Each crossing of next_edge is placed by interpolation within the ring's
  // step and sent out delay later. p is taken at the end of every division.
  always @(ring_steps) begin
    real crossing;
    real wait_fs;
    real high_fs;
    if (running && slip_at >= 0.0 && !slipped && phase_time >= slip_at) begin
      // forced slip: whole output cycles swallowed
      next_edge = next_edge + slip_cycles * (16 + p);
      slipped = 1;
    end
    while (running && phase >= next_edge) begin
      crossing = time_before + (next_edge - phase_before) / (phase - phase_before)
                 * (phase_time - time_before);
      modulus = 16 + p;
      wait_fs = (crossing + delay) * 1e15 - $realtime;
      high_fs = 0.5 * modulus / ((phase - phase_before) / (phase_time - time_before)) * 1e15;
      fork
        feedback_pulse(wait_fs, high_fs);
      join_none
      next_edge = next_edge + modulus;
    end
  end

  task automatic feedback_pulse(input real wait_fs, input real high_fs);
    #(wait_fs > 0.0 ? wait_fs : 0.0);
    if (running) fb = 1;
    #(high_fs);
    fb = 0;
  endtask

endmodule
