Handover edge count on an f/16 edge
===================================

The handover's prescaler condition counted the f/16 edges of a 256-cycle window on the wrap of the
ring count's low four bits alone. A window of 256·N + e cycles that opens d cycles past the counted
edge holds 16·N + floor((d + e)/16) edges, so a count within the ±4 ring tolerance missed 16·N by
one whenever the window opened within \|e\| cycles of the edge, and the sequencer took the count
again at the same code, 272 cycles (1.1 µs) later. The rail's noise spreads e, so such retakes
become more frequent.

The sequencer testbench of the logic bench's group ``handover_edge_count``, run in Icarus on the
sequencer of commit 91f4fac, retook the first handover count in 3, 6, 9 and 12 of the 48 openings
(16 phases at N = 24, 28 and 32) for e of ±1, ±2, ±3 and ±4 (each sign alike), exactly \|e\| in
16, and handed over in all others.

Fix
---

The edge count is now taken on whichever edge of f/16 lies furthest from the window's opening
phase: the wrap for an opening phase of 4 to 11, the edge 8 cycles later for the others. Every
window then opens 4 to 11 cycles past the counted edge, so a count within ±4 cycles always holds
16·N edges, and a count 12 or more cycles off never does (16 or more before). A count 8 cycles off
meets the edge count at half the phases and is refused by the ring condition. The synthesised logic
went from 6500 to 6410 generic cells in ``make rtl``.

Runs
----

Every figure below is from the working tree of commit 9a7f432, which holds the fix.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - ``make logic-handover`` (720 placed first counts)
     - Every count of −4 to +4 handed over at once at all 16 phases and N = 24, 28 and 32, no
       retake. Every count of ±8, ±12 and ±16 corrected. The edge count missed every count of ±12
       and ±16 and half of those of ±8.
   * - ``signoff sim signoff/lovsa.toml logic``
     - 0 failures of 62 cases, 0 outputs unknown after reset, 97 s of model and testbench CPU
   * - Logic bench (``benches/logic.sh``) on a copy with ``tests/faults/handover_prescaler_only.patch``
       applied and the model rebuilt
     - 9 failures of 62, among them ``edge_count_gross`` (48 counts of ±8 handed over) and assertions
       of a handover with the ring condition missed
   * - ``signoff sim signoff/lovsa.toml flow``
     - 7811 cells, 0 violations, setup slack 0.547 ns at the slow corner, hold slack 0.022 ns at the
       fast corner, 1090 s of CPU
   * - ``signoff sim signoff/lovsa.toml model --corner tt`` (no rail noise in the model)
     - cold_start 5.538 µs, relock_step 3.39 µs, relock_dropout 2.218 µs, bandwidth 16.6 MHz,
       peaking 0.689 dB, no assertion. The jitter rows print no figure at tt, because the bench
       judges jitter at ss only.

The model bench of this clone carries no rail noise, so its calibration rows equal those before the
fix (5.54 µs cold start at tt). The cold-start and relock rows with the rail's noise in the model were
not run here.
