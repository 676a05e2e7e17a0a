`timescale 1ps/1fs

module lovsa_pump (
  input  logic       pulse,
  input  logic       pump_en,
  input  logic [7:0] trim,
  input  real        hold_v,
  input  int         samples,
  output real        charge_c,
  output real        current_a,
  output real        mark_ps
);

  import lovsa_params::*;

  initial begin
    charge_c = 0.0;
    current_a = 0.0;
    mark_ps = 0.0;
  end

  // charge is kept exact at every change of the current, and the filter reads it between changes
  always @(pulse, pump_en, trim, samples) begin
    automatic real now = $realtime;
    charge_c += current_a * (now - mark_ps) * 1.0e-12;
    mark_ps = now;
    current_a = (pulse && pump_en) ? pump_current(trim, hold_v) : 0.0;
  end

endmodule
