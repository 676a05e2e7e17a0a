Handover at the end of the tune range
=====================================

The band search keeps the band whose mid-range count lies at or below the target, so the target can
lie up to a band step above mid-range, beyond the top of the usable tune range (0.50 V, code 455)
where the fine path is flat. In the model bench at tt on commit 6916a6e, the cold start and both
relocks at N = 27 forced code 455 on band 36, met both handover conditions there, released, and the
loop then needed 0.52 V, lost lock after about 3 µs and relocked on the same band again. Neither row
settled in its window (16 µs and 8.5 µs printed as unsettled).

Attempts
--------

Each attempt ran with the blocks in the design, in the model bench at tt, ss and ff and in the
logic bench.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 1
     - A count that meets both conditions on code 455 or 57 moves the band once and the handover
       starts again from that count, with the trim slope and the band step.
     - N = 27 locks at tt. In the logic bench case ``handover_range_end`` three of eight start phases
       counted at 455, moved, landed 5 to 7 cycles low in the next band and needed a third count
       (7.6 to 7.7 µs against 7 µs). Model bench with the sampler on the ring node and the unity
       table: relock_step 5.63 µs at ff (relock to N = 25 on the fine path bowed by −4%).
   * - 2
     - As 1, and a computed code on or beyond either end moves the band at once, for the first code
       and for corrections, since a count there would move the band anyway.
     - ``handover_range_end`` locks at every phase in 5.3 to 6.7 µs. Model bench: cold start 6.61 /
       6.54 / 6.62 µs and relock_step 3.51 / 3.54 / 4.59 µs at tt / ss / ff. The miss at ff is the
       relock to N = 25 on the fine path bowed by −4%: code 450 on band 29 counts 5 MHz low, the
       correction lies beyond 455 and moves to band 30, and the first code there, placed from the
       band step of the search's 64-cycle counts (±2 cycles, ±8 in a 256-cycle window), counts
       8.8 MHz high, so a third count follows.
   * - 3
     - As 2 with the isolated sampler and the detector-gain table, and a relock that starts its
       handover in the band above the one the search keeps where the target lies more than half a
       measured band step above the kept band's mid-range count.
     - Relocks start within half a band step of mid-range. relock_step 3.41 / 3.43 / 4.37 µs and
       relock_dropout 2.33 / 4.37 / 3.37 µs at tt / ss / ff. Both misses are a third count after a
       count 0.5 to 0.6 cycles from the target read beyond ±2: at ss, code 278 counted inside ±2 in
       three dropouts and outside it in the fourth.
   * - 4
     - As 3 with the handover tolerance at ±4 ring cycles, since a count on the target reads up to
       ±3 (one cycle of quantisation and up to one of decode error at each capture).
     - Cold start 5.49 / 6.56 / 6.43 µs, relock_step 3.39 / 3.37 / 3.43 µs and relock_dropout
       2.22 / 3.28 / 3.34 µs at tt / ss / ff. Every row met.

Fixed by attempt 4, which is in the design. The runs of attempts 3 and 4 are
``signoff sim signoff/lovsa.toml model --corner C`` at tt, ss and ff on the working tree of the
commit that widened the tolerance, attempt 3 before the tolerance changed. The logic bench case
``relock_nearer_band`` guards the nearer-band start, and the control logic reference gives the
tolerance's figures.
