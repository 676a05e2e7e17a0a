Loop model
==========

The model in ``model/`` is real-number SystemVerilog, one block a module, and runs the real
``lovsa_ctrl`` in Verilator (``make model`` builds ``build/model/lovsa_model``). It exists for the
rows that a transistor run cannot reach in CI: cold start, relock, bandwidth and peaking at every
channel, and the supply sine. Every parameter comes from a file that the model bench writes at the
corner from block simulations made in the same run, and the model's own figures come from its own
runs, never from the transistor runs of the same bench. A parameter file that is missing, garbled
or out of range stops the model with an error that names the item.

Equations
---------

The ring's phase φ, in cycles, integrates its frequency, and an integer φ is a rising edge of ring
node ``n1``:

    dφ/dt = f(band, v_tune) + K_push·(v_dd − v_dd,corner) + K_rail·Δv_ring(t)

f is the measured table of band code and tune voltage, with 1/f interpolated linearly in the code and
f linearly in the tune voltage. For the bowed fine path of the cold-start and relock cases, f is
replaced by the secant through the table's values at 0.175 and 0.475 V plus a parabola whose local
slope differs from the secant by ±b at the ends of that interval (b = 0.04 for the ±4% linearity
limit). Δv_ring is the rail's noise, read from a sequence file on a uniform grid and interpolated
linearly between its points. It is zero unless a case gives a sequence and K_rail.

The prescaler's stage value counts up once per ring cycle. Bit k of the new value reaches the logic
t_stage,k after the ring edge that causes it, so the logic sees the same ripple as on transistors.

At the sampling instant, t_sample after a reference rising edge, the held voltage is

    v_held = H(u, f),    u = ring edge time − reference edge time, in ring periods, wrapped into [−0.5, 0.5)

where H is the measured held voltage against phase over a whole ring cycle at 6, 7 and 8 GHz,
interpolated linearly in u and in f. The whole cycle is kept, so acquisition, the crossing of the
wrong slope and a cycle slip follow from the same table. No new sample is taken while the reference
is stopped.

The pump drives

    i = I(trim, v_held)   while pulse and pump_en are high

into ``vtune``, where I is the measured current against v_held at codes 64, 128 and 255,
interpolated linearly in code, and held at its end values beyond ±0.2 V, which is the pump's current
limit. The pulse rises t_pulse,on after a reference rising edge and falls t_pulse,off after the
following falling edge, so a reference stopped high keeps the pump window open, as on transistors.

The filter is R in series with C1 from ``vtune`` to ground, and C2 from ``vtune`` to ground. The
force path ties both nodes to the DAC's output through r_force:

    C2·dv_tune/dt = i + (v_c1 − v_tune)/R + force·(v_force − v_tune)/r_force
    C1·dv_c1/dt   = (v_tune − v_c1)/R + force·(v_force − v_c1)/r_force

Each step of the model integrates this linear system exactly (matrix exponential) with the pump's
charge of the step. The step is 5 ps. In cold starts at N = 32 and 24 on the typed-in nominal
parameter set, run by hand outside the benches, halving it changed no state transition and no settling
time at the 4 ns resolution of the log, and moved the phase error after release by at most 0.05 ps.

The force DAC gives v_force from the measured table of code against voltage. The reference has a
250 MHz rising edge every period, stops at either level and restarts on command, and can take a
phase step. The supply is the corner's v_dd with steps, ramps and a sine from the case.

Assertions
----------

``model/lovsa_ctrl_assertions.sv`` is bound to ``lovsa_ctrl`` and counts every failure of these
properties into the runner's events file:

- no handover unless the prescaler count is exactly 16·N and the ring count within ±2 of 256·N;
- ``lock`` rises only after a handover since the last restart of the sequence;
- ``pump_en`` and ``tune_force`` are never high together;
- a relock that keeps the trim starts only while ``trim_valid`` is high;
- ``lock`` is low within three reference periods of the first missing reference edge;
- ``pump_en`` and ``lock`` are low while ``ref_lost`` is high.

A deliberately wrong stand-in controller, built outside the project, tripped each of the first five.

Parameters
----------

The model bench (``benches/model.py``) measures each parameter from the corner's transistor blocks
through the sign-off header and netlist, with the code in ``benches/lovsa/blocks.py``.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Parameter
     - Block simulation
   * - Ring table
     - Ring with the sampler on ``n1``, the prescaler on ``n2`` and the output buffer on ``n3``,
       band codes 0 to 63 in steps of 8 at tune voltages 0.15 to 0.50 V in steps of 0.07 V, stepped
       inside one transient a tune voltage.
   * - K_push
     - The same deck at the band and tune voltage nearest 7 GHz, at three supply levels 10 mV apart
       that hold the corner's supply and lie inside 0.665 to 0.735 V. Each level is a run of its own
       from its operating point, read from 12 to 15 ns, because the rail follows a supply step
       through the reference's low-pass for about 1 µs. K_push is the slope at the corner's supply of
       the parabola through the three levels.
   * - Held voltage
     - The whole loop deck with the pump disabled and ``vtune`` held, the reference period
       stretched so that the samples walk over a ring cycle, at 6, 7 and 8 GHz. The held voltage is
       the mean of ``vs`` − ``vref`` over the pump window.
   * - Reference timing
     - Reference buffer driven through 50 Ω with 30 ps edges and loaded as in the loop.
   * - Stage delays
     - Prescaler on the ring near 8 GHz, each stage's toggle after the ring edge that causes it.
   * - Pump table
     - Pump at codes 64, 128 and 255, DC sweep of ``vs`` − ``vref`` over ±0.2 V with the output at
       0.325 V and ``vref`` from a replica.
   * - R, C1, C2
     - Filter with a current step into ``vtune``, force off.
   * - r_force
     - Filter and bias block, both nodes forced from a far voltage, time constant against C1 + C2.
   * - DAC table
     - Bias block at eleven codes from 0 to 511 with force high and the filter on ``vforce``.

Bandwidth and peaking come from the closed-loop phase transfer of the model's own equations,
linearised at the state that the model's run reached (``benches/lovsa/loopgain.py``):

    L(s) = K_PD · g_m · (τ/T) · Z(s) · 2π·K_VCO / s · e^(−s·t_d),    T(s) = L / (1 + L)

with K_PD the slope of H at its stable zero crossing divided by 2π, g_m the slope of I at zero input
at the trim code, τ/T the pump window's share of the period, K_VCO the slope of f at the tune voltage
reached, Z the filter's impedance and t_d the delay from the sampling instant to the middle of the
pump window. Bandwidth is the −3 dB frequency of |T|, and peaking its largest value in dB.

The loop bench checks the model against the transistor loop on the response to a 3 ps reference
phase step from lock, at the band and pump code of the transistor run. The largest difference was
2.5%, 8.2% and 3.9% of the step at tt, ss and ff (datasheet, model against transistors).

Cases
-----

The model bench (``benches/model.py``) runs these cases at its corner, each with the real logic and
the parameter file it has just measured.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - Content and figures
   * - Cold starts
     - One a channel, 24 to 32, and at N = 24 and 32 on the fine path bowed by ±4%. Each ends
       9 µs after enable, 2 µs after the row's 7 µs. Prints ``cold_start_nN_us``, the trim and band
       reached, and each channel's lock point: ``lock_vtune_nN_v``, the headroom in mV to 0.15 and
       0.50 V (``lock_headroom_low_nN_mv``, ``lock_headroom_high_nN_mv``) and the distance from the
       band's mid-range frequency in band steps (``lock_offset_nN_steps``), with the least headroom
       and the widest offset over the channels (``lock_headroom_mv``, ``lock_offset_steps``).
   * - One-step relocks
     - A cold start at N = 24, then N written one step at a time up to 32 and back to 24, the first
       write 16 µs after enable and the others 9 µs apart, and one-step relocks on the bowed fine
       paths. With the relock to 7.4 MHz above a band's
       mid-range, they make the ``relock_step`` row.
   * - Range relocks
     - A cold start at N = 24, N = 32 written 9 µs after enable and N = 24 again 9 µs later, and
       the same from a cold start at N = 32. Printed as ``relock_range_up_n32_trim24_us``,
       ``relock_range_down_n24_trim24_us``, ``relock_range_down_n24_trim32_us`` and
       ``relock_range_up_n32_trim32_us``, where trimN names the channel of the cold start, with the
       worst as ``relock_range_us``. They are judged against the relock limit of 4 µs but are not
       part of the ``relock_step`` row.
   * - Dropouts
     - Four 2 µs reference dropouts at N = 24 and at 32 (``relock_dropout`` row).
   * - Supply sine
     - 1 mV at 1 MHz on the supply from 9 µs after enable, at N = 24 and 32.

Every case above but the supply sine takes the rail's noise. The supply sine's row is the jitter that
the sine itself causes, so its cases run without it, and the rail's random part stays with the jitter row.
The bench first runs the noise budget's ``.noise`` deck of
the bias block on ``vring`` from 1 kHz to 1 GHz, with the ring's mean current near 7 GHz (0.25 mA)
drawn by a noiseless source, and the ring's rail
pushing at N = 24 and 32, each in the band whose tune voltage for that channel lies nearest mid-range
in the ring table. The larger pushing is K_rail (``krail_mhz_per_mv``). From these it prints the rms
frequency error of a 64- and a 256-reference-cycle count with the tune line forced:

    σ² = ∫ K_rail² S_v(f) sinc²(f·T) df,   T = 64 or 256 periods of 4 ns

as ``count_noise_64_mhz`` and ``count_noise_256_mhz`` (and in ring cycles of the count). Each case
then gets its own sequence, 10 ns a point and at least 2¹⁴ points, made by FFT with every bin at the
density's exact amplitude and a seeded random phase, so its power equals the density's integral over
the band it carries (1/(N·10 ns) to 50 MHz) and its values are close to Gaussian. The seeds are fixed
by case (1001 for ``cold_n24`` upward, in the order of the bench's table) and printed as
``noise_seed_CASE``. The sequence is read back from its file and checked before the run: its rms
against the band's integral (``rail_rms_CASE_uv``, ``rail_band_rms_CASE_uv``, within 3%) and its
periodogram against the density a decade at a time (``rail_shape_CASE_db``, within 0.5 dB).

A settling time is judged on the phase error's moving mean over 64 reference edges (256 ns), taken
at the last edge of each mean. The final level is the mean over the case's last microsecond. The
settling time runs from the case's event to the first edge after which the moving mean stays within
±2 ps of that level, and a case counts as settled only if the moving mean has held within the bound
over its whole last microsecond, the rms phase error about the level over that microsecond is within
2 ps, and ``lock`` is high over its last 16 edges. The rms bound fails a loop that rings evenly about
its level by more than about 2.8 ps peak, which the mean alone would pass; the cases of the model
bench read 0.41 to 1.07 ps there (``phase_rms_CASE_ps``, CI run of commit 38ff3a8). The mean leaves out the
random phase error, which belongs to the jitter row and its noise budget. That error wanders over
100 to 160 ns, because between the loop's zero (near 1 to 1.6 MHz for 15 to 25 MHz of bandwidth)
and crossover the ring's noise is suppressed only to first order, so a mean over 16 edges removes
little of it. On the noise-free runs (``benches/model_rail.py`` without a rail on the parameter
files of the model bench at tt, ss and ff, commit bbe8db3) the 64-edge mean puts every settling time
48 to 220 ns later than the edge-by-edge reading, within the window of 256 ns. With the present rail
no case settles at any corner, and with the new bias block's ss spectrum every case settles and the
ss rows are met (failure note *Cold start and relock with the rail's noise*).

Beside each settling time the bench prints, for reading only, when the lock flag rose for the last
time (``lock_rise_CASE_us``), the time the sequencer spent in handover (``handover_CASE_us``) and the
number of handover counts (``handover_counts_CASE``, one for each whole 256-cycle window of that
time, since each count is one window and the wait before it), and the rms phase error over the
case's last microsecond (``phase_rms_CASE_ps``). With the rail's noise in, a case whose lock flag
stays high to its end gives its state to the bandwidth and lock-point figures even if it does not
settle. ``benches/model_rail.py`` runs the same cases on an earlier run's parameter file with a rail
density given by its level and corner (``--level-nv``, ``--corner-mhz``), through given points
(``--points MHZ:NV,...``, log-log between them and held at the end levels beyond), or with no rail
noise.

A relock's figure is taken over 9 µs from its write, and the last relock of a case ends 6 µs after
its write, 2 µs after the row's 4 µs. Bandwidth and peaking are taken at every settled cold start
and relock. Ending the cold starts at 9 µs instead of 16, starting the supply sine at 9 µs and ending
each case's last relock at 6 µs changed no printed figure: the cold-start, relock and dropout times
and the bandwidth and peaking read from the logs of the model bench at tt, ss and ff cut at the
shorter ends were those of the whole logs, and the supply sine gave the same peak-to-peak phase at
both starts (working tree of the commit that holds this page).

Runner
------

``build/model/lovsa_model +params=FILE +case=FILE +log=FILE +events=FILE`` plays a case file of timed
commands (register writes and reads, reset, reference stop and start, supply steps, ramps and sines,
and model settings such as the bowed fine path, a fixed ring frequency, whole-cycle slips, stage
jitter, an extra delay of ``refclk`` into the logic and K_rail). A ``rail_noise FILE`` line at time 0
names the rail sequence, which is read before the run; a file that is garbled or ends before the
case does stops the runner. It writes one log row per reference rising
edge with the phase error of the nearest ``n1`` rising edge in ps, the ring frequency, both filter
voltages, every logic output and the state, and it prints ``assertion_failures = N`` last. The host
writes after the first two reference periods, which the runner holds in reset.
