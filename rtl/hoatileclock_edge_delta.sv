// Edges counted in another domain since the previous reference cycle.
module hoatileclock_edge_delta #(
  parameter int WIDTH = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] delta
);

  logic [WIDTH-1:0] gray_ref;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] last;

  hoatileclock_sync #(.WIDTH(WIDTH)) u_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (gray),
    .q     (gray_ref)
  );

  // GRAY TO BINARY
  always_comb begin
    for (int i = 0; i < WIDTH; i++) begin
      binary[i] = ^(gray_ref >> i);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last <= '0;
    end else begin
      last <= binary;
    end
  end

  assign delta = binary - last;

endmodule
