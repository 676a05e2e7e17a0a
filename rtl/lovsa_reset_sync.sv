module lovsa_reset_sync #(
  parameter bit FALLING_EDGE = 1'b0
) (
  input  logic clock,
  input  logic rst_n,
  output logic reset_n
);

  logic [1:0] chain;

  generate
    if (FALLING_EDGE) begin : falling
      always_ff @(negedge clock or negedge rst_n)
        if (!rst_n) chain <= 2'b00;
        else        chain <= {chain[0], 1'b1};
    end else begin : rising
      always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) chain <= 2'b00;
        else        chain <= {chain[0], 1'b1};
    end
  endgenerate

  assign reset_n = chain[1];

endmodule
