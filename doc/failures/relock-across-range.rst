Relock across the whole range
=============================

A single NDIV write from 24 to 32 relocked later than a cold start. The relock predicted its band as
the last band plus round(64·ΔN / step), linear in frequency, from the band step that the search had
measured at the old channel. The bank's capacitance is linear in the band code, so the period and
not the frequency is close to linear in it, and the step at 8 GHz is about 1.8 times the step at
6 GHz. The prediction for a jump from 24 to 32 lay four to six bands above the band needed and the
one for 32 to 24 five bands below it, outside the eight-band window of the search, which then
ended on the window's edge and widened to all 64 bands (about 1.7 µs more). At ff the handover
after the widened search then took four counts: −8 cycles, then −1 and +1, each refused because the
window held 511 or 513 f/16 edges, then 0. At N = 32 every capture lands at nearly the same place in
the f/16 cycle, and these windows opened within a cycle of an f/16 edge, so a count one cycle off
256·N also read one edge off 16·N.

The model bench's range relocks (a cold start at one end, the other end written 9 µs after enable,
the first written again 9 µs later), run on the parameter files of the model bench at commit
34f7d9d with the logic of that commit, gave these times from the write:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Relock (cold start channel)
     - tt (µs)
     - ss (µs)
     - ff (µs)
   * - 24 to 32 (24)
     - 3.72
     - 5.00
     - 7.30
   * - 32 to 24 (32)
     - 3.85
     - 4.04
     - 3.74
   * - back to 24 (24)
     - 3.72
     - 3.77
     - 3.91
   * - back to 32 (32)
     - 3.73
     - 5.00
     - 4.92

Attempts
--------

Attempt 1 ran in a trial case of the model at tt, ss and ff and in the logic bench, and attempt 2 in
the model bench at tt, ss and ff and in the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 1
     - The prediction follows the period's law: the last band plus round(64·ΔN·N_band / (step·N)),
       with N_band the channel the step was measured at. A cold start trims in the band whose
       mid-range lies nearer the target (failure note *Cold start locked at the end of the tune
       range*). A count that meets the ring tolerance but misses the edge count by one aims the next
       code two cycles to the side that the edge count pointed to.
     - On the ring tables of tt, ss and ff the prediction lies within one band of the band needed
       for every jump tried, and no range relock widens its search: a cold start at N = 24 with 32
       written 16 µs after enable and 24 at 25 µs relocked in 2.07, 3.34 and 2.22 µs and back in
       2.20, 3.50 and 3.31 µs at tt, ss and ff. The logic bench failed ``r1_ndiv_range`` and
       ``r20_dropout_trim``: each count after a miss crossed the edge again on the other side (−1
       with 511 edges, then +3 with 513). A window opens where the count before it ended, so after
       a count that fell short of the edge the next window starts just before it, and a positive
       error crosses it.
   * - 2
     - As 1, but such a count is taken again at the same code, in a window that opens two cycles
       after the last one closed. It starts on the far side of the edge, where the same frequency
       error no longer crosses one.
     - Both logic bench cases lock after one repeated count. Range relocks 2.07 to 2.27 µs at tt,
       3.21 to 3.34 µs at ss and 2.12 to 3.10 µs at ff. Every row met.

Fixed by attempt 2, which is in the design. The range relocks of attempt 2 are from
``signoff sim signoff/lovsa.toml model --corner C`` at tt, ss and ff on the working tree of the
commit that holds this page. The logic bench cases ``relock_band_top`` and ``relock_band_bottom``
guard the prediction where it is clamped at band 63 and at band 0.
