`timescale 1ns / 1ps

module lovsa_handover_edge_tb;
  import lovsa_pkg::*;

  // ideal ring counted on a grid of 1/256 cycle a reference cycle: 8082 at band 37 and code 85,
  // 82 a band and 138 from code 85 to 426, as in the smoke test
  function automatic real ring_rate(input logic [5:0] band, input logic [8:0] code);
    return (8082.0 + 82.0 * (real'(band) - 37.0) + 138.0 * (real'(code) - 85.0) / 341.0) / 256.0;
  endfunction

  int channels[3] = '{24, 28, 32};
  int errors[15] = '{-16, -12, -8, -4, -3, -2, -1, 0, 1, 2, 3, 4, 8, 12, 16};
  localparam int CYCLE_LIMIT = 4000;
  localparam logic [9:0] OPEN_CYCLE = 10'(FORCE_SETTLE + COUNT_LAG);
  localparam logic [9:0] CLOSE_CYCLE = 10'(FORCE_SETTLE + COUNT_LAG + LONG_COUNT);

  logic        clock = 1'b0;
  logic        reset_n = 1'b0;
  logic        run = 1'b0;
  logic [5:0]  ndiv = 6'd32;
  logic [15:0] ring_count = '0;
  state_t      state;
  logic [5:0]  band;
  logic [7:0]  trim;
  logic [8:0]  fcode;
  logic        tune_force, pump_en, lock, trim_valid, handover_go;
  logic        cond_prescaler_ok, cond_ring_ok, relock_keep_trim, lol_event, unreachable_event;
  logic [7:0]  count_error;
  logic [12:0] speed;

  lovsa_sequencer dut (
    .clock, .reset_n, .run, .ndiv, .n_accepted(1'b0), .relock_request(1'b0), .ref_lost(1'b0),
    .ring_count, .state, .band, .trim, .fcode, .tune_force, .pump_en, .lock, .trim_valid, .handover_go,
    .cond_prescaler_ok, .cond_ring_ok, .relock_keep_trim, .lol_event, .unreachable_event,
    .count_error, .speed
  );

  always #2 clock = ~clock;

  // The count moves between rising edges. The first handover window is placed by hand: its opening
  // sample is set to the wanted phase and the ring then runs at exactly N + error/256 cycles a cycle.
  real    phase;
  real    forced_rate;
  bit     placed;
  bit     decided;
  entry_t decision;
  logic   decided_ring, decided_edges;
  logic [3:0] opening;

  task automatic run_case(input int n, input int error, input int wanted);
    int cycles = 0;
    ndiv        = 6'(n);
    phase       = 0.5;
    ring_count  = '0;
    placed      = 1'b0;
    decided     = 1'b0;
    forced_rate = real'(n) + real'(error) / 256.0;
    reset_n     = 1'b0;
    run         = 1'b0;
    repeat (2) @(negedge clock);
    reset_n = 1'b1;
    run     = 1'b1;

    while (!decided && cycles < CYCLE_LIMIT) begin
      @(negedge clock);
      cycles++;
      if (!placed && state == STATE_HANDOVER && dut.job == JOB_NONE && dut.cycle == OPEN_CYCLE) begin
        phase  = 16.0 * $floor(phase / 16.0) + 16.0 + real'(wanted) + 0.5;
        placed = 1'b1;
      end else if (placed) begin
        phase += forced_rate;
      end else begin
        phase += ring_rate(band, fcode);
      end
      ring_count = 16'(longint'($floor(phase)));
      #0.5;
      if (placed && state == STATE_HANDOVER && dut.cycle == OPEN_CYCLE + 10'd1) opening = dut.window_start[3:0];
      if (placed && state == STATE_HANDOVER && dut.cycle == CLOSE_CYCLE) begin
        decided       = 1'b1;
        decision      = dut.entry;
        decided_ring  = dut.cond_ring_now;
        decided_edges = dut.cond_prescaler_now;
      end
    end

    if (!decided)
      $display("handover_case n=%0d error=%0d phase=%0d opening=none ring=none edges=none entry=none", n,
               error, wanted);
    else
      $display("handover_case n=%0d error=%0d phase=%0d opening=%0d ring=%0d edges=%0d entry=%s", n, error,
               wanted, opening, decided_ring, decided_edges, decision.name());
  endtask

  initial begin
    foreach (channels[i])
      foreach (errors[j])
        for (int p = 0; p < 16; p++) run_case(channels[i], errors[j], p);
    $display("handover_cases_done");
    $finish;
  end

endmodule
