Cold start and relock with the rail's noise
============================================

With the tune line forced, the ring follows its regulated rail unsuppressed, so every count of the
band search and of the trim and handover sees the bias block's noise on ``vring``. The model's ring
now takes that noise through K_rail from a seeded sequence in every cold-start, relock, dropout and
supply case (page *Loop model*, section Cases). With the present bias block no settling row of the
model is met at any corner. The calibration itself mostly finishes in time, but the locked loop's
phase error wanders by several ps rms and slips cycles, so no case stays within ±2 ps.

The counts' rms frequency error with the loop open, from the bias block's ``.noise`` at the ring's
1.5 mA and the rail pushing at N = 32 (the larger of N = 24 and 32):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Rail noise at 100 kHz / 1 MHz / 10 MHz (nV/√Hz)
     - 99 / 79 / 22
     - 114 / 88 / 19
     - 82 / 65 / 26
   * - K_rail at N = 24 / 32 (MHz/mV)
     - 17.7 / 25.0
     - 14.0 / 20.4
     - 19.8 / 27.5
   * - 64-cycle count (MHz rms)
     - 2.75
     - 2.55
     - 2.52
   * - 256-cycle count (MHz rms, ring cycles rms)
     - 1.60, 1.64
     - 1.53, 1.57
     - 1.44, 1.48

The rows below come from ``signoff sim signoff/lovsa.toml model --corner C`` at tt, ss and ff, on
commit a9fe47a without the rail's noise and on commit 064e622 with it. The quiet rail is the same
cases on the parameter files of those runs with a density of 20 nV/√Hz up to 1 MHz, falling as 1/f
above, and the corner's K_rail, run as ``benches/model_rail.py --params RUN/model_params.txt
--folder F --krail-mhz-per-mv K --level-nv 20 --corner-mhz 1`` on commit 064e622. The same script
with no rail gave every figure of the run without noise at each corner. Times printed as 9.0 and 8.5
are cases that did not settle in their windows. The lock flag's last rise is printed for reading
beside each case (``lock_rise_*``) and stands for the calibration's own time. Without noise it rises
0.2 to 0.4 µs after the settling time.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Row: no noise / present rail / quiet rail
     - tt
     - ss
     - ff
   * - ``cold_start_us`` (at most 7)
     - 5.54 / 9.0 / 8.89
     - 6.59 / 9.0 / 8.88
     - 6.37 / 9.0 / 8.88
   * - ``relock_step_us`` (at most 4)
     - 3.39 / 8.5 / 8.90
     - 3.37 / 8.93 / 8.87
     - 3.37 / 8.5 / 8.90
   * - ``relock_range_us`` (at most 4)
     - 2.27 / 8.5 / 8.87
     - 3.33 / 8.5 / 7.33
     - 3.10 / 8.5 / 8.87
   * - ``relock_dropout_us`` (at most 4)
     - 2.22 / 8.5 / 8.35
     - 3.34 / 8.5 / 8.34
     - 3.34 / 8.5 / 8.34
   * - ``bw_mhz`` (15 to 25)
     - 16.60 / 16.74 / 16.60
     - 21.66 / 16.10 / 21.67
     - 22.57 / 23.02 / 22.57
   * - ``peaking_db`` (at most 1.5)
     - 0.69 / 0.69 / 0.69
     - 0.48 / 0.52 / 0.48
     - 0.88 / 0.90 / 0.88
   * - ``lock_headroom_mv``
     - 75.5 / 80.0 / 75.8
     - 71.2 / 60.8 / 70.7
     - 70.1 / 72.2 / 70.4
   * - ``supply_pp_ps`` (stretch, at most 5)
     - 0.29 / 157.8 / 4.80
     - 0.67 / 33.6 / 4.43
     - 0.05 / 160.7 / 4.03
   * - ``model_assertion_failures``
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - Lock flag's last rise, cold starts (µs)
     - 5.73 / 7.81 / 7.81
     - 6.88 / 6.88 / 7.92
     - 6.77 / lost / 5.73
   * - Lock flag's last rise, one-step relocks (µs)
     - 3.68 / lost / 3.68
     - 3.68 / 5.86 / 4.71
     - 3.68 / lost / 4.60
   * - Lock flag's last rise, dropouts (µs)
     - 2.54 / 3.69 / 4.73
     - 3.69 / 4.84 / 3.69
     - 3.58 / 4.73 / 3.69

With the present rail the phase error over each case's last microsecond is 4.5 to 48 ps rms at tt
(median 11.7), 3.0 to 8.8 at ss (median 4.8) and 6.9 to 44 at ff (median 21.9), cycle slips
included. The lock flag was low at the end of ``relock_up_n30`` and
``relock_range_down_n24_trim32`` at tt and of ``cold_start_n27``, ``cold_start_n31``,
``relock_up_n25``, ``relock_up_n30`` and ``relock_mid_above_n28`` at ff, so the cold-start lock points of N = 27 and 31 at ff are missing. The
lock flag rose late in ``cold_start_n32`` (7.81 µs) and four relocks (4.71 to 4.83 µs) at tt, in four
relocks and dropouts at ss (4.65 to 5.86 µs) and in three at ff (4.72 to 8.26 µs). At ss the walk's
relocks to N = 27 ended one band higher than without noise (44 instead of 43) at 0.21 V, where the
loop's gain is lower, and gave the lowest bandwidth of the three corners, 16.1 MHz.

With the quiet rail the phase error is 0.34 to 1.5 ps rms and no case loses lock, but it still
crosses ±2 ps at random up to the end of most windows, so the settling rows miss by as much as
before. The calibration takes one or two more handover counts in a few cases: the lock flag rose
after 7.81 µs in ``cold_start_n25`` at tt and 7.92 µs in ``cold_start_n32`` at ss, and after 4.60 to
4.73 µs in ``relock_dropout_n24_3`` at tt, ``relock_down_n28`` at ss and ``relock_up_n26`` at ff.
The supply sine's peak-to-peak phase, which now holds the random phase too, is 4.0 to 4.8 ps.

Open
----

No change to the design or its logic was tried. Three points are open:

- The rows ask for settling within ±2 ps, which a single run with random phase error of about
  0.7 ps rms per edge cannot show, since excursions past 2 ps keep recurring. The settling rows
  with the rail's noise in need a definition for a noisy loop, for example the phase error
  averaged over a fixed number of edges, or its difference from a run with the same rail sequence
  started in lock. Until that is settled the bench keeps the noiseless definition.
- The present rail must become the quiet one (LOVSA plan review, R34 and R40). With it the counts
  wander 0.28 to 0.37 MHz rms over 256 cycles, and the handover still needs an extra count now and
  then, which costs about 1.1 µs each time and takes a few cases past 7 and 4 µs.
- The supply sine's row read with noise in now measures the random phase as well, which the quiet
  rail alone keeps under 5 ps.
