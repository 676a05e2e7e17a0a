`timescale 1ps/1fs

module lovsa_prescaler (
  input  int         rises,
  input  int         slip_total,
  input  real        jitter_ps,
  output logic [3:0] stage
);

  import lovsa_params::*;

  logic [3:0] value = 4'd0;
  int  slip_done = 0;
  real last_rise_ps = 0.0;
  real period_ps = 0.0;
  longint unsigned random_state;

  initial begin
    stage = 4'd0;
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

  // the bits that change are set in time order by one process
  task automatic count();
    logic [3:0] next_value = value + 4'd1;
    real delay [4];
    int order [4];
    int changed = 0;
    for (int k = 0; k < 4; k++)
      if (next_value[k] != value[k]) begin
        delay[changed] = t_stage_s[k] * 1.0e12;
        if (jitter_ps != 0.0) delay[changed] += jitter_ps * uniform();
        if (delay[changed] < 0.0) delay[changed] = 0.0;
        order[changed] = k;
        for (int i = changed; i > 0 && delay[i] < delay[i - 1]; i--) begin
          real d = delay[i];
          int o = order[i];
          delay[i] = delay[i - 1];
          order[i] = order[i - 1];
          delay[i - 1] = d;
          order[i - 1] = o;
        end
        changed++;
      end
    value = next_value;
    fork
      automatic real wait_ps [4] = delay;
      automatic int bit_order [4] = order;
      automatic int bits = changed;
      automatic logic [3:0] target = next_value;
      begin
        real elapsed = 0.0;
        for (int i = 0; i < bits; i++) begin
          if (wait_ps[i] > elapsed) #(wait_ps[i] - elapsed);
          elapsed = wait_ps[i];
          stage[bit_order[i]] = target[bit_order[i]];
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
