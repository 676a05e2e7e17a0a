Design review
=============

The plan was reviewed before design work began, and again later by reading the plan and the
specification. Each finding below gives the failing case, its severity, the fix now in the design and
the test or run that covers it. Where the part that will cover a finding does not exist yet, the entry
says so and names that part, and the finding stays on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 5-bit NDIV holds 0 to 31, so a write of 32 (8.0 GHz) becomes 0.
     - Serious
     - NDIV is 6 bits, and writes outside 24 to 32 are refused with ``bad_n``.
     - Not yet covered. The logic bench will write and read back 23, 24, 32 and 33.
   * - R2
     - Near N = 24, 28 and 32 the reference samples only a few prescaler phases, so a
       prescaler-edge count can be 1.95 counts wrong in trim and 0.9 band steps wrong in band search.
     - Serious
     - Count ring cycles. The prescaler brings out its four stage outputs (``s0`` to ``s3``), and
       the logic captures them with the Gray count every reference cycle.
     - Stage outputs built and checked in the prescaler testbench (exact division by 16 from 3 to
       20 GHz at tt, ss and ff). The counting logic and its cases at N = 24, 28 and 32 are not yet
       covered (logic bench, model bench).
   * - R3
     - A zero prescaler count accepts up to 15.6 MHz of residual, which a weak pump takes over
       1100 cycles to acquire.
     - Serious
     - Handover also needs the ring-cycle count within ±2 of 256·N. The pump is a degenerated pair
       with a linear range of ±150 mV.
     - Pump output current against V_s − V_ref over ±200 mV in the pump testbench: 12.95 µS at
       tt, linear to within 1% over ±150 mV, 10.7 and 16.3 µS at ss and ff (12.9 and 13.0 µS times
       ``rscale``). The handover assertion and the worst-residual cases are not yet covered (logic
       bench, model bench).
   * - R4
     - Bandwidth grows as gain to the power 1.3, so the 15 to 25 MHz window allows −20% to +15% of
       gain, which a fixed trim and the f² growth of K_VCO exceed.
     - Serious
     - Local K_VCO measurement in trim, (N_trim/N)² rescaling at relock, 64 trim steps, nominal
       crossover at 12.4 MHz.
     - Not yet covered (model bench, bandwidth and peaking rows). The loop bench already sets the
       pump code from the K_VCO it measures at the preset point.
   * - R5
     - An N write or relock request during cold start locks with an unmeasured trim.
     - Serious
     - Either request restarts the cold start until ``trim_valid`` is set.
     - Not yet covered (logic bench).
   * - R6
     - With ideal bank capacitors the fine span in band steps follows ``cscale``, and one wire load a
       bit makes the 31 to 32 step large.
     - Serious
     - Bank and varactor are the same FinFET gate-capacitance device (nmos_slvt, l = 40 nm). Bit k
       is 2^k unit cells of 6 fins, with its gate net carrying the wire loads of all its cells.
     - Ring testbench at tt, ss and ff: span 1.48 to 1.73 steps (tt), 1.56 to 1.82 (ss) and 1.32 to
       1.49 (ff) at ten codes, and the 31 to 32 step (80.7 MHz at tt) on the smooth curve. The
       ``fine_span`` and ``band_overlap`` rows wait for the oscillator bench.
   * - R7
     - A starved ring swings about 0.3 V around its rail's middle, so a plain inverter slices it off
       centre and the output duty falls to 44.7%.
     - Serious
     - The sampler's isolation inverter, the prescaler's input and the output buffer's first stage
       are each a 4 fF coupling capacitor into a self-biased inverter.
     - Output buffer testbench: 50.8%, 49.5% and 51.5% at 8 GHz at tt, ss and ff. A one-off run of
       the buffer alone over ten mismatch seeds, outside the project's benches, stayed within 47.5 to
       53.8%. The ``out_duty`` row over seeds with the ring waits for the oscillator bench.
   * - R8
     - The lock-count row first needed a 1.1 µs transistor run, and the 400 ns run was estimated at
       9 to 21 minutes a corner.
     - Serious
     - The row counts prescaler edges against N/16 each reference cycle over the settled part. The
       transistor run's CPU time is recorded at each corner.
     - Loop bench, figures ``cpu_closed_loop_s`` and ``cpu_total_s`` at every corner (see the
       datasheet).
   * - R9
     - The supply term of the jitter budget used 4 MHz/mV, which gives 0.9 to 1.4 ps rather than
       0.7 ps.
     - Minor
     - K_push is targeted at 2 MHz/mV or less.
     - Open. The ring testbench measures 7.8 MHz/mV at tt, 8.7 at ss and 3.6 at ff, because the
       header is barely saturated at a 0.14 V drop. The ``kpush`` row (stretch) waits for the
       oscillator bench, and the supply line of the noise budget for the budget itself.
   * - R10
     - 700 Ω into 14.6 pF leaves 1.9 mV of a 0.35 V step after 16 cycles at the slow corner.
     - Minor
     - The force path presents at most 620 Ω at the slow corner, switches included.
     - The filter's C1 switch measures 128 to 208 Ω over 0.10 to 0.55 V at ss (``benches/lpf_tb.sp``,
       which reads it in parallel with the filter resistor, about 2% low), and the bias testbench backs
       out about 391 Ω for the DAC at ss, about 600 Ω together. The settling case of the whole force
       path in one bench is not yet covered.

Second review
-------------

These cases came from reading the plan and the specification after the first loop was drawn. The
rules for the logic that they lead to are kept in the control logic description.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - When the reference stops for good, every register of the reference domain stops with it, so
       ``lock`` stays 1 and ``ref_lost`` 0, and a reference stopped high keeps ``pulse`` on, so the
       pump integrates the drooping held voltage.
     - Serious
     - The watchdog flag clears ``lock``, sets ``ref_lost`` and gates the pump asynchronously, and
       all three are released synchronously to the returned reference.
     - Not yet covered (logic bench, permanent stop at both reference levels).
   * - S2
     - Near a commensurate ring frequency, a capture just after a stage rollover reads stage 0
       while the delayed Gray count has not advanced, and its neighbours repeat the error, so the
       count is off by 16 ring cycles.
     - Serious
     - Gray counts are kept on both f/16 edges and the settled one is chosen by the stage bits.
     - Not yet covered (logic bench with real stage and counter delays and a swept capture phase).
   * - S3
     - With a force DAC over 0.15 to 0.50 V, trim points of a target half a step from mid-range
       clamp, so K_VCO reads 28% low and the bandwidth reaches about 29 MHz.
     - Serious
     - The force DAC covers 0.10 to 0.55 V, and K_VCO is computed from the codes actually applied.
     - DAC range in the bias testbench. The trim cases half a step either side of mid-range are not
       yet covered (logic bench).
   * - S4
     - A slow supply droop of 70 mV after lock moves the ring by 140 MHz at 2 MHz/mV, beyond the
       fine span, and nothing restarts the loop.
     - Serious
     - Loss of lock starts a relock at once, and ``lock`` stays low until it completes.
     - Not yet covered (logic bench, supply-drift case). The measured K_push of 3.6 to 8.7 MHz/mV
       makes this case worse than the plan assumed.
   * - S5
     - The 20 ps step is 1 rad at 8 GHz, far past the pump's linear range, so the response is mostly
       slewing and a model with 40% too little small-signal gain still agrees within 20%.
     - Serious
     - A second step of about 3 ps after settling, and the agreement computed from that response.
     - Not yet covered (loop bench second step, model).
   * - S6
     - Relock rescales the trim for N but not for the new tuning voltage, while K_VCO varies along
       the tune range (measured 0.17 to 0.75 GHz/V at code 40, tt).
     - Serious
     - Relock also rescales by a stored curve of K_VCO against force code, and bandwidth is judged
       on all nine channels after cold start and after relock.
     - Not yet covered (logic bench, model bench).
