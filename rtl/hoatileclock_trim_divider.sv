// Pump code of the gain trim, round(A*N*W/(512*D)) clamped to 1..31.
module hoatileclock_trim_divider (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [9:0]  trim_a,
  input  logic [4:0]  n,
  input  logic        wide,       // trim window of 1024 cycles, else 512
  input  logic [11:0] d,          // at least 1
  output logic        done,
  output logic [4:0]  code
);

  logic [14:0] product;
  logic [17:0] numerator;
  logic [17:0] denominator;
  logic [17:0] remainder;
  logic [12:0] divisor;
  logic [4:1]  quotient;
  logic [2:0]  step;
  logic        busy;
  logic [17:0] trial;

  // Rounding is done by dividing 2*A*N*W/512 + D by 2*D.
  // A*N is registered to keep the multiplier out of the start cycle, and is
  // settled by then because n and trim_a are steady through the trim windows.
  assign numerator   = (wide ? {1'b0, product, 2'b00} : {2'b00, product, 1'b0}) + {6'b0, d};
  assign denominator = {d, 1'b0, 5'b00000};
  assign trial       = {5'b0, divisor} << step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      product <= '0;
    end else begin
      product <= trim_a * n;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      step      <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
      code      <= 5'd1;
    end else begin
      done <= 1'b0;

      if (start) begin
        divisor  <= {d, 1'b0};
        quotient <= '0;
        step     <= 3'd4;
        if (numerator >= denominator) begin
          code <= 5'd31;
          done <= 1'b1;
        end else begin
          remainder <= numerator;
          busy      <= 1'b1;
        end
      end else if (busy) begin
        if (remainder >= trial) begin
          remainder <= remainder - trial;
          if (step != 3'd0) begin
            quotient[step] <= 1'b1;
          end
        end
        if (step == 3'd0) begin
          busy <= 1'b0;
          done <= 1'b1;
          if (quotient[4:1] == 4'd0 && remainder < trial) begin
            code <= 5'd1;
          end else begin
            code <= {quotient[4:1], remainder >= trial};
          end
        end else begin
          step <= step - 1'b1;
        end
      end
    end
  end

endmodule
