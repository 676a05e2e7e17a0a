module lovsa_divider #(
  parameter int unsigned NUMERATOR_BITS   = 30,
  parameter int unsigned DENOMINATOR_BITS = 24,
  parameter int unsigned QUOTIENT_BITS    = 10
) (
  input  logic                        clock,
  input  logic                        reset_n,
  input  logic                        start,
  input  logic [NUMERATOR_BITS-1:0]   numerator,
  input  logic [DENOMINATOR_BITS-1:0] denominator,
  output logic                        done,
  output logic [QUOTIENT_BITS-1:0]    quotient,
  output logic                        overflow
);

  // round(n / d) = floor((2n + d) / 2d), one quotient bit a cycle
  localparam int unsigned DIVIDEND_BITS = NUMERATOR_BITS + 2;
  localparam int unsigned DIVISOR_BITS  = DENOMINATOR_BITS + QUOTIENT_BITS + 1;
  localparam int unsigned WIDTH = DIVIDEND_BITS > DIVISOR_BITS ? DIVIDEND_BITS : DIVISOR_BITS;
  localparam int unsigned COUNT_BITS = $clog2(QUOTIENT_BITS + 1);

  logic [WIDTH-1:0] dividend, divisor, remainder, shifted;
  logic [COUNT_BITS-1:0] bits_left;
  logic [QUOTIENT_BITS-1:0] bits;

  assign dividend = (WIDTH'(numerator) << 1) + WIDTH'(denominator);
  assign divisor  = WIDTH'(denominator) << 1;
  assign quotient = overflow ? '1 : bits;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      remainder <= '0;
      shifted   <= '0;
      bits_left <= '0;
      bits      <= '0;
      overflow  <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= dividend;
        shifted   <= divisor << (QUOTIENT_BITS - 1);
        bits_left <= COUNT_BITS'(QUOTIENT_BITS);
        bits      <= '0;
        overflow  <= dividend >= (divisor << QUOTIENT_BITS);
      end else if (bits_left != 0) begin
        if (remainder >= shifted) begin
          remainder <= remainder - shifted;
          bits      <= {bits[QUOTIENT_BITS-2:0], 1'b1};
        end else begin
          bits      <= {bits[QUOTIENT_BITS-2:0], 1'b0};
        end
        shifted   <= shifted >> 1;
        bits_left <= bits_left - 1'b1;
        done      <= bits_left == 1;
      end
    end

endmodule
