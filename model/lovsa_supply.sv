`timescale 1ps/1fs

module lovsa_supply (
  output real vdd
);

  real from_v, to_v, ramp_start_ps, ramp_end_ps;
  real sine_amp_v [$];
  real sine_hz [$];
  real sine_start_ps [$];
  bit  started = 0;

  initial vdd = 0.0;

  function automatic real level(real now);
    if (now >= ramp_end_ps) return to_v;
    if (now <= ramp_start_ps) return from_v;
    return from_v + (to_v - from_v) * (now - ramp_start_ps) / (ramp_end_ps - ramp_start_ps);
  endfunction

  function automatic real supply(real now);
    real v = level(now);
    foreach (sine_amp_v[i])
      v += sine_amp_v[i] * $sin(2.0 * 3.14159265358979324 * sine_hz[i] * (now - sine_start_ps[i]) * 1.0e-12);
    return v;
  endfunction

  task automatic power_up();
    if (started) return;
    from_v = lovsa_params::vdd_v;
    to_v = from_v;
    ramp_start_ps = 0.0;
    ramp_end_ps = 0.0;
    started = 1;
    vdd = from_v;
  endtask

  task automatic step();
    vdd = supply($realtime);
  endtask

  task automatic set_level(real v);
    power_up();
    from_v = v;
    to_v = v;
    ramp_start_ps = $realtime;
    ramp_end_ps = $realtime;
  endtask

  task automatic ramp(real v, real duration_ps);
    power_up();
    from_v = level($realtime);
    to_v = v;
    ramp_start_ps = $realtime;
    ramp_end_ps = $realtime + duration_ps;
  endtask

  task automatic add_sine(real amp_v, real hz);
    power_up();
    sine_amp_v.push_back(amp_v);
    sine_hz.push_back(hz);
    sine_start_ps.push_back($realtime);
  endtask

endmodule
