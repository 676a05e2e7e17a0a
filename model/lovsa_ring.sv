`timescale 1ps/1fs

module lovsa_ring #(
  parameter int  EDGES = 64
) (
  input  logic [5:0] band,
  input  real        vtune,
  input  real        vdd,
  input  real        fine_bow,
  input  real        fixed_hz,
  input  real        rail_dv,
  input  real        krail_hz_per_v,
  output int         rises,
  output real        freq_hz,
  output real        edge_ps [EDGES],
  output int         edges
);

  import lovsa_params::*;

  // phase in ring cycles, an n1 rising edge at every integer
  real phase = 0.0;
  real last_freq_hz = 0.0;
  bit  init_pending = 0;
  real init_u = 0.0;
  real init_rise_ps = 0.0;

  initial begin
    rises = 0;
    freq_hz = 0.0;
    edges = 0;
    foreach (edge_ps[i]) edge_ps[i] = -1.0e30;
  end

  // rises counts the n1 rising edges as they happen
  task automatic at(real delay_ps);
    fork
      automatic real wait_ps = delay_ps < 0.0 ? 0.0 : delay_ps;
      begin #(wait_ps) rises++; end
    join_none
  endtask

  ring_line_t line;
  bit line_valid = 0;

  function automatic real frequency();
    if (fixed_hz != 0.0) return fixed_hz;
    if (!line_valid || band != line.band || fine_bow != line.bow || vtune < line.v_low || vtune >= line.v_high) begin
      line = ring_line(band, vtune, fine_bow);
      line_valid = 1;
    end
    return line_frequency(line, vtune, vdd) + krail_hz_per_v * rail_dv;
  endfunction

  // the phase moves one step ahead, so every edge inside the step is scheduled before it is due
  real next_edge = 1.0;
  real step_rate_hz = 0.0;
  real step_end_ps = 0.0;
  bit  restart = 1;

  task automatic emit(real edge_time);
    at(edge_time - $realtime);
    edge_ps[edges % EDGES] = edge_time;
    edges++;
    next_edge += 1.0;
  endtask

  task automatic step();
    automatic real now = $realtime;
    automatic real f = frequency();
    real advance, next_phase;

    if (restart) begin
      last_freq_hz = f;
      restart = 0;
    end
    if (init_pending) begin
      phase = $floor(phase) + frac(-init_u - f * (init_rise_ps - now) * 1.0e-12);
      next_edge = $floor(phase) + 1.0;
      init_pending = 0;
    end

    // an edge that a band correction carried into the past is given at once
    while (next_edge <= phase) emit(now);

    advance = step_ps * 1.0e-12 * (1.5 * f - 0.5 * last_freq_hz);
    next_phase = phase + advance;
    while (next_edge <= next_phase) emit(now + step_ps * (next_edge - phase) / advance);

    phase = next_phase;
    step_rate_hz = advance / (step_ps * 1.0e-12);
    step_end_ps = now + step_ps;
    last_freq_hz = f;
    freq_hz = f;
  endtask

  // a band change inside a step corrects the phase that the step ran ahead with the old band
  always @(band) if (step_end_ps > $realtime) begin
    automatic real f = frequency();
    phase += (f - step_rate_hz) * (step_end_ps - $realtime) * 1.0e-12;
    step_rate_hz = f;
    restart = 1;
  end

  function automatic real frac(real x);
    return x - $floor(x);
  endfunction

  // next n1 rising edge u ring periods after the reference edge at rise_ps
  task automatic set_phase(real u, real rise);
    init_u = u;
    init_rise_ps = rise;
    init_pending = 1;
  endtask

endmodule
