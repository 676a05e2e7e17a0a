Cold start and relock with the rail's noise
============================================

With the tune line forced, the ring follows its regulated rail unsuppressed, so every count of the
band search and of the trim and handover sees the bias block's noise on ``vring``. The model's ring
takes that noise through K_rail from a seeded sequence in every cold-start, relock, dropout and
supply case (page *Loop model*, section Cases). With the present bias block no settling row of the
model is met at any corner. The locked loop's phase error wanders by 3 to 48 ps rms and slips
cycles, so no case settles even on the 64-edge moving mean, and several cases lose lock. With the
quieter rail that the new bias block gives at ss, every case settles and the slow corner meets every
settling row, while tt and ff still miss by one extra handover count in a few cases.

Settling on a noisy loop
------------------------

The settling rows were first read edge by edge against a ±2 ps bound. A loop with random phase
error of about 0.7 ps rms keeps crossing 2 ps, so even the quiet rail gave no settled case. The
random part belongs to the jitter row and its noise budget, so the bench now judges settling on the
phase error's mean over 64 reference edges (256 ns) against the mean over the case's last
microsecond, which the moving mean must hold within ±2 ps over that microsecond, with ``lock`` high
over the last 16 edges (page *Loop model*, section Cases). A mean over 16 edges was tried first. On
the quiet-rail logs of commit 064e622 it left 24 cases at tt and 16 at ss unsettled, because the
random error wanders over 100 to 160 ns (between the loop's zero and crossover the ring's noise is
suppressed only to first order), and the 16-edge mean of ``cold_n24`` at tt still had 0.94 ps rms
against 0.98 ps edge by edge. With the 64-edge mean and the level over the last microsecond, the
same logs gave no unsettled case.

On the noise-free runs every settling time moved by 48 to 220 ns, within the 256 ns window. These
are ``benches/model_rail.py`` without a rail on the parameter files of the runs below (commit
bbe8db3), compared with the edge-by-edge figures of the same cases on commit 064e622:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row, edge by edge / 64-edge mean (µs)
     - tt
     - ss
     - ff
   * - ``cold_start_us``
     - 5.54 / 5.69
     - 6.59 / 6.71
     - 6.37 / 6.57
   * - ``relock_step_us``
     - 3.39 / 3.54
     - 3.37 / 3.51
     - 3.37 / 3.50
   * - ``relock_range_us``
     - 2.27 / 2.43
     - 3.33 / 3.47
     - 3.10 / 3.15
   * - ``relock_dropout_us``
     - 2.22 / 2.33
     - 3.34 / 3.48
     - 3.34 / 3.54

Bandwidth, peaking, lock headroom and the supply sine's phase did not change.

Rows with the rail's noise
--------------------------

The present rail is ``signoff sim signoff/lovsa.toml model --corner C`` at tt, ss and ff on commit
bbe8db3. The rail's ``.noise`` now comes from the noise budget's deck, whose ring load is 0.25 mA
where the model bench's own deck drew 1.5 mA. That raised the rail's noise at ss by about 7% (at
100 kHz / 1 MHz / 10 MHz: 100 / 80 / 23 nV/√Hz at tt, 122 / 95 / 20 at ss, 83 / 66 / 26 at ff).
The quiet rail is ``benches/model_rail.py --params RUN/model_params.txt --krail-mhz-per-mv K
--points 0.01:17.9,0.1:13.3,1:9.6,10:3.2,30:2.5`` on those runs' parameter files and K_rail, that
is the new bias block's ss spectrum (nV/√Hz at MHz) at every corner, held at 17.9 below 10 kHz and
at 2.5 above 30 MHz. The noise-free column is the runs above. Times printed as 9.0 and 8.5 are cases
that did not settle in their windows.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Row: no noise / present rail / quiet rail
     - tt
     - ss
     - ff
   * - ``cold_start_us`` (at most 7)
     - 5.69 / 9.0 / 7.61
     - 6.71 / 9.0 / 6.70
     - 6.57 / 9.0 / 6.41
   * - ``relock_step_us`` (at most 4)
     - 3.54 / 8.5 / 4.50
     - 3.51 / 8.5 / 3.50
     - 3.50 / 8.5 / 4.39
   * - ``relock_range_us`` (at most 4)
     - 2.43 / 8.5 / 3.64
     - 3.47 / 8.5 / 3.52
     - 3.15 / 8.5 / 3.40
   * - ``relock_dropout_us`` (at most 4)
     - 2.33 / 8.5 / 3.56
     - 3.48 / 8.5 / 3.47
     - 3.54 / 8.5 / 3.47
   * - ``bw_mhz`` (15 to 25)
     - 16.60 / 16.60 / 16.40
     - 21.66 / 16.10 / 21.66
     - 22.57 / 22.25 / 22.57
   * - ``peaking_db`` (at most 1.5)
     - 0.69 / 0.69 / 0.70
     - 0.48 / 0.52 / 0.48
     - 0.88 / 0.90 / 0.88
   * - ``lock_headroom_mv``
     - 75.5 / 77.9 / 75.6
     - 71.2 / 61.3 / 61.1
     - 70.1 / 72.3 / 73.9
   * - ``supply_pp_ps`` (stretch, at most 5)
     - 0.29 / 158.6 / 5.07
     - 0.67 / 38.3 / 3.78
     - 0.05 / 159.1 / 4.81
   * - ``model_assertion_failures``
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - ``count_noise_64_mhz``
     - 0 / 2.78 / 0.33
     - 0 / 2.73 / 0.27
     - 0 / 2.53 / 0.36
   * - ``count_noise_256_mhz``
     - 0 / 1.62 / 0.21
     - 0 / 1.64 / 0.17
     - 0 / 1.45 / 0.23
   * - Lock flag's last rise, cold starts (µs)
     - 5.73 / 7.81 / 7.81
     - 6.88 / 8.03 / 6.88
     - 6.77 / lost / 6.77
   * - Lock flag's last rise, one-step relocks (µs)
     - 3.68 / lost / 4.71
     - 3.68 / 4.83 / 3.68
     - 3.68 / lost / 4.60
   * - Lock flag's last rise, dropouts (µs)
     - 2.54 / 3.69 / 3.58
     - 3.69 / 4.84 / 3.69
     - 3.58 / 4.73 / 3.69
   * - Cases with 1 / 2 / 3 or more handover counts, of 50
     - 42 / 8 / 0, 25 / 19 / 6, 39 / 9 / 2
     - 30 / 20 / 0, 30 / 15 / 5, 34 / 16 / 0
     - 37 / 13 / 0, 32 / 15 / 3, 34 / 14 / 2

The last row gives the three columns in the same order, no noise, present rail and quiet rail
(``handover_counts_CASE``). The ss run's noise budget gave
``rj_ps`` 4.79 (N = 32, 4.08 at N = 24), which misses the jitter row of 4 ps.

With the present rail the phase error over each case's last microsecond is 4.7 to 48 ps rms at tt
(median 12.1), 3.2 to 10.2 at ss (median 5.2) and 7.0 to 44 at ff (median 22.2), cycle slips
included. The lock flag was low at the end of ``relock_up_n28``, ``relock_up_n30`` and
``relock_range_down_n24_trim32`` at tt, and of ``cold_start_n25``, ``cold_start_n27``,
``cold_start_n31``, ``relock_up_n25``, ``relock_up_n27``, ``relock_up_n30``, ``relock_down_n27``
and ``relock_mid_above_n28`` at ff. Up to three handover counts were taken (four in
``relock_down_n27`` at ff), each about 1.1 µs.

With the quiet rail the phase error is 0.44 to 1.2 ps rms, no case loses lock and every case
settles. At ss all four settling rows are met. There the noise moved the second handover count
among the cases (six cases lost it and two gained it) but added no third. At tt and ff a third count, which the
noise-free runs never take, puts three cases past the rows: ``cold_start_n25`` at tt (7.61 µs),
``relock_bowp_down_n31`` at tt (4.50 µs) and ``relock_down_n27`` at ff (4.39 µs), with
``relock_bowm_down_n31`` at ff also on three counts but within 4 µs. The tt and ff columns apply the
ss spectrum with each corner's K_rail, since the new bias block's tt and ff spectra were not at
hand.

Open
----

No change to the design or its logic was tried here. Three points are open:

- The present rail must become the quiet one (LOVSA plan review, R34 and R40). The quiet-rail
  figures above estimate it before the new bias block lands, and must be taken again from the
  model bench once it has.
- With the quiet rail the handover still takes a third count now and then at tt and ff, about
  1.1 µs each time, which takes a cold start past 7 µs and two relocks past 4 µs. The sequencer's
  change to the window's f/16 edge count is expected to act on those counts and is not in these
  runs.
- The supply sine's row read with noise in also measures the random phase, which the quiet rail
  keeps at 3.8 to 5.1 ps.
