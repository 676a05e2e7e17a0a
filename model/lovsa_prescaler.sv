`timescale 1ps/1fs

module lovsa_prescaler (
  input  int         rises,
  input  int         slip_total,
  input  real        jitter_ps,
  output logic [3:0] stage,
  output logic [3:1] stage_copy
);

  import lovsa_params::*;

  logic [3:0] value = 4'd0;
  int  slip_done = 0;
  real last_rise_ps = 0.0;
  real period_ps = 0.0;
  longint unsigned random_state;

  initial begin
    stage = 4'd0;
    stage_copy = 3'd0;
    reseed(1);
  end

  task automatic reseed(longint unsigned seed);
    random_state = seed * 64'h9e3779b97f4a7c15 + 64'd1;
  endtask

  // uniform in [-0.5, 0.5), xorshift64*
  function automatic real uniform();
    longint unsigned product;
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    product = random_state * 64'h2545f4914f6cdd1d;
    return real'(product >> 11) / 9007199254740992.0 - 0.5;
  endfunction

  function automatic real jittered(real delay_ps);
    real value = delay_ps;
    if (jitter_ps != 0.0) value += jitter_ps * uniform();
    return value < 0.0 ? 0.0 : value;
  endfunction

  // The bits that change are set in time order by one process, outputs 0 to 3 being the stage bits
  // and 4 to 6 the copies of stages 1 to 3. A copy follows the rising edge of the stage below it by
  // that stage's own step of the ripple, taken as the delay of its flip-flop.
  task automatic count();
    logic [3:0] next_value = value + 4'd1;
    real delay [7];
    int order [7];
    logic level [7];
    real stage_ps [4];
    int changed = 0;
    for (int k = 0; k < 4; k++)
      if (next_value[k] != value[k]) begin
        stage_ps[k] = jittered(t_stage_s[k] * 1.0e12);
        delay[changed] = stage_ps[k];
        order[changed] = k;
        level[changed] = next_value[k];
        changed++;
        if (k < 3 && next_value[k]) begin
          delay[changed] = stage_ps[k] + jittered((t_stage_s[k + 1] - t_stage_s[k]) * 1.0e12);
          order[changed] = k + 4;
          level[changed] = !next_value[k + 1];
          changed++;
        end
      end
    for (int j = 1; j < changed; j++)
      for (int i = j; i > 0 && delay[i] < delay[i - 1]; i--) begin
        real d = delay[i];
        int o = order[i];
        logic l = level[i];
        delay[i] = delay[i - 1];
        order[i] = order[i - 1];
        level[i] = level[i - 1];
        delay[i - 1] = d;
        order[i - 1] = o;
        level[i - 1] = l;
      end
    value = next_value;
    fork
      automatic real wait_ps [7] = delay;
      automatic int outputs [7] = order;
      automatic logic levels [7] = level;
      automatic int total = changed;
      begin
        real elapsed = 0.0;
        for (int i = 0; i < total; i++) begin
          if (wait_ps[i] > elapsed) #(wait_ps[i] - elapsed);
          elapsed = wait_ps[i];
          if (outputs[i] < 4) stage[outputs[i]] = levels[i];
          else                stage_copy[outputs[i] - 3] = levels[i];
        end
      end
    join_none
  endtask

  // stage_jitter_ps is the peak-to-peak width of the uniform jitter
  // a slipped cycle is counted halfway between ring edges, and a negative slip swallows an edge
  always @(rises) begin
    automatic real now = $realtime;
    if (last_rise_ps > 0.0) period_ps = now - last_rise_ps;
    last_rise_ps = now;
    if (slip_done > slip_total) slip_done--;
    else begin
      count();
      if (slip_done < slip_total && period_ps > 0.0) begin
        slip_done++;
        fork
          begin #(period_ps / 2.0) count(); end
        join_none
      end
    end
  end

endmodule
