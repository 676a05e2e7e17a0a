Design review
=============

The plan was reviewed before design work began, and again later by reading the plan and the
specification. Each finding below gives the failing case, its severity, the fix now in the design and
the test or run that covers it. Where the part that will cover a finding does not exist yet, the entry
says so and names that part, and the finding stays on the pending list.

Oscillator bench figures in these tables come from ``signoff sim signoff/lovsa.toml osc --corner
tt,ss,ff`` on commit 0f3975e, and the sign-off run of ``.ci/run`` on commit 5470eb3 gave the same,
except in the entries R13, R14, R18, R19, R24 and R26 to R28 and R31, which follow the bias block and
ring of the revised plan. Their figures come from the sign-off run of ``.ci/run`` on a clean clone of
commit eaa2a86, and from the ring and bias testbenches run at tt, ss and ff on the same blocks.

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
     - Logic bench, case r1_ndiv_range: 23 and 33 refused with ``bad_n`` and the lock kept, 24 and
       32 accepted, each read back.
   * - R2
     - Near N = 24, 28 and 32 the reference samples only a few prescaler phases, so a
       prescaler-edge count can be 1.95 counts wrong in trim and 0.9 band steps wrong in band search.
     - Serious
     - Count ring cycles. The prescaler brings out its four stage outputs (``s0`` to ``s3``), and
       the logic captures them with the Gray count every reference cycle.
     - Stage outputs built and checked in the prescaler testbench (exact division by 16 from 3 to
       20 GHz at tt, ss and ff). The logic counts ring cycles from the Gray counts and stage bits.
       Model bench cold starts at all nine channels and the logic bench's cold starts at N = 24 and
       32. The stage bits' ripple is fixed by the prescaler's stage copies (R21).
   * - R3
     - A zero prescaler count accepts up to 15.6 MHz of residual, which a weak pump takes over
       1100 cycles to acquire.
     - Serious
     - Handover also needs the ring-cycle count within ±2 of 256·N. The pump is a degenerated pair
       with a linear range of ±150 mV.
     - Pump output current against V_s − V_ref over ±200 mV in the pump testbench: 12.95 µS at
       tt, linear to within 1% over ±150 mV, 10.7 and 16.3 µS at ss and ff (12.9 and 13.0 µS times
       ``rscale``). The bound assertion that no handover happens unless both conditions hold runs in
       every model case, and the logic bench's handover_residual case starts from a first count a
       few ring cycles off, which the prescaler count alone would accept.
   * - R4
     - Bandwidth grows as gain to the power 1.3, so the 15 to 25 MHz window allows −20% to +15% of
       gain, which a fixed trim and the f² growth of K_VCO exceed.
     - Serious
     - Local K_VCO measurement in trim, (N_trim/N)² rescaling at relock, 64 trim steps, nominal
       crossover at 12.4 MHz.
     - Model bench, bandwidth and peaking at all nine channels after cold start and after a relock
       from each neighbour. The trim is now 8 bits and measures K_VCO between two fixed points (R12,
       R13).
   * - R5
     - An N write or relock request during cold start locks with an unmeasured trim.
     - Serious
     - Either request restarts the cold start until ``trim_valid`` is set.
     - Logic bench, cases r5_n_in_search, r5_n_in_trim and r5_relock_in_trim.
   * - R6
     - With ideal bank capacitors the fine span in band steps follows ``cscale``, and one wire load a
       bit makes the 31 to 32 step large.
     - Serious
     - Bank and varactor are the same FinFET gate-capacitance device (nmos_slvt, l = 40 nm). Bit k
       is 2^k unit cells of 6 fins, with its gate net carrying the wire loads of all its cells.
     - Ring testbench at tt, ss and ff: span 1.48 to 1.73 steps (tt), 1.56 to 1.82 (ss) and 1.32 to
       1.49 (ff) at ten codes. Oscillator bench over every band in 6 to 8 GHz: span 1.60 to 1.69,
       1.60 to 1.73 and 1.46 to 1.49 steps, smallest overlap 60, 59 and 45% of a step, and the 31 to
       32 step 1.001, 0.996 and 1.003 of its neighbours at tt, ss and ff (``fine_span`` and
       ``band_overlap`` met).
   * - R7
     - A starved ring swings about 0.3 V around its rail's middle, so a plain inverter slices it off
       centre and the output duty falls to 44.7%.
     - Serious
     - The sampler's isolation inverter, the prescaler's input and the output buffer's first stage
       are each a 4 fF coupling capacitor into a self-biased inverter.
     - Output buffer testbench: 50.8%, 49.5% and 51.5% at 8 GHz at tt, ss and ff. A one-off run of
       the buffer alone over ten mismatch seeds, outside the project's benches, stayed within 47.5 to
       53.8%. The oscillator bench's ``out_duty`` row gives 47.3 to 52.2% over the seeds that reach
       8 GHz, but 3 or 4 of ten seeds reach it in no band, because offsets collapse the bias core's
       current, so the row misses and stands on the pending list.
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
     - Open. The oscillator bench's ``kpush`` row (stretch) measures 9.6, 12.1 and 6.6 MHz/mV at
       tt, ss and ff, because the header is barely saturated. The noise budget's supply line at ss
       gives 5.2 ps at N = 32 and 3.4 ps at N = 24 on 30 nV/√Hz, so the jitter row misses and stands
       on the pending list until the ring's regulated rail (R14).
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
     - Logic bench, cases s1_stop_high and s1_stop_low: ``lock`` low within three periods of the
       first missing edge, and the bound assertions on ``pump_en`` while ``ref_lost`` is high.
   * - S2
     - Near a commensurate ring frequency, a capture just after a stage rollover reads stage 0
       while the delayed Gray count has not advanced, and its neighbours repeat the error, so the
       count is off by 16 ring cycles.
     - Serious
     - Gray counts are kept on both f/16 edges and the settled one is chosen by the stage bits.
     - Logic bench, cases s2_walk and s2_walk_jitter, with the measured stage delays and the capture
       phase swept over a ring cycle. Both pass with the prescaler's stage copies (R21) in the
       logic bench run of the working tree of the commit that widened the handover tolerance.
   * - S3
     - With a force DAC over 0.15 to 0.50 V, trim points of a target half a step from mid-range
       clamp, so K_VCO reads 28% low and the bandwidth reaches about 29 MHz.
     - Serious
     - The force DAC covers 0.10 to 0.55 V, and K_VCO is computed from the codes actually applied.
     - DAC range in the bias testbench and the model bench's DAC table, and the logic bench's cases
       s3_above and s3_below.
   * - S4
     - A slow supply droop of 70 mV after lock moves the ring by 140 MHz at 2 MHz/mV, beyond the
       fine span, and nothing restarts the loop.
     - Serious
     - Loss of lock starts a relock at once, and ``lock`` stays low until it completes.
     - Logic bench, case s4_supply_droop, on a typed-in set with K_push at 2 MHz/mV: loss of lock
       declared, ``lock`` low until the relock completes, locked at the end. At the measured K_push
       (7.8 to 9.6 MHz/mV) the handover cannot follow the drift and the loop ends unreachable, which
       waits for the ring rail (R14).
   * - S5
     - The 20 ps step is 1 rad at 8 GHz, far past the pump's linear range, so the response is mostly
       slewing and a model with 40% too little small-signal gain still agrees within 20%.
     - Serious
     - A second step of about 3 ps after settling, and the agreement computed from that response.
     - Loop bench, second transistor run: started in lock at the fitted equilibrium of the first
       run, a 3 ps step, compared with the model's response to the same step at the same band and
       code. The largest difference is 2.5%, 8.2% and 3.9% of the step at tt, ss and ff
       (``model_agreement``, at most 20%).
   * - S6
     - Relock rescales the trim for N but not for the new tuning voltage, while K_VCO varies along
       the tune range (measured 0.17 to 0.75 GHz/V at code 40, tt).
     - Serious
     - The fine path is linearised (R13), and bandwidth is judged on all nine channels after cold
       start and after relock.
     - Relock rescales by (N_trim/N)² only, and the fine path is to be linearised instead of a
       stored curve (R13). The model bench judges bandwidth and peaking at all nine channels after
       cold start and after relock, and runs cold start and relock on a fine path bowed to ±4%.

Review after the first closure
------------------------------

These findings came from the first transistor loop's measured figures and from a review of the
revised plan. R21 and R22 were found when the logic first ran around the model on the measured
blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - K_PD measured 0.27, 0.48 and 0.83 V/rad at ss, tt and ff, because the sampler's isolation
       inverter slews at its own rate, so bandwidth lands near 10 and 30 MHz at the extremes.
     - Serious
     - The sampled edge is the ring's own, with ``vref`` from a replica of that stage, so K_PD
       stays within ±4% over corners and channels.
     - The sampler itself is open after five attempts on ``n1`` (sampler failure note on the detector
       gain spread): the fifth held K_PD within −18% to +17% of tt and met the model rows, but lost
       the transistor loop's lock and spur rows at ss, so the isolated sampler stays (K_PD 0.322,
       0.548 and 0.819 V/rad at 7 GHz at ss, tt and ff on its testbench). The logic's detector-gain
       table scales the pump code for it, and the bandwidth row is met at tt, ss and ff, 16.5 to
       22.6 MHz over the nine channels after cold start and relock (model bench on the working tree
       of the commit that widened the handover tolerance). Pending rows repair-sspd-kpd and
       crossing-model-bandwidth.
   * - R12
     - The 6-bit trim ran out at ss (code 62 at 8 GHz, 110 needed at 6 GHz).
     - Serious
     - An 8-bit trim, code 128 equal to the old code 32, and codes of 33 or more.
     - Pump testbench at codes 64, 128, 192 and 255 at tt, ss and ff (largest step 1.60% at codes
       64 and up). Model bench trim codes at all nine channels. A trim code outside 33 to 255 raises
       ``unreachable``.
   * - R13
     - Trim points 0.16 V apart around the operating point quantise K_VCO to ±5% to ±9% at ss.
     - Serious
     - Two fixed trim points, 0.175 and 0.475 V, and a fine path linear to ±4% of that secant.
     - The trim points are built (parameters of the RTL). The ring's fine path is now a
       differential varactor between adjacent nodes, AC-coupled, with a small correction group. The
       oscillator bench prints its linearity at 6, 7 and 8 GHz: 11.6 to 30.4% over tt, ss and ff. Settled, the path lies within 2% of the secant from 0.175 to
       0.50 V and bends 39% under it from 0.15 to 0.175 V at tt (tune sweeps with 1.2, 4 and 12 ns of
       settling on the tt netlists of the sign-off run of commit b3f8184); the ring testbench's 1.7 to 6.7%
       come from steps shorter than the varactors' 3 ns gate bias. Open after thirteen recorded
       attempts (ring failure note on the fine path).
   * - R14
     - K_push of 7.8, 8.7 and 3.6 MHz/mV, four times the budget.
     - Serious
     - A ring rail whose current does not follow the supply, and loss of lock that relocks by
       itself (S4).
     - Fixed. The ring runs from the bias block's regulated rail ``vring``. The oscillator bench's
       ``kpush`` row measures −0.11, 0.23 and 0.03 MHz/mV at tt, ss and ff with the bias block in the deck, and the
       model bench's supply sine gives 0.23, 0.99 and 0.03 ps peak to peak.
   * - R15
     - A 3 ps step appended to the settling run would push it past 30 minutes.
     - Minor
     - The small step is a second run started in lock, and each run's CPU is printed.
     - The loop bench prints the CPU and the simulated length of each run: the step run and its twin
       take 756 to 815 s a corner and the closed run 1130 to 1715 s in the sign-off run of commit
       b3f8184. The closed run ends by count
       once settled and stays under 30 minutes, so the split run is not built (R32).
   * - R16
     - Capture dither in lock starts relocks by itself under the two-windows rule.
     - Serious
     - Loss of lock is judged on the summed error and on single windows beyond ±2.
     - Logic bench, case r16_dither: captures placed on a stage edge with random jitter hold lock
       for more than 100 windows, and a real slip of one cycle a window declares loss of lock.
   * - R17
     - Two handover counts are not enough on a fine path bowed to the linearity limit.
     - Serious
     - The correction takes the local secant, and the linearity target is ±4%.
     - Replaced by the bracketed handover of R22. Model bench cold starts and relocks on a fine
       path bowed by ±4% at both ends of the range.
   * - R18
     - The force DAC follows the supply, which moves the trim points and the loop gain by ±5%.
     - Serious
     - The DAC is referred to a voltage that follows neither supply nor temperature.
     - Open at ss. The force DAC now runs from a rail of 11/7 ``vstab`` with binary legs. The bias
       testbench gives a largest code error of 0.12, 1.28 and 0.39% at tt, ss and ff, so the slow
       corner misses by 0.28% (bias failure note on the regulated rail and reference). The model bench
       measures the DAC table at every corner.
   * - R19
     - A cascoded header leaves about 0.39 V for the ring at ss, too little for 8 GHz.
     - Serious
     - A regulated rail with a pass device that still regulates at a 0.14 V drop, or a resized ring.
     - Fixed with R14. The pass device regulates down to a drop of 0.111 and 0.114 V at tt and ss
       with 1.5 mA of load on the bias testbench, and the oscillator bench's ``band_high`` row gives
       10.31 GHz at ss.
   * - R20
     - A dropout during cold start relocks with an unmeasured trim.
     - Serious
     - A returned reference before ``trim_valid`` restarts the cold start.
     - Logic bench, cases r20_dropout_search and r20_dropout_trim.
   * - R21
     - The prescaler's stage bits ripple, so a capture just after a carry reads 2, 4 or 8 ring cycles
       low. Near a whole number of ring cycles per reference cycle the capture stays in the ripple
       for many cycles, and COUNT reads 3 or 5 where 1 is right.
     - Serious
     - The prescaler brings out copies of stages 1 to 3 (``stage_copy[3:1]``), each taken on the
       rising edge of the stage below, and the logic decodes each bit from the stage or its copy by
       the bit below, so a capture never reads a stage mid-ripple.
     - Fixed. The prescaler testbench reads a decode error of at most one ring cycle at all seven
       corners and crossings from 3 to 20 GHz. Logic bench cases s2_walk, s2_walk_jitter and
       nominal_n24 pass, with the other 43 cases (logic bench run of the working tree of the commit
       that widened the handover tolerance).
   * - R22
     - On the measured, strongly concave fine path, the secant correction to the nearer trim point
       jumps to the bottom of the range, and the cold start at tt ends unreachable after four counts.
     - Serious
     - The handover brackets the target and uses regula falsi with the Illinois rule, for at most
       eight counts.
     - Model bench cold starts at all nine channels (3 to 5 counts at tt), and the RTL's smoke test
       with a concave stand-in ring. The cold start then takes 7.6 to 9.9 µs at tt, so the cold
       start row waits for the linear fine path (R13).

Review after the logic and the model
------------------------------------

R23 to R28 came from the sign-off run of a clean clone and from the failure notes of the block
repairs. R29 to R33 came from a review of the plan revised after them. The bias block and the ring
of the revised plan are now in the design, while the sampler, the prescaler and the relock slope of
R25, R29 and R30 followed, and their entries give what was built and measured.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - CI of a clean clone took 120 CPU-minutes on eight idle cores, and the flow, the noise budget
       and the pump fault add 30 to 40, so a busy machine with two cores would pass CI's 120 minutes.
     - Serious
     - The closed transistor run ends by count once settled, each fault is aimed at the shortest
       bench that shows it, and ``.ci/run`` prints its wall and CPU time against about 150
       CPU-minutes on an idle machine.
     - ``.ci/run`` prints its wall and CPU time, and the loop bench the CPU and simulated length of
       each run. A clean clone of commit 5666b80 took 2585 s and 155 CPU-minutes on an idle machine,
       faults included (datasheet, simulation cost). The flow and its layout fault take 34 of them,
       with the detailed router the largest part.
   * - R24
     - Better blocks (a sampler on the ring's own node, a fine path within ±3.3% to ±6.8%, a
       regulated rail, a force DAC within 1%) were kept out of the design because each missed its
       own term of the plan, so no row was ever measured with them.
     - Serious
     - A block change that improves a row goes into the design at once, as long as no met row is
       lost.
     - The bias block and the ring of the revised plan are in the design, and the rows were rerun
       with them: the duty, band and span rows hold, cold start meets 7 µs at ss, and bandwidth and peaking meet their rows at tt (sign-off run of commit eaa2a86). The prescaler's stage copies then went in and the logic bench passes. The
       sampler on the ring's node went into the deck and the rows were measured with it: it met the
       model rows but lost the transistor loop's lock and spur rows at ss, so it is out (pending row
       repair-sspd-kpd).
   * - R25
     - Sampling ``n1`` on a rail held at 0.50 V gave 0.42 to 0.69 V/rad over the corners, ±22%
       between corners, because the edge shape follows the corner and the switch's turn-off moves
       with the sampled voltage.
     - Serious
     - The regulated rail fixes the swing, a switch whose turn-off does not follow the sampled
       voltage, and where the corner dependence left exceeds the budget a K_PD table in the RTL,
       indexed by the first band-search count and by N, generated by a committed script.
     - Partly fixed. The regulated rail and the table are in the design; the switch on the ring's
       node (attempt 5) is not, since it lost the transistor loop's lock and spur rows at ss. The
       table is generated by ``benches/kpd_table.py`` from the sampler testbench at tt, ss and ff.
       The model bench prints K_PD at 6, 7 and 8 GHz and every loop-gain term at every corner, and
       meets the bandwidth row at tt, ss and ff. At the slow-cold and fast-hot crossings the table
       does not hold (bandwidth down to 14.8 and 13.1 MHz, Crossing runs, *Model bench at two crossings*). Pending rows
       repair-sspd-kpd and crossing-model-bandwidth.
   * - R26
     - A stable reference settles 0.16 to 0.29 µs after the supply, while the decks run tens to
       hundreds of nanoseconds from a 200 ps supply ramp.
     - Serious
     - The bias settles within 0.5 µs of the supply, before ``en``, and every deck other than the
       bias testbench starts from the operating point with the bias settled.
     - Fixed. The bias testbench measures every output within 1% 0.25, 0.38 and 0.14 µs after the supply ramp
       at tt, ss and ff, and the datasheet states the power-up requirement. Every other deck starts
       from the operating point, with the prescaler's clock held until the transient starts (failure
       note on decks started from the operating point).
   * - R27
     - Varactor groups shifted by gate-source drops act early at 125 °C and late at −40 °C, and a
       rail fixed at 0.56 V flattened the fast corner's fine path.
     - Serious
     - The groups' bias levels come from ``vstab`` or ``vring`` through high-value resistors,
       AC-coupled, and the rail and the fine path are designed together.
     - The varactors are biased from ``vring`` through high-value resistors and AC-coupled, with no
       level from the supply or a gate-source drop. The oscillator bench prints linearity, span and
       overlap at every corner: linearity 11.6 to 30.4% (sign-off run of commit eaa2a86), set by a knee of
       the settled path between 0.15 and 0.175 V (R13), spans 1.51 to 1.78 steps, overlap 53.0% or more. Open (pending row
       repair-ring-fine-path).
   * - R28
     - With 15 mV offsets the bias core ran at 0.57 µA against 4.7 µA in one seed at tt, so 3 or 4
       of ten seeds reach 8 GHz in no band.
     - Serious
     - The bias currents come from ``vstab`` over a resistor, with a start-up circuit.
     - Fixed. ``ibias`` is ``vstab`` over a resistor, with a start-up circuit, and the ring runs from
       the rail. Every one of the ten seeds reaches 8 GHz at every corner, and the ``out_duty`` row
       gives 47.2, 45.4 and 47.6% at tt, ss and ff.
   * - R29
     - At relock the correction's slope can come from the search's 64-cycle count at mid-range, which
       for a target 7.4 MHz above mid-range reads −1 in about one start phase in nine, so the slope
       is zero or a quarter of the true one and a third count takes relock to 4.6 µs.
     - Serious
     - The correction takes the trim's secant rescaled by (N_trim/N)², never a secant through a
       64-cycle count, and the division is guarded.
     - Fixed. The relock's first correction takes the trim's secant rescaled by (N_trim/N)² and the
       division is guarded. The model bench relock to N = 28 with the target 7.4 MHz above
       mid-range takes 2.25, 2.22 and 2.26 µs at tt, ss and ff, and the logic bench case
       relock_mid_above, whose mid-range count reads −1 at one of nine phases, relocks at every phase
       in 2.08 to 2.39 µs with one count.
   * - R30
     - The loop-gain terms added to ±20.6%, a spread of 41.2% against a window 39.5% wide.
     - Serious
     - K_PD and the secant term at ±3% each, for a plain sum of ±17.6%.
     - The bandwidth row is met at tt, ss and ff (16.5 to 18.6, 18.7 to 21.8 and 19.9 to 22.6 MHz).
       The terms are not yet at ±3% each: the model bench prints them per channel, and the detector
       term after the table reads −6.2 to +11.3% and the local secant term −5.6 to +7.5% over the
       three corners. At the crossings the detector term reaches −24% (pending row
       crossing-model-bandwidth).
   * - R31
     - A single input pair's 21 mV offset sigma moves the regulated rail by about 28 mV, which costs
       either 8 GHz or regulation at ss.
     - Serious
     - The error amplifier's pair and load are built of repeated devices, and the ring is sized for
       8.0 GHz plus one band step at the −3σ rail.
     - The pair and load are built of repeated units and the ring reaches 10.31 GHz at ss on the
       nominal rail and at least 8.90 GHz over the ten seeds. The rail's offset is larger than
       planned, 25 mV sigma, because the block was cut to 121 transistors to keep the
       whole-deck transients affordable (pending row repair-rail-offset).
   * - R32
     - A split at every corner would leave no transistor run that reaches lock from a phase error,
       and a short run started in lock shows mostly its own preset.
     - Serious
     - The whole closed loop stays in CI at every corner while it takes 30 minutes or less a corner
       on an idle machine, ending by count once settled.
     - Loop bench at every corner in the sign-off run of commit b3f8184: the closed run took 1359,
       1715 and 1130 s of CPU at tt, ss and ff (316, 404 and 248 ns simulated), under 30 minutes but
       near it at ss, so the split run is not built.
   * - R33
     - The plan's CPU table gave 15 to 20 minutes a corner for the loop bench, while the step run
       alone takes 4.6 minutes and the block measurements 1.8.
     - Minor
     - The table gives the times measured on an idle machine.
     - The datasheet's simulation cost table, from the runs it names.

Review of the cost of CI and the last open row
----------------------------------------------

R34 to R39 came from the sign-off run of a clean clone of commit 34f7d9d, the bias testbench's rail
noise at ss and model cases that no bench ran then. R40 to R43 came from a review of the plan revised
after them. R34, R35, R40 and R41 concern the rail's noise and the noise budget, and all four are now
covered: the quiet rail and its power-up by the bias testbench at tt, ss and ff, the budget and the
count noise by the model bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - The rail carries the reference's noise into the loop's band: 114, 88, 19 and 9 nV/√Hz on
       ``vring`` at 0.1, 1, 10 and 30 MHz at ss, about 6 ps of jitter against 4.
     - Serious
     - The rail carries about 20 nV/√Hz or less from 10 kHz to 1 MHz and falls at least as 1/f above
       it.
     - The bias testbench's rail noise by part at 0.01, 0.1, 1, 10 and 30 MHz at tt, ss and ff (13.7 /
       10.7 / 8.7 / 3.0 / 2.1, 17.9 / 13.3 / 9.6 / 3.2 / 2.5 and 10.2 / 8.4 / 7.5 / 3.0 / 1.8 nV/√Hz,
       commit 1f61a1f), and the rail's lines of the budget at ss, 0.52 and 0.60 ps at N = 24 and 32
       (model bench, commit 7a40338). At 10 MHz the rail still carries about 3 nV/√Hz against the
       2 aimed at (failure note on the rail noise from the bias block).
   * - R35
     - The ring source's kick plan, taken from a short probe run, leaves gaps of 0.28 and 0.22 of a
       cycle in the sampled ISF of a ring started from the operating point, so no budget is made.
     - Serious
     - The plan comes from the settled ring's own edges and is checked before the kicks run.
     - ``rj_n24_ps`` and ``rj_n32_ps`` at ss with every source's share, the ring's figures and the
       rail's parts (0.940 and 0.993 ps, model bench of commit 7a40338; the plan's gaps are checked
       before the kicks run, failure note on the ring source's kick plan).
   * - R36
     - A single write from N = 24 to 32 relocked in 3.72, 5.0 and 7.3 µs at tt, ss and ff, because the
       predicted band missed the eight-band window and the search widened to all 64 bands; at ff the
       handover then took four counts.
     - Serious
     - Relock predicts its band from the period's law on the cold start's band step. A handover count
       that meets the ring tolerance but misses the f/16 edge count by one is taken again at the
       same code, because at N = 32 each capture lands near the same point of the f/16 cycle.
     - Model bench relocks from 24 to 32 and from 32 to 24 at tt, ss and ff, and the logic bench's
       cases relock_band_top and relock_band_bottom with the prediction clamped at either end
       (failure note on the relock across the whole range).
   * - R37
     - CI took 446 CPU-minutes and 112 minutes on eight idle cores, so it cannot land on two cores.
     - Serious
     - The closed run starts its rail at its running level, settles sooner and takes the small step
       inside itself; decks with the logic run at 2 ps; the oscillator bench measures each point to
       the resolution its figure needs; the bank fault is a short own check.
     - The CPU of every bench and of ``.ci/run`` in the datasheet's simulation cost section, and the
       pending row budget-ci-cpu while the budget is missed.
   * - R38
     - The loop bench set the pump code from its own local K_VCO against a nominal, so the transistor
       loop ran at codes the logic never chose (78 against 152 at ss).
     - Serious
     - The closed run takes the band and pump code of the model's cold start, and the tune voltage
       for 8 GHz in that band.
     - Loop bench at tt, ss and ff: the model's and the deck's codes, and the bandwidth that the
       transistor step implies beside the model's.
   * - R39
     - Cold starts locked with ``vtune`` between 0.29 and 0.49 V, at ss 8 mV from the top of the
       usable range at N = 25.
     - Serious
     - Cold start trims and locks in the band whose mid-range lies nearer the target.
     - Model bench lock points with their headroom at every channel and corner, and the logic bench's
       check that every full cold start locks within 0.6 of a band step of mid-range (failure note on
       the cold start locked at the end of the tune range).
   * - R40
     - With the tune line forced, 100 nV/√Hz on the rail makes a 256-cycle count wander 2.1 MHz rms,
       which the noiseless model does not show.
     - Serious
     - A quiet rail, the count noise in the budget, and the rail's noise as a seeded source in the
       model's cold starts and relocks.
     - ``count_noise_64_mhz`` and ``count_noise_256_mhz`` at tt, ss and ff (0.34 / 0.36 / 0.30 and
       0.20 / 0.21 / 0.17 MHz rms), and every calibration row of the model bench met at the three
       corners with the rail's noise as a seeded source in every cold-start and relock case (commit
       7a40338). The settling rows are judged on the phase error's 64-edge moving mean, and the
       handover's f/16 edge count is taken on the edge further from the window's opening, so the
       noise no longer forces a count to be taken again (failure notes on the cold start and relock
       with the rail's noise, and on the handover's edge count on a knife edge).
   * - R41
     - A start-up bypass of the reference's filter would leave a tail that the band search and trim
       counts see.
     - Serious
     - The bypass opens once, at power-on, and the rail is within 30 µV of its final value before the
       trim's first count.
     - The bias testbench's own power-up run: the rail within 30 µV of its final value 0.544, 0.892
       and 0.313 µs after the supply at tt, ss and ff (the trim's first count starts about 2.35 µs
       after it), every output within 1% in 0.150, 0.253 and 0.161 µs (commit 1f61a1f). The bypass
       across the reference's filter resistor is a complementary switch pair opened once by a 0.5 µs
       timer that follows the supply, and the force DAC stays powered.
   * - R42
     - Splitting the oscillator bench would orphan the locked rows that read its figures, and a layout
       fault caught before placement is a constraint slip.
     - Serious
     - The oscillator bench stays whole, the bank fault is a short own check of the bank's steps
       near bit 4, and the layout fault is planted in the flow's settings.
     - The faults' entries in ``signoff/lovsa.toml``.
   * - R43
     - The per-bench targets summed to 192 CPU-minutes against 180, before the builds.
     - Serious
     - About 150 CPU-minutes on an idle machine and 75 minutes pinned to two cores, budgeted from
       measured rates and kept on the pending list while missed.
     - ``.ci/run``'s printed times and the two-core run in the datasheet.
