`timescale 1ps/1fs

module lovsa_dac (
  input  logic       ready,
  input  logic [8:0] fcode,
  output real        vforce
);

  initial vforce = 0.0;

  always @(fcode, ready) if (ready) vforce = lovsa_params::dac_voltage(fcode);

endmodule
