Design review
=============

The plan was reviewed before design work began and again at each stage of the design. Each
finding below has its short title, its severity, the fix that is in the design and the test or run
that covers it. The failing cases and the plan's own fixes are in the plan's review under the same
numbers. Where the plan's fix is not in the design, or a figure still misses, the entry says so and
names the pending row of ``signoff/pending`` that carries it.

Figures marked *CI 38ff3a8* come from the run of ``.ci/run`` on a clean clone of commit 38ff3a8 with
an empty HOME on eight cores, which ended SIGNOFF PASS with 22 of 22 rows and 4 of 4 faults, passed
880 tests and took 65.6 minutes and 252 CPU-minutes. Each is named by its bench and the figure the
bench prints, and three figures in a row are tt, ss and ff in that order. Figures marked *bias
1f61a1f* come from the bias testbench (``benches/bias_tb.sp``) at tt, ss and ff on commit 1f61a1f,
whose bias block is the one in the design. The model bench at ss of commit 7a40338 gave the same noise
budget as CI 38ff3a8. Testbench figures of the pump, the filter, the output buffer and the ring come
from the crossing runs on commit eaa2a86 (Crossing runs), and these blocks have not changed since.
Logic bench cases marked as passed are those of CI 38ff3a8, where all 62 cases passed.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 17 8 32 38

   * - ID
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - NDIV cannot hold N = 32
     - Serious
     - NDIV is 6 bits, and a write outside 24 to 32 is refused and sets ``bad_n``.
     - Logic bench case r1_ndiv_range, passed. In lock, writes of 23 and 33 are refused with
       ``bad_n`` set and the lock kept, 24 and 32 are accepted and read back, and the loop ends
       locked at 32.
   * - R2
     - Sub-count weighting fails at N = 24, 28 and 32
     - Serious
     - The logic counts ring cycles. The prescaler brings out its four stages and the copies of
       R21, which the logic captures with the Gray counts every reference cycle.
     - Logic bench cold starts at N = 24 and 32 on the nominal, slow and fast sets, each with its
       trim within one code of the formula (group cold_starts), and cases s3_above and s3_below at
       N = 28, passed. Model bench, count term of the loop gain ``term_kvco_count_nNN`` −1.2 to
       +1.2, −1.3 to +1.1 and −1.9 to 0.0% over the nine channels (CI 38ff3a8).
   * - R3
     - The handover lets through residuals that the loop cannot acquire in time
     - Serious
     - Handover also needs the ring-cycle count within ±4 of 256·N, widened from the plan's ±2 on
       the model bench (Control logic). The pump is a degenerated pair, linear over ±150 mV.
     - The bound assertion that no handover happens unless both conditions hold
       (``model/lovsa_ctrl_assertions.sv``) runs in every model and logic bench case, and
       ``model_assertion_failures`` is 0 at tt, ss and ff (CI 38ff3a8). The fault
       handover_prescaler_only of ``signoff/lovsa.toml`` drops the ring condition, and the logic
       bench fails 9 cases with it (r1_ndiv_range, seven phases of handover_range_end and
       handover_range_bottom, edge_count_gross, CI 38ff3a8). The case handover_residual passes with
       that fault in, so it does not show the fault by itself. Pump testbench, secant g_m over
       ±150 mV 0.959 to 1.016 of that over ±50 mV at every corner and crossing (crossing runs, commit
       eaa2a86).
   * - R4
     - The bandwidth window is narrower than the gain budget
     - Serious
     - The trim measures K_VCO between two fixed points (R13) with 8 bits (R12) and is rescaled by
       (N_trim/N)² at relock, and the detector-gain table scales the pump code for K_PD (R25).
     - Model bench over all nine channels after cold start and after the walk from N = 24 to 32 and
       back in single steps, ``bw_min_mhz`` to ``bw_max_mhz`` 17.34 to 18.23, 17.68 to 20.49 and
       19.76 to 21.80 MHz and ``peaking_db`` 0.67, 0.49 and 0.89 dB (CI 38ff3a8). Rows ``bandwidth``
       and ``peaking`` met.
   * - R5
     - An N write or relock request during cold start locks with an unmeasured trim
     - Serious
     - Either request restarts the cold start until ``trim_valid`` is set.
     - Logic bench cases r5_n_in_search, r5_n_in_trim and r5_relock_in_trim, each followed by a
       full cold start, passed.
   * - R6
     - Fine span and band overlap follow ``cscale``
     - Serious
     - Bank and varactors are the same nmos_slvt gate-capacitance device, 80 nm long. Bit k is 2^k
       unit cells of 6 fins, and its gate net carries the wire loads of all its cells.
     - Oscillator bench over every band in 6 to 8 GHz, ``fine_span_min_steps`` to
       ``fine_span_max_steps`` 1.67 to 1.71, 1.59 to 1.64 and 1.70 to 1.75 steps, ``overlap_pct``
       64.0, 57.5 and 66.4%, ``step_31_32_ratio`` 1.003, 0.988 and 1.005 (CI 38ff3a8). Rows
       ``fine_span`` and ``band_overlap`` met. The fault bank_bit4_half is caught by its own check
       (R42). ``tests/test_osc.py``, test_overlap_finds_the_gap_wherever_it_is,
       test_span_in_steps_and_its_worst and test_step_ratio_against_the_steps_around_it.
   * - R7
     - The starved ring's swing skews the output duty cycle
     - Serious
     - The sampler's isolation inverter, the prescaler's input and the output buffer's first stage
       each take the ring node through a 4 fF capacitor into a self-biased inverter.
     - Oscillator bench at 8 GHz over ten mismatch seeds, ``duty_min_pct`` to ``duty_max_pct`` 46.9
       to 52.0, 45.9 to 52.0 and 46.9 to 51.6% (CI 38ff3a8). Row ``out_duty`` met. Output buffer
       testbench 50.8, 49.5 and 51.5% at 8 GHz (crossing runs, commit eaa2a86).
   * - R8
     - The lock-count row and the transistor run did not fit CI
     - Serious
     - The row counts prescaler edges against N/16 each reference cycle over the settled part of
       the closed run, and the loop bench prints the CPU of each run.
     - Loop bench ``count_error`` 0 at tt, ss and ff and ``cpu_closed_loop_s`` 827, 727 and 887 s
       (CI 38ff3a8). Row ``lock_count`` met. ``tests/test_measure.py``,
       test_count_error_finds_a_missing_and_an_extra_edge and
       test_count_error_of_a_ring_one_channel_off.
   * - R9
     - The supply line of the jitter budget was low
     - Minor
     - K_push far under 2 MHz/mV, from the ring's regulated rail (R14).
     - Oscillator bench ``kpush_mhz_per_mv`` 0.180, 0.738 and 0.120 (commit de9b54b, stretch row
       ``kpush``). Noise budget's supply line at ss on 30 nV/√Hz, ``rj_n24_supply_ps`` and
       ``rj_n32_supply_ps`` 0.215 and 0.165 ps (model bench at ss, commit de9b54b).
   * - R10
     - Force settling at the slow corner
     - Minor
     - The force path presents at most 620 Ω at ss, switches included.
     - The model bench's force-settling run forces the filter's netlist from 0.55 V to code 85 and
       then to code 426 through the bias block's DAC and fits the time constant over C1 and C2, 450,
       583 and 334 Ω
       (``r_force_ohm`` in the run's ``model_params.txt``, CI 38ff3a8, not printed in its log).
       The filter's C1 switch alone is at most 208 Ω (filter testbench, crossing runs, commit
       eaa2a86). ``tests/test_blocks.py``, test_settling_time_constant_in_both_directions.

Second review
-------------

These cases came from reading the plan and the specification after the first loop was drawn. The
rules for the logic that they lead to are kept in the control logic description.

.. list-table::
   :header-rows: 1
   :widths: 5 17 8 32 38

   * - ID
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - S1
     - A reference stopped for good leaves ``lock`` high
     - Serious
     - The watchdog flag clears ``lock``, sets ``ref_lost`` and gates the pump asynchronously, and
       all three are released synchronously to the returned reference.
     - Logic bench cases s1_stop_high and s1_stop_low, with ``lock`` read low three reference
       periods after the first missing edge and the bound assertions on ``pump_en`` and ``lock``
       while ``ref_lost`` is high, passed.
   * - S2
     - Stage bits and a lagging Gray count disagree by 16 cycles
     - Serious
     - Gray counts are kept on both f/16 edges, and the settled one is chosen by the stage bits.
     - Logic bench cases s2_walk (twelve capture delays over a ring period), s2_walk_jitter (3 ps of
       stage jitter) and s2_walk_slow_stages (a ripple longer than a ring period), every COUNT read
       +1, passed.
   * - S3
     - Trim points near the end of the range fall outside the force DAC
     - Serious
     - The force DAC covers 0.10 to 0.55 V, and the trim takes K_VCO from the fixed codes 85 and
       426 (R13).
     - Bias testbench, code 0 and 511 at 0.100 and 0.551, 0.101 and 0.557, 0.100 and 0.548 V (bias
       1f61a1f). Model bench DAC table at every corner (``dac_v`` in ``model_params.txt``, CI
       38ff3a8). Logic bench cases s3_above and s3_below, targets 0.4 of a band step either side of
       mid-range, passed.
   * - S4
     - A slow supply droop moves the ring beyond its fine span
     - Serious
     - Loss of lock starts a relock at once, and ``lock`` stays low until it completes. On the
       regulated rail (R14) a droop of 70 mV moves the ring by about 11 MHz at ss.
     - Logic bench case s4_supply_droop on the typed-in set with K_push at 2 MHz/mV
       (``tests/cases/params_pushing.txt``), passed. A ramp from 0.735 to 0.665 V after lock gives
       loss of lock, a relock and lock at the end.
   * - S5
     - A 20 ps step is mostly slewing
     - Serious
     - A 3 ps step inside the closed run once it has settled, compared with the model's response to
       the same step at the same band and code.
     - Loop bench ``step_error_pct`` 7.2, 7.3 and 4.6% (CI 38ff3a8). Row ``model_agreement`` met.
       ``tests/test_measure.py``, test_response_difference_of_a_halved_loop_gain.
   * - S6
     - Relock rescales the trim for N but not for the tune voltage
     - Serious
     - Bandwidth is judged at all nine channels after cold start and after relock. The linear fine
       path of R13 is not in the design (pending row repair-ring-fine-path).
     - Model bench bandwidth and peaking after every cold start and relock (R4). Cold starts and
       relocks on a fine path bowed by ±4% at both ends of the range, ``cold_start_bow*_us`` 5.45
       to 5.51, 5.47 to 5.62 and 5.40 to 5.53 µs and ``relock_bow*_us`` 2.22 to 3.47, 2.27 to 3.43
       and 2.30 to 3.49 µs (CI 38ff3a8).

Review after the first closure
------------------------------

These findings came from the first transistor loop's measured figures and from a review of the
revised plan.

.. list-table::
   :header-rows: 1
   :widths: 5 17 8 32 38

   * - ID
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - R11
     - Detector gain spreads three times over corners
     - Serious
     - Not in the design. The sampled edge is still the isolated sampler's own inverter, and the
       detector-gain table of R25 scales the pump code for its K_PD. The sampler on the ring node
       lost the loop's lock and spur rows at ss (R24). Pending rows repair-sspd-kpd and
       crossing-model-bandwidth.
     - Model bench ``kpd_6g_v_per_rad`` to ``kpd_8g_v_per_rad`` 0.637 to 0.508, 0.389 to 0.282 and
       0.970 to 0.806 V/rad, −43% and +52% of tt at 7 GHz (CI 38ff3a8). The bandwidth row is met at
       tt, ss and ff (R4) and at ss_cold, but not at ff_hot_low (Crossing runs, *Model bench at two
       crossings*, commit bffd81f). Failure note 'Detector gain spread over corners'.
   * - R12
     - The 6-bit trim runs out at ss
     - Serious
     - An 8-bit trim. A trim of 33 to 255 is accepted and any other raises ``unreachable``.
     - Model bench pump codes after cold start ``trim_cold_nNN`` 76 to 105, 144 to 191 and 50 to 77
       over the nine channels (CI 38ff3a8). Largest pump step at codes 64 and up 1.57, 1.60 and
       1.57%, computed from the bit weights on the pump testbench (failure note 'Pump low trim bits
       too heavy on scaled mirrors'). Not
       covered for the trim out of range, since no logic bench case puts the trim outside 33 to 255
       (the case unreachable raises it from the handover).
   * - R13
     - The trim's K_VCO measurement quantises at low slopes
     - Serious
     - Two fixed trim points, 0.175 and 0.475 V (force codes 85 and 426). The fine path linear to
       ±4% of their secant is not in the design (pending rows repair-ring-fine-path and
       crossing-ring-fine-path).
     - Oscillator bench ``linearity_6g_pct`` to ``linearity_8g_pct`` 0.69, 1.67 and 4.24% at tt,
       4.76, 5.70 and 6.96% at ss and 1.05, 1.16 and 2.01% at ff, read on the settled rail (CI
       38ff3a8). Model bench ``term_kvco_count_nNN`` within ±1.9% and ``term_secant_local_nNN``
       −1.7 to +2.1, −3.1 to +3.7 and −1.6 to +2.0% over the nine channels (CI 38ff3a8). Failure
       note 'Fine path not linear'. ``tests/test_osc.py``, test_bowed_path_reads_its_bow.
   * - R14
     - Supply pushing is four times the budget
     - Serious
     - The ring runs from the bias block's regulated rail ``vring``, and loss of lock relocks by
       itself (S4).
     - Oscillator bench ``kpush_mhz_per_mv`` 0.180, 0.738 and 0.120 with the bias block in the deck.
       Model bench ``supply_pp_ps`` 0.47, 2.19 and 0.27 ps for a 1 mV, 1 MHz supply sine, and the
       budget's supply line at ss (R9). All from the oscillator and model benches on commit de9b54b.
   * - R15
     - The loop bench's CPU grows past the split threshold
     - Minor
     - The 3 ps step is taken inside the closed run (R37), and the loop bench prints the CPU and the
       simulated length of each run.
     - Loop bench ``cpu_closed_loop_s`` 827, 727 and 887 s and ``sim_closed_loop_ns`` 212, 212 and
       216 ns, step included (CI 38ff3a8).
   * - R16
     - Capture dither in lock starts relocks by itself
     - Serious
     - Loss of lock is judged on the error summed from handover on and on single windows beyond ±2.
     - Logic bench case r16_dither, passed. With every capture on a stage edge and 8 ps of stage
       jitter, 104 windows stay in lock with errors of −1, 0 and +1. A slip of one cycle a window
       then clears ``lock`` within four windows of the first slipped one, and the loop relocks.
   * - R17
     - Two handover counts are not enough at the linearity limit
     - Serious
     - The handover brackets the target by regula falsi (R22) instead of a local secant. The
       ±4% linearity target is not met at ss (pending row repair-ring-fine-path).
     - Model bench cold starts and relocks on a fine path bowed by ±4% at both ends of the range
       (S6), each with one or two handover counts (``handover_counts_*``, CI 38ff3a8).
   * - R18
     - The force DAC follows the supply
     - Serious
     - The DAC runs from its own rail of 1.57 ``vstab`` through binary legs. It misses 1% at ss
       (pending rows repair-bias-force-reference and crossing-bias-current).
     - Bias testbench, largest code error 0.120, 1.275 and 0.395% (bias 1f61a1f). Model bench DAC
       term of the loop gain ``term_dac_worst`` −0.04, −1.03 and +0.40% (CI 38ff3a8). Failure notes
       'Force DAC following the supply' and 'Bias block with a threshold-gap reference and regulated
       rails'.
   * - R19
     - A cascoded header has no headroom at ss
     - Serious
     - A regulated rail with a 512-fin pass device (R14).
     - Bias testbench, supply less rail where the rail falls 2 mV at 1.5 mA, 0.082, 0.101 and 0.066
       V (bias 1f61a1f, failure note 'Rail noise from the bias block'). Oscillator bench
       ``f_high_ghz`` 12.26, 10.24 and 15.16 GHz, and ``top_seeds_min_ghz`` 10.59, 9.22 and 12.77 GHz
       over ten seeds (CI 38ff3a8). Row ``band_high`` met.
   * - R20
     - A dropout during cold start relocks with an unmeasured trim
     - Serious
     - A returned reference before ``trim_valid`` restarts the cold start.
     - Logic bench cases r20_dropout_search and r20_dropout_trim, passed.
   * - R21
     - The prescaler's stage bits ripple against each other
     - Serious
     - The prescaler brings out copies of stages 1 to 3 (``stage_copy[3:1]``), each taken on the
       rising edge of the stage below, and the logic decodes each bit from the stage or its copy.
     - Prescaler testbench, decode error at most one ring cycle from 3 to 20 GHz at tt, ss, ff and
       the four crossings (failure note 'Stage bits read mid-ripple'). Logic bench cases s2_walk,
       s2_walk_jitter, s2_walk_slow_stages and nominal_n24, passed.
   * - R22
     - A secant correction on a concave fine path jumps out of range
     - Serious
     - The handover keeps a bracket of the nearest counts below and above the target and places
       each code by regula falsi with the Illinois rule, for at most eight counts.
     - Model bench, one or two handover counts in every case, and cold start 5.31 to 5.64, 5.39 to
       5.78 and 5.38 to 5.55 µs over the nine channels (CI 38ff3a8). Logic bench cases
       handover_residual and handover_range_end and handover_range_bottom at eight phases each,
       passed. ``make logic-smoke`` runs a concave stand-in ring outside CI and passed its 132
       checks on commit faa043b. Failure notes 'Handover stalled on the concave fine path' and 'Smoke test's stand-in
       prescaler one ring period ahead'.

Review after the logic and the model
------------------------------------

R23 to R28 came from the sign-off run of a clean clone and from the failure notes of the block
repairs, and R29 to R33 from a review of the plan revised after them.

.. list-table::
   :header-rows: 1
   :widths: 5 17 8 32 38

   * - ID
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - R23
     - CI does not fit a busy machine with two cores
     - Serious
     - The closed run ends by count once settled, each fault is aimed at the shortest bench that
       shows it, and ``.ci/run`` prints its wall and CPU time. The budget of about 150 CPU-minutes
       is not met (pending row budget-ci-cpu).
     - ``.ci/run`` printed 3936 s of wall time and 15110 CPU-seconds (252 CPU-minutes) on eight
       cores, of which the sign-off's rows took 2118 s and its faults 1728 s of wall time (CI
       38ff3a8). The CPU of every bench is in the datasheet, *Simulation cost*.
   * - R24
     - Better blocks were kept out of the design
     - Serious
     - A block change that improves a row goes into the design as long as no met row is lost. The
       bias block and ring of the revised plan and the prescaler's stage copies are in. The sampler
       on the ring node is not, since it lost the loop's lock and spur rows at ss (pending row
       repair-sspd-kpd).
     - The rows of CI 38ff3a8, 22 of 22 met with those blocks. The loop bench at ss with the
       sampler on the ring node gave a lock error of 6.43 ps and a spur of −36.3 dBc (failure note
       'Detector gain spread over corners', run not kept).
   * - R25
     - The ring's own edge still follows the corner
     - Serious
     - Partly in the design. The regulated rail and the detector-gain table
       (``rtl/lovsa_kpd_table.sv``, generated by ``benches/kpd_table.py`` from the sampler
       testbench at tt, ss and ff) are in, the switch on the ring node is not (R24). Pending rows
       repair-sspd-kpd and crossing-model-bandwidth.
     - Model bench K_PD at 6, 7 and 8 GHz (R11) and detector term ``term_kpd_nNN`` −5.5 to −2.8,
       +0.2 to +4.7 and +5.4 to +10.1% with the table (CI 38ff3a8). At ss_cold and ff_hot_low,
       which the table was not fitted on, the bandwidth falls to 13.55 MHz at ff_hot_low and holds
       15.23 MHz at ss_cold (Crossing runs, *Model bench at two crossings*, commit bffd81f). ``tests/test_kpdtable.py``, and ``tests/test_gainterms.py``,
       test_table_is_read_by_speed_bin_and_n.
   * - R26
     - Decks that start from a supply ramp cannot hold the reference
     - Serious
     - The bias settles within 0.5 µs of the supply, before ``en``, and every deck other than the
       bias testbench starts from the operating point with the bias settled.
     - Bias testbench, every output within 1% 0.150, 0.253 and 0.161 µs after the supply ramp (bias
       1f61a1f). The datasheet states the power-up requirement. Failure note 'Decks started from the
       operating point did not converge'.
   * - R27
     - A fixed rail and gate-source offsets move the fine path over temperature
     - Serious
     - The varactor groups are AC-coupled and biased from ``vring`` and ``vtune`` through resistors,
       with no level from the supply or a gate-source drop, on the regulated rail. Linearity still
       misses (pending rows repair-ring-fine-path and crossing-ring-fine-path).
     - Oscillator bench linearity (R13), span and overlap (R6) at every corner (CI 38ff3a8). Ring
       testbench at the crossings 8.6, 7.3, 7.6 and 5.6% at ss_cold, ff_hot_low, ss_passives_low
       and ff_passives_high (pending row crossing-ring-fine-path).
   * - R28
     - The bias core starves the ring under mismatch
     - Serious
     - ``ibias`` is ``vstab`` over a resistor, with a start-up circuit, and the ring runs from the
       regulated rail.
     - Oscillator bench over ten seeds at 15 mV sigma, ``top_seeds_min_ghz`` 10.59, 9.22 and 12.77
       GHz, so every seed reaches 8 GHz, and the duty of R7 (CI 38ff3a8). Failure note 'Ring out of
       range under mismatch'.
   * - R29
     - Relock takes its correction slope from the coarse mid-range count
     - Serious
     - The correction takes the trim's secant rescaled by (N_trim/N)², never a secant through a
       64-cycle count, and the division is guarded.
     - Model bench ``relock_mid_above_n28_us`` 2.33, 2.28 and 2.36 µs (CI 38ff3a8). Logic bench
       cases relock_mid_above_k0 to k8, nine ring phases that relock in 2.26 to 2.55 µs with one
       count each, one of them reading the mid-range count as −1, and relock_mid_above_low_read,
       passed.
   * - R30
     - The loop-gain budget did not fit its window
     - Serious
     - Not in the design as planned, since K_PD and the local secant are not each held to ±3%
       (pending rows repair-sspd-kpd and crossing-model-bandwidth).
     - Model bench terms over the nine channels, detector −5.5 to −2.8, +0.2 to +4.7 and +5.4 to
       +10.1% and local secant −1.7 to +2.1, −3.1 to +3.7 and −1.6 to +2.0% (CI 38ff3a8), with the
       bandwidth row met (R4). The detector term reaches −24.2% at ss_cold and −19.1% at ff_hot_low
       (Crossing runs). ``tests/test_gainterms.py``.
   * - R31
     - The regulator's offset costs either 8 GHz or regulation at ss
     - Serious
     - The rail amplifier is 4 repeated units a side, not the plan's sixteen, and the gap 16 units.
       The rail's offset is larger than planned (pending row repair-rail-offset).
     - Oscillator bench over ten seeds, ``vring_seeds_sigma_mv`` 22.9, 21.6 and 23.4 mV, and
       ``top_seeds_min_ghz`` 9.22 GHz at ss (CI 38ff3a8).
   * - R32
     - A split at every corner would drop the whole transistor loop from CI
     - Serious
     - The whole closed loop stays in CI at every corner, ending by count once settled, and the
       split run is not built while it takes 30 CPU-minutes or less a corner.
     - Loop bench ``cpu_closed_loop_s`` 827, 727 and 887 s (13.8, 12.1 and 14.8 minutes), settled
       after 37, 37 and 38 edges (``closed_cycles``, CI 38ff3a8).
   * - R33
     - The CPU table understated the loop bench
     - Minor
     - The datasheet's simulation cost table gives the times of a named run.
     - Datasheet, *Simulation cost*, from CI 38ff3a8, loop bench 24.3, 22.4 and 25.4 CPU-minutes.

Review of the cost of CI and the last open row
----------------------------------------------

R34 to R39 came from the sign-off run of a clean clone of commit 34f7d9d, the bias testbench's rail
noise at ss and model cases that no bench ran then. R40 to R43 came from a review of the plan revised
after them. The quiet rail and its power-up are covered by the bias testbench, and the budget and the
count noise by the model bench.

.. list-table::
   :header-rows: 1
   :widths: 5 17 8 32 38

   * - ID
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - R34
     - The rail carries the reference's noise into the loop's band
     - Serious
     - A quiet threshold-gap reference, a 1 kΩ, 100 pF low-pass with a power-on bypass, a rail
       amplifier of 256-fin input devices on a 2 mA tail and a flat 2.7 kΩ rail divider. Above
       1 MHz the rail falls to about 3 nV/√Hz at 10 MHz, not as 1/f, but the jitter row holds.
     - Bias testbench rail noise at 0.01, 0.1, 1, 10 and 30 MHz at 1.5 mA, 13.7 / 10.7 / 8.7 / 3.0 /
       2.1, 17.9 / 13.3 / 9.6 / 3.2 / 2.5 and 10.2 / 8.4 / 7.5 / 3.0 / 1.8 nV/√Hz (bias 1f61a1f).
       The rail's four lines of the budget at ss, 0.52 and 0.60 ps at N = 24 and 32
       (``rj_nNN_rail_*_ps``, model bench at ss, CI 38ff3a8). ``tests/test_railparts.py``. Failure
       note 'Rail noise from the bias block'.
   * - R35
     - The noise budget cannot run on a ring started from the operating point
     - Serious
     - The kick plan comes from the settled ring's own edges and is checked for gaps before the
       kicks run.
     - Model bench at ss ``rj_n24_ps`` and ``rj_n32_ps`` 0.940 and 0.993 ps (CI 38ff3a8). Row
       ``jitter`` met. ``tests/test_ringnoise.py``,
       test_a_plan_that_cannot_cover_the_cycle_fails_and_names_the_node. Failure note 'Ring
       source's kick plan extrapolated from a probe run'.
   * - R36
     - Relock across eight channels is slower than a cold start
     - Serious
     - Relock predicts its band from the period's law on the cold start's band step, and the
       handover's f/16 edge count is taken on the edge further from the window's opening (R40).
     - Model bench relocks from 24 to 32 and from 32 to 24 after a cold start at either end,
       ``relock_range_us`` 2.42, 3.43 and 3.48 µs (CI 38ff3a8). Logic bench cases relock_band_top
       and relock_band_bottom, with the prediction clamped at either end of the bank, passed.
       ``tests/test_logic_cases.py``,
       test_raw_prediction_follows_the_period_law_in_both_directions. Failure note 'Relock across
       the whole range'.
   * - R37
     - CI does not land on two cores
     - Serious
     - The closed run starts its rail at its running level and takes the 3 ps step inside itself,
       decks with the logic run at 2 ps steps, the oscillator bench sweeps its bands in one pass a
       tune voltage, and the bank fault has a short check of its own. The CPU budget is not met
       (pending rows budget-ci-cpu and budget-flow-cpu).
     - CI 38ff3a8 took 65.6 minutes and 252 CPU-minutes on eight cores, against 75 minutes pinned
       to two cores and about 150 CPU-minutes. The loop bench took 24.3, 22.4 and 25.4, the model
       bench 13.6, 28.2 and 14.0, the oscillator bench 9.8, 9.7 and 12.6, the flow 18.8 and the pump
       fault 14.8, 28.6 and 12.8 CPU-minutes (datasheet, *Simulation cost*). The model bench at ss
       lies near the 30 minutes that ``signoff/lovsa.toml`` allows its command. The present code
       was not run pinned to two cores. ``tests/test_loop_steps.py``,
       test_a_rail_that_starts_elsewhere_fails.
   * - R38
     - The transistor loop runs at a pump code the logic never chose
     - Serious
     - The closed run takes the band and pump code of the model's cold start with the real logic,
       and the whole deck's own tune voltage for 8 GHz in that band.
     - Loop bench ``model_band`` and ``model_trim`` 46 and 77, 53 and 144, 41 and 50, equal to the
       closed run's ``preset_band`` and ``preset_trim``. The step implies ``step_bw_mhz`` 17.58,
       17.61 and 21.39 MHz against ``model_bw_mhz`` 18.51, 18.47 and 20.10 MHz for the model's loop
       at those codes (CI 38ff3a8). ``tests/test_stepfit.py``,
       test_fit_tells_half_the_gain_from_the_whole, and ``tests/test_loop_preset.py``.
   * - R39
     - Cold start locks at the end of the tune range
     - Serious
     - Cold start trims and locks in the band whose mid-range lies nearer the target, as relock does.
     - Model bench ``lock_headroom_mv`` 84.4, 83.1 and 72.6 mV and ``lock_offset_steps`` −0.43,
       −0.41 and −0.48 over the nine channels (CI 38ff3a8). Every full cold start of the logic bench
       is checked to lock within 0.6 of a band step of mid-range, passed.
       ``tests/test_modelrun.py``, test_lock_point_known_answer. Failure note 'Cold start locked at
       the end of the tune range'.
   * - R40
     - Calibration counts the ring with the loop open on the same noisy rail
     - Serious
     - The quiet rail (R34), the count noise in the budget and the rail's noise as a seeded source
       in every cold-start, relock and dropout case of the model. Settling is judged on the phase
       error's 64-edge moving mean, and the handover's f/16 edge count is taken on the edge further
       from the window's opening.
     - Model bench ``count_noise_64_mhz`` 0.341, 0.358 and 0.302 MHz and ``count_noise_256_mhz``
       0.196, 0.212 and 0.167 MHz, and every calibration row met with the rail's noise from seeds
       1001 to 1023 (CI 38ff3a8). Logic bench group handover_edge_count (cases edge_count_wrap,
       edge_count_half, edge_count_phases, edge_count_gross and edge_count_rule), passed.
       ``tests/test_countnoise.py``, test_count_noise_of_white_noise, and
       ``tests/test_model_rail.py``, test_every_noisy_case_has_its_own_seed. Failure notes 'Cold
       start and relock with the rail's noise' and 'Handover edge count on an f/16 edge'.
   * - R41
     - A start-up bypass leaves a tail that the counts see
     - Serious
     - A complementary switch pair bypasses the reference's low-pass from power-on until a 0.5 µs
       timer that follows the supply runs out, so the bypass opens once and never at enable. The
       force DAC stays powered.
     - Bias testbench's own power-up run, the rail within 30 µV of its final value 0.544, 0.892 and
       0.313 µs after the supply, before the trim's first count at about 2.35 µs (bias 1f61a1f).
   * - R42
     - A split of the oscillator bench orphans locked rows
     - Serious
     - The oscillator bench stays whole, the bank fault has a short check of its own near bit 4,
       and the layout fault is planted in the global router's settings.
     - Faults bank_bit4_half (``benches/bank_check.py`` reports a band overlap under the
       specification's) and routing_adjustment_inverted (flow bench, 10448 violations) of
       ``signoff/lovsa.toml``, both caught (CI 38ff3a8, 4 of 4 faults). ``tests/test_bank_check.py``,
       test_regular_bank_passes_and_halved_bit4_fails, and ``tests/test_flow.py``,
       test_congested_run_gives_its_overflow.
   * - R43
     - The CPU budget did not add up
     - Serious
     - A budget of about 150 CPU-minutes on an idle machine and 75 minutes pinned to two cores, kept
       on the pending list while missed. It is not met (pending rows budget-ci-cpu and
       budget-flow-cpu).
     - CI 38ff3a8 took 252 CPU-minutes and 65.6 minutes on eight cores, and the flow 18.8
       CPU-minutes against the 10 planned. No run of the present code was pinned to two cores.

Findings after the release
--------------------------

These came after the release run, and the plan's review has no entry for them.

.. list-table::
   :header-rows: 1
   :widths: 5 17 8 32 38

   * - ID
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - A1
     - K_push was read 5 ns after supply steps, before the rail settled
     - Minor
     - Each supply level runs on its own from its operating point.
     - Oscillator bench rows ``kpush`` and ``kpush_step_5ns``; failure note 'Supply pushing read before
       the rail settled'.
   * - A2
     - Documents overstated the watchdog above 12 GHz, temperature after calibration and ff_hot_low's
       bandwidth
     - Minor
     - None; the documents state each limit.
     - Datasheet, logic reference, README; pending row crossing-model-bandwidth.
