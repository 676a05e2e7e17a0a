module lovsa_gray_counters
  import lovsa_pkg::*;
(
  input  logic       stage3,
  input  logic       reset_n,
  output logic [7:0] gray_rise,
  output logic [7:0] gray_fall
);

  always_ff @(posedge stage3 or negedge reset_n)
    if (!reset_n) gray_rise <= '0;
    else          gray_rise <= binary_to_gray(gray_to_binary(gray_rise) + 8'd1);

  always_ff @(negedge stage3 or negedge reset_n)
    if (!reset_n) gray_fall <= '0;
    else          gray_fall <= binary_to_gray(gray_to_binary(gray_fall) + 8'd1);

endmodule
