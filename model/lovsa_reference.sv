`timescale 1ps/1fs

module lovsa_reference (
  output logic ref_level,
  output logic sample,
  output logic pulse,
  output logic refclk,
  output real  rise_ps,
  output real  next_rise_ps
);

  import lovsa_params::*;

  real period_ps = 4000.0;
  real capture_delay_ps = 0.0;
  real next_edge_ps = 2000.0;
  bit  next_is_rise = 1;
  bit  running = 1;
  int  stop_level = -1;

  initial begin
    ref_level = 0;
    sample = 0;
    pulse = 0;
    refclk = 0;
    rise_ps = 0.0;
    next_rise_ps = next_edge_ps;
  end

  localparam int REF = 0, SAMPLE = 1, PULSE = 2, REFCLK = 3;

  // derived edges
  task automatic at(real delay_ps, int signal, logic value);
    fork
      automatic real wait_ps = delay_ps < 0.0 ? 0.0 : delay_ps;
      automatic int which = signal;
      automatic logic level = value;
      begin
        #(wait_ps);
        case (which)
          REF: ref_level = level;
          SAMPLE: sample = level;
          PULSE: pulse = level;
          default: refclk = level;
        endcase
      end
    join_none
  endtask

  function automatic real lead_ps(bit rise);
    real lead = 0.0;
    if (!rise && t_pulse_off_s < 0.0) lead = t_pulse_off_s * 1.0e12;
    return lead;
  endfunction

  function automatic void missing(real edge_ps);
    running = 0;
    lovsa_events::ref_missing_ps = edge_ps;
    lovsa_events::ref_period_ps = period_ps;
    lovsa_events::ref_stopped = 1;
    lovsa_events::ref_stops++;
  endfunction

  // commit every edge whose first derived event falls before the horizon
  task automatic commit(real horizon_ps);
    real now = $realtime;
    while (running && next_edge_ps + lead_ps(next_is_rise) <= horizon_ps) begin
      real edge_ps = next_edge_ps;
      if (next_is_rise) begin
        if (stop_level == 0) begin
          missing(edge_ps);
          break;
        end
        at(edge_ps - now, REF, 1'b1);
        at(edge_ps + t_sample_s * 1.0e12 - now, SAMPLE, 1'b1);
        at(edge_ps + t_pulse_on_s * 1.0e12 - now, PULSE, 1'b1);
        at(edge_ps + (t_refclk_s * 1.0e12 + capture_delay_ps) - now, REFCLK, 1'b1);
        rise_ps = edge_ps;
        if (stop_level == 1) begin
          next_edge_ps = edge_ps + period_ps / 2.0;
          next_is_rise = 0;
          next_rise_ps = edge_ps + period_ps;
          missing(next_edge_ps);
          break;
        end
      end else begin
        if (stop_level == 1) begin
          missing(edge_ps);
          break;
        end
        at(edge_ps - now, REF, 1'b0);
        at(edge_ps - now, SAMPLE, 1'b0);
        at(edge_ps + t_pulse_off_s * 1.0e12 - now, PULSE, 1'b0);
        at(edge_ps + (t_refclk_s * 1.0e12 + capture_delay_ps) - now, REFCLK, 1'b0);
      end
      next_edge_ps = edge_ps + period_ps / 2.0;
      next_is_rise = !next_is_rise;
      next_rise_ps = next_is_rise ? next_edge_ps : next_edge_ps + period_ps / 2.0;
    end
  endtask

  task automatic step();
    commit($realtime + step_ps);
  endtask

  // case commands
  task automatic stop(int level);
    stop_level = level;
    commit($realtime + step_ps);
  endtask

  // a reference stopped high must fall before it can rise again, so it rises half a period late
  task automatic start();
    real now = $realtime;
    if (running) return;
    stop_level = -1;
    running = 1;
    lovsa_events::ref_stopped = 0;
    if (!next_is_rise) begin
      at(0.0, REF, 1'b0);
      at(0.0, SAMPLE, 1'b0);
      at(t_pulse_off_s > 0.0 ? t_pulse_off_s * 1.0e12 : 0.0, PULSE, 1'b0);
      at(t_refclk_s * 1.0e12 + capture_delay_ps, REFCLK, 1'b0);
      next_edge_ps = now + period_ps / 2.0;
    end else begin
      next_edge_ps = now;
    end
    next_is_rise = 1;
    next_rise_ps = next_edge_ps;
    commit(now + step_ps);
  endtask

  task automatic step_phase(real shift_ps);
    next_edge_ps += shift_ps;
    next_rise_ps += shift_ps;
  endtask

  task automatic set_frequency(real hz);
    real old_ps = period_ps;
    period_ps = 1.0e12 / hz;
    next_edge_ps += (period_ps - old_ps) / 2.0;
    next_rise_ps = next_is_rise ? next_edge_ps : next_edge_ps + period_ps / 2.0;
  endtask

  task automatic set_capture_delay(real delay_ps);
    capture_delay_ps = delay_ps;
  endtask

endmodule
