// Register block of the hoatileclock control logic.
module hoatileclock_regs #(
  parameter logic [9:0] A_DEFAULT = 10'd35
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        reg_write,
  input  logic [4:0]  reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] reg_wdata,    // bits 14:10 are never stored
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0] reg_rdata,

  output logic        run,
  output logic        clk_en,
  output logic        recal,        // one cycle after the write
  output logic        hop,          // one cycle after the write, with setting updated
  output logic [3:0]  setting,
  output logic [9:0]  trim_a,
  output logic [9:0]  entry,        // TABLE[setting]: valid, code, band

  input  logic        table_write,
  input  logic [3:0]  table_index,
  input  logic [9:0]  table_data,

  input  logic        locked,
  input  logic        cal_fail,
  input  logic        busy,
  input  logic        slip_event,
  input  logic [1:0]  retries,
  input  logic [4:0]  state,
  input  logic [15:0] trim_d
);

  // ADDRESSES
  localparam logic [4:0] ADDR_CONTROL = 5'h00;
  localparam logic [4:0] ADDR_SETTING = 5'h01;
  localparam logic [4:0] ADDR_TRIM    = 5'h02;
  localparam logic [4:0] ADDR_STATUS  = 5'h03;
  localparam logic [4:0] ADDR_TRIM_D  = 5'h04;

  logic [15:0][9:0] table_q;      // valid, code[4:0], band[3:0]
  logic             slip;

  logic write_control;
  logic write_setting;
  logic write_trim;
  logic write_table;

  assign write_control = reg_write && reg_addr == ADDR_CONTROL;
  assign write_setting = reg_write && reg_addr == ADDR_SETTING;
  assign write_trim    = reg_write && reg_addr == ADDR_TRIM;
  assign write_table   = reg_write && reg_addr[4];

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run     <= 1'b0;
      clk_en  <= 1'b0;
      recal   <= 1'b0;
      hop     <= 1'b0;
      setting <= 4'd15;
      trim_a  <= A_DEFAULT;
      slip    <= 1'b0;
      table_q <= '0;
    end else begin
      recal <= write_control && reg_wdata[1];
      hop   <= write_setting;

      if (write_control) begin
        run    <= reg_wdata[0];
        clk_en <= reg_wdata[2];
      end
      if (write_setting) begin
        setting <= reg_wdata[3:0];
      end
      if (write_trim) begin
        trim_a <= reg_wdata[9:0];
      end

      // A slip in the same cycle as the clearing write stays flagged.
      if (slip_event) begin
        slip <= 1'b1;
      end else if (write_control) begin
        slip <= 1'b0;
      end

      // A calibration result overrides a table write in the same cycle.
      if (write_table) begin
        table_q[reg_addr[3:0]] <= {reg_wdata[15], reg_wdata[8:4], reg_wdata[3:0]};
      end
      if (table_write) begin
        table_q[table_index] <= table_data;
      end
    end
  end

  logic [9:0] table_read;

  assign entry      = table_q[setting];
  assign table_read = table_q[reg_addr[3:0]];

  // READS
  logic [15:0] table_word;
  logic [15:0] register_word;

  assign table_word = {table_read[9], 6'b0, table_read[8:0]};

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL: register_word = {13'b0, clk_en, 1'b0, run};
      ADDR_SETTING: register_word = {12'b0, setting};
      ADDR_TRIM:    register_word = {6'b0, trim_a};
      ADDR_STATUS:  register_word = {5'b0, state, retries, slip, busy, cal_fail, locked};
      ADDR_TRIM_D:  register_word = trim_d;
      default:      register_word = '0;
    endcase
  end

  assign reg_rdata = reg_addr[4] ? table_word : register_word;

endmodule
