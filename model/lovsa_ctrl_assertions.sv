`timescale 1ps/1fs

module lovsa_ctrl_assertions (
  input logic       refclk,
  input logic       rst_n,
  input logic [2:0] state,
  input logic       trim_valid,
  input logic       handover_go,
  input logic       cond_prescaler_ok,
  input logic       cond_ring_ok,
  input logic       relock_keep_trim,
  input logic       ref_lost,
  input logic       lock,
  input logic       pump_en,
  input logic       tune_force
);

  localparam logic [2:0] IDLE = 3'd0, START = 3'd1, SEARCH = 3'd2, TRIM = 3'd3, UNREACHABLE = 3'd7;

  bit handed_over = 0;
  logic [2:0] last_state = IDLE;

  // handover only on both conditions
  always @(posedge refclk)
    if (rst_n && handover_go && !(cond_prescaler_ok && cond_ring_ok))
      lovsa_events::assertion($sformatf("handover_go with cond_prescaler_ok=%0d cond_ring_ok=%0d",
                                        cond_prescaler_ok, cond_ring_ok));

  // relock keeps the trim only when it is valid
  always @(posedge refclk)
    if (rst_n && relock_keep_trim && !trim_valid)
      lovsa_events::assertion("relock_keep_trim while trim_valid is low");

  // a restart of the sequence clears the handover record
  always @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      handed_over <= 0;
      last_state <= IDLE;
    end else begin
      last_state <= state;
      if (handover_go) handed_over <= 1;
      else if (relock_keep_trim) handed_over <= 0;
      else if (state != last_state && (state == IDLE || state == START || state == SEARCH
                                       || state == TRIM || state == UNREACHABLE))
        handed_over <= 0;
    end
  end

  always @(posedge lock)
    if (!handed_over) lovsa_events::assertion("lock rose with no handover_go since the sequence restarted");

  // the delay lets a change of several outputs in one time step settle before the check
  always @(pump_en, tune_force) begin
    #(0.001);
    if (pump_en && tune_force) lovsa_events::assertion("pump_en and tune_force both high");
  end

  // the reference-loss gate holds the pump and lock low
  always @(ref_lost, pump_en, lock) begin
    #(0.001);
    if (ref_lost && pump_en) lovsa_events::assertion("pump_en high while ref_lost");
    if (ref_lost && lock) lovsa_events::assertion("lock high while ref_lost");
  end

  // lock low within three reference periods of the first missing reference edge
  always @(lovsa_events::ref_stops) begin
    automatic int stop = lovsa_events::ref_stops;
    automatic real deadline = lovsa_events::ref_missing_ps + 3.0 * lovsa_events::ref_period_ps;
    if (deadline > $realtime) #(deadline - $realtime);
    if (lovsa_events::ref_stopped && lovsa_events::ref_stops == stop && lock)
      lovsa_events::assertion($sformatf("lock still high three reference periods after the edge missing at %.3f ns",
                                        lovsa_events::ref_missing_ps / 1000.0));
  end

  always @(posedge lock)
    if (lovsa_events::ref_stopped
        && $realtime > lovsa_events::ref_missing_ps + 3.0 * lovsa_events::ref_period_ps)
      lovsa_events::assertion("lock rose while the reference is stopped");

endmodule

bind lovsa_ctrl lovsa_ctrl_assertions assertions (.*);
