`timescale 1ps / 1ps

// Reset test of the control logic with the counted clock stopped.
module reset_tb;

  localparam int OUTPUTS = 16;

  logic        ref_clk   = 1'b0;
  logic        rst_n;
  logic        q         = 1'b0;
  logic        q_run     = 1'b0;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_addr  = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic        bias_en, ring_en, pfd_en, frc_up, frc_dn, hold;
  logic [3:0]  band, p;
  logic [4:0]  code;
  logic        div_rst, tspc_rst_n, clk_en, locked, cal_fail;

  always #4000 ref_clk = !ref_clk;

  // Counted clock near 60 MHz, unrelated to the reference
  always #8333 if (q_run) q = !q;

  hoatileclock_ctrl dut (
    .ref_clk, .rst_n, .q, .qb(!q), .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .bias_en, .ring_en, .pfd_en, .frc_up, .frc_dn, .hold, .band, .code, .p,
    .div_rst, .tspc_rst_n, .clk_en, .locked, .cal_fail
  );

  // UNKNOWN OUTPUTS
  bit [OUTPUTS-1:0] unknown = '0;
  int               edges_checked = 0;

  always @(posedge ref_clk) begin
    edges_checked++;
    unknown[0]  |= $isunknown(reg_rdata);
    unknown[1]  |= $isunknown(bias_en);
    unknown[2]  |= $isunknown(ring_en);
    unknown[3]  |= $isunknown(pfd_en);
    unknown[4]  |= $isunknown(frc_up);
    unknown[5]  |= $isunknown(frc_dn);
    unknown[6]  |= $isunknown(hold);
    unknown[7]  |= $isunknown(band);
    unknown[8]  |= $isunknown(code);
    unknown[9]  |= $isunknown(p);
    unknown[10] |= $isunknown(div_rst);
    unknown[11] |= $isunknown(tspc_rst_n);
    unknown[12] |= $isunknown(clk_en);
    unknown[13] |= $isunknown(locked);
    unknown[14] |= $isunknown(cal_fail);
    unknown[15] |= $isunknown(dut.u_seq.state);
  end

  // Every address is read in turn, so each read path is checked.
  always @(negedge ref_clk) if (!reg_write) reg_addr <= reg_addr + 5'd1;

  // ACTIVITY
  bit       bias_rose = 1'b0;
  bit       ring_rose = 1'b0;
  int       band_moves = 0;
  logic [3:0] band_last = 4'd8;

  always @(posedge ref_clk) begin
    if (bias_en === 1'b1) bias_rose = 1'b1;
    if (ring_en === 1'b1) ring_rose = 1'b1;
    if (q_run && band !== band_last) band_moves++;
    band_last = band;
  end

  task automatic write(input logic [4:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  // Reset with the counted clock stopped, release, run stopped, then start it.
  task automatic reset_episode(input int run_cycles);
    q_run = 1'b0;
    rst_n = 1'b0;
    repeat (20) @(posedge ref_clk);
    #1000 rst_n = 1'b1;
    repeat (20) @(posedge ref_clk);
    write(5'h01, 16'd13);
    write(5'h00, 16'h0005);
    repeat (300) @(posedge ref_clk);
    #1700 q_run = 1'b1;
    repeat (run_cycles) @(posedge ref_clk);
  endtask

  string names [OUTPUTS] = '{"reg_rdata", "bias_en", "ring_en", "pfd_en", "frc_up", "frc_dn",
                             "hold", "band", "code", "p", "div_rst", "tspc_rst_n", "clk_en",
                             "locked", "cal_fail", "state"};

  // The first assertion comes after time zero, so that every flop sees the edge.
  initial begin
    #1 rst_n = 1'b0;
    reset_episode(1500);
    reset_episode(800);

    for (int i = 0; i < OUTPUTS; i++) begin
      if (unknown[i]) $display("unknown after reset: %s", names[i]);
    end
    $display("reference edges checked: %0d", edges_checked);
    $display("activity: bias %0d, ring %0d, band moves %0d", bias_rose, ring_rose, band_moves);
    if (!bias_rose || !ring_rose || band_moves == 0) begin
      $display("activity check failed: the sequencer did not start");
    end else begin
      $display("activity check passed");
    end
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
