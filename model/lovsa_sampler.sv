`timescale 1ps/1fs

module lovsa_sampler #(
  parameter int EDGES = 64
) (
  input  logic sample,
  input  real  rise_ps,
  input  real  freq_hz,
  input  real  edge_ps [EDGES],
  input  int   edges,
  output real  hold_v,
  output int   samples,
  output real  sampled_rise_ps
);

  import lovsa_params::*;

  initial begin
    hold_v = 0.0;
    samples = 0;
    sampled_rise_ps = -1.0;
  end

  // u is taken from the known ring edge nearest the reference edge, wrapped into [-0.5, 0.5)
  always @(posedge sample) if (edges > 0) begin
    automatic real nearest = edge_ps[(edges + EDGES - 1) % EDGES];
    real u;
    for (int i = 1; i <= EDGES && i <= edges; i++) begin
      automatic real candidate = edge_ps[(edges - i + EDGES) % EDGES];
      if (magnitude(candidate - rise_ps) < magnitude(nearest - rise_ps)) nearest = candidate;
      if (candidate < rise_ps) break;
    end
    u = (nearest - rise_ps) * 1.0e-12 * freq_hz;
    u = u - $floor(u + 0.5);
    hold_v = held(freq_hz, u);
    sampled_rise_ps = rise_ps;
    samples++;
  end

endmodule
