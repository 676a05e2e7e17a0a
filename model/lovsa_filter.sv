`timescale 1ps/1fs

module lovsa_filter (
  input  real  charge_c,
  input  real  current_a,
  input  real  mark_ps,
  input  logic tune_force,
  input  real  vforce,
  output real  vtune,
  output real  vc1
);

  import lovsa_params::*;

  typedef real matrix_t [4][4];

  // state (vtune, vc1) and inputs (pump current, force voltage), one exact step each for force off and on
  real transition [2][2][2];
  real gain [2][2][2];
  bit  ready = 0;
  real x_tune = 0.0;
  real x_c1 = 0.0;
  real last_charge_c = 0.0;
  bit  init_pending = 0;
  real init_v = 0.0;

  initial begin
    vtune = 0.0;
    vc1 = 0.0;
  end

  function automatic matrix_t multiply(matrix_t a, matrix_t b);
    matrix_t c;
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++) begin
        c[i][j] = 0.0;
        for (int k = 0; k < 4; k++) c[i][j] += a[i][k] * b[k][j];
      end
    return c;
  endfunction

  // scaling and squaring with a Taylor series
  function automatic matrix_t exponential(matrix_t m);
    matrix_t result, term;
    real norm = 0.0;
    int squarings = 0;
    for (int i = 0; i < 4; i++) begin
      real row = 0.0;
      for (int j = 0; j < 4; j++) row += magnitude(m[i][j]);
      if (row > norm) norm = row;
    end
    while (norm > 0.25) begin
      norm /= 2.0;
      squarings++;
    end
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++) begin
        m[i][j] = m[i][j] / (2.0 ** squarings);
        result[i][j] = (i == j) ? 1.0 : 0.0;
        term[i][j] = result[i][j];
      end
    for (int n = 1; n <= 18; n++) begin
      term = multiply(term, m);
      for (int i = 0; i < 4; i++)
        for (int j = 0; j < 4; j++) begin
          term[i][j] = term[i][j] / n;
          result[i][j] += term[i][j];
        end
    end
    for (int s = 0; s < squarings; s++) result = multiply(result, result);
    return result;
  endfunction

  // augmented system [[A B] [0 0]] gives the zero-order-hold step
  function automatic void discretise(int forced, real duration_ps, output real phi [2][2], output real gamma [2][2]);
    matrix_t m, e;
    real h = duration_ps * 1.0e-12;
    real gf = forced ? 1.0 / r_force_ohm : 0.0;
    real g = 1.0 / r_filter_ohm;
    for (int i = 0; i < 4; i++) for (int j = 0; j < 4; j++) m[i][j] = 0.0;
    m[0][0] = -(g + gf) / c2_f * h;
    m[0][1] = g / c2_f * h;
    m[0][2] = 1.0 / c2_f * h;
    m[0][3] = gf / c2_f * h;
    m[1][0] = g / c1_f * h;
    m[1][1] = -(g + gf) / c1_f * h;
    m[1][3] = gf / c1_f * h;
    e = exponential(m);
    for (int i = 0; i < 2; i++)
      for (int j = 0; j < 2; j++) begin
        phi[i][j] = e[i][j];
        gamma[i][j] = e[i][j + 2];
      end
  endfunction

  function automatic void advance(real phi [2][2], real gamma [2][2], real current, real force_v);
    real next_tune = phi[0][0] * x_tune + phi[0][1] * x_c1 + gamma[0][0] * current + gamma[0][1] * force_v;
    real next_c1 = phi[1][0] * x_tune + phi[1][1] * x_c1 + gamma[1][0] * current + gamma[1][1] * force_v;
    x_tune = next_tune;
    x_c1 = next_c1;
  endfunction

  // a force or dac change inside a step splits that step at the change
  bit  changed = 0;
  real change_ps = 0.0;
  int  forced_before = 0;
  real vforce_before = 0.0;
  int  forced_now = 0;
  real vforce_now = 0.0;

  always @(tune_force, vforce) begin
    if (!changed) begin
      changed = 1;
      change_ps = $realtime;
      forced_before = forced_now;
      vforce_before = vforce_now;
    end
    forced_now = tune_force ? 1 : 0;
    vforce_now = vforce;
  end

  task automatic step();
    automatic real now = $realtime;
    automatic real charge = charge_c + current_a * (now - mark_ps) * 1.0e-12;
    automatic real current = (charge - last_charge_c) / (step_ps * 1.0e-12);
    real phi [2][2];
    real gamma [2][2];

    if (!ready) begin
      discretise(0, step_ps, transition[0], gain[0]);
      discretise(1, step_ps, transition[1], gain[1]);
      ready = 1;
    end
    if (init_pending) begin
      x_tune = init_v;
      x_c1 = init_v;
      init_pending = 0;
    end

    if (changed && change_ps >= now) begin
      advance(transition[forced_before], gain[forced_before], current, vforce_before);
    end else if (changed && change_ps > now - step_ps) begin
      discretise(forced_before, change_ps - (now - step_ps), phi, gamma);
      advance(phi, gamma, current, vforce_before);
      discretise(forced_now, now - change_ps, phi, gamma);
      advance(phi, gamma, current, vforce_now);
    end else begin
      advance(transition[forced_now], gain[forced_now], current, vforce_now);
    end
    changed = 0;
    last_charge_c = charge;
    vtune = x_tune;
    vc1 = x_c1;
  endtask

  // both nodes set, for a start in lock
  task automatic set_nodes(real v);
    init_v = v;
    init_pending = 1;
    vtune = v;
    vc1 = v;
  endtask

endmodule
