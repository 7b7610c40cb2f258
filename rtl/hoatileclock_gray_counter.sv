// Edge counter in a counted clock domain, read out in Gray code.
module hoatileclock_gray_counter #(
  parameter int WIDTH = 4
) (
  input  logic             clk,
  input  logic             arst_n,
  output logic [WIDTH-1:0] gray
);

  logic             rst_n;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  // The counted clock is stopped while the ring is off, so the reset must act
  // without it and is released only once the clock runs.
  hoatileclock_reset_sync u_reset (
    .clk    (clk),
    .arst_n (arst_n),
    .rst_n  (rst_n)
  );

  assign count_next = count + 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
