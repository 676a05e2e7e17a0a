Control logic
=============

``lovsa_ctrl`` calibrates the loop from a cold start, hands it over to the sampling loop and watches
the lock. It is synthesisable SystemVerilog in ``rtl/``, one module a file, with the shared constants
in ``lovsa_pkg``. The transistor deck runs it through d_cosim behind ``rtl/lovsa_cosim.v``, the
real-number model instantiates it unchanged, and ``make rtl`` lints it with Verilator and synthesises
it with Yosys (6500 cells in the generic library, no latch).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - ``refclk``
     - in
     - Buffered reference from the reference buffer, 250 MHz. Clocks the reference domain.
   * - ``rst_n``
     - in
     - Asynchronous reset, released synchronously in each domain.
   * - ``stage[3:0]``
     - in
     - Prescaler outputs ``s0`` to ``s3``. Read as a binary number they count up once per ring
       cycle. ``stage[3]`` (f/16) clocks the prescaler domain.
   * - ``stage_copy[3:1]``
     - in
     - Prescaler outputs ``sc1`` to ``sc3``, the copies of stages 1 to 3 taken on the rising edge
       of the stage below (section *Frequency count*).
   * - ``reg_addr[2:0]``, ``reg_wdata[15:0]``, ``reg_we``, ``reg_re``, ``reg_rdata[15:0]``
     - in, out
     - Register port, synchronous to ``refclk``. ``reg_rdata`` follows ``reg_addr`` in the same
       cycle, and ``reg_re`` with the STATUS address clears its sticky bits.
   * - ``band[5:0]``
     - out
     - Ring band, to the ring's bank.
   * - ``trim[7:0]``
     - out
     - Pump code, to the pump.
   * - ``fcode[8:0]``, ``tune_force``
     - out
     - Force DAC code and the force enable of the filter (port ``force`` of the analog blocks).
   * - ``pump_en``
     - out
     - Pump enable.
   * - ``lock``
     - out
     - Locked, as in STATUS.
   * - ``cycle_count[7:0]``
     - out
     - Ring cycles between the last two captures, modulo 256, for the testbenches.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 12 80

   * - Address
     - Register
     - Bits
   * - 0
     - CTRL
     - [0] enable, [1] relock (a written 1 requests a relock and reads back 0), [2] manual
   * - 1
     - NDIV
     - [5:0] N, reset value 32. A write whose whole 16-bit value lies outside 24 to 32 is refused,
       sets ``bad_n`` and leaves the running lock alone.
   * - 2
     - BAND
     - [5:0] band in use. In manual mode the written value drives ``band``.
   * - 3
     - TRIM
     - [7:0] pump code in use. In manual mode the written value drives ``trim``.
   * - 4
     - STATUS
     - [0] lock, [1] lol, [2] ref_lost, [3] unreachable, [4] bad_n, [5] trim_valid, [8:6] state.
       lol, ref_lost, unreachable and bad_n are sticky and clear when STATUS is read. A new event
       in the cycle of the read wins over the clear.
   * - 5
     - COUNT
     - [7:0] error of the last 256-cycle ring count against 256·N, signed, saturated at ±127.

The state field reads 0 idle, 1 start, 2 search, 3 trim, 4 handover, 5 settle, 6 locked and
7 unreachable. A relock passes through state 1 while it forces mid-range.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Status bit
     - Meaning to the host
   * - lock
     - The sampling loop holds the channel. Low during every calibration and relock.
   * - lol
     - Lock was lost since the last read and a relock was started without the host.
   * - ref_lost
     - The reference was missing for about two periods since the last read, or the ring ran above
       12 GHz. The pump was gated off and ``lock`` cleared at once.
   * - unreachable
     - The target cannot be reached in any band, or its trim code falls outside 33 to 255. The
       filter is forced to mid-range with the pump off until a new N or a relock request.
   * - bad_n
     - An NDIV write was refused.
   * - trim_valid
     - A cold start has measured the loop gain. Until it is set, every relock cause restarts the
       cold start.

Manual mode holds ``band`` and ``trim`` at the register values, keeps ``tune_force`` low and
``fcode`` at mid-range, and drives ``pump_en`` from the enable bit while the ring runs below 12 GHz.
Reset and the idle state leave the filter unforced, so a host can set manual mode from reset without
the filter being pulled to mid-range first.

Calibration sequence
--------------------

Counts are taken in ring cycles (section *Frequency count*). The force DAC gives
0.10 + 0.45·code/511 V, and the codes below are parameters of the RTL.

.. list-table::
   :header-rows: 1
   :widths: 14 62 24

   * - Step
     - Action
     - Reference cycles
   * - Start-up
     - Band 32, filter forced to code 256 (0.325 V), pump off.
     - 50
   * - Band search
     - Binary over bits 5 to 0. Each trial settles 2 cycles and counts 64, and keeps its bit when
       the count is at most 64·N. The first count (band 32, mid-range) is kept as the ring's speed
       index. The search ends on the highest band whose mid-range count is at most 64·N. Where
       64·N lies more than half a band step above that count, the trim and the handover take the
       band above, whose mid-range lies nearer the target. The band step is the count difference
       of the last two trials, which are neighbouring bands.
     - 6 × 69 = 414
   * - Trim
     - Forces code 85 (0.175 V), settles 16, counts 256, then code 426 (0.475 V) the same way.
       With dR the difference of the two counts, the trim is round(13300 · 341 / (256 · dR)),
       which holds K_VCO·I_pump at the product that gives code 128 to a secant of 0.45 GHz/V.
       The pump code is the trim times the detector-gain table's scale (section *Detector-gain
       table*). N_trim is stored and ``trim_valid`` set.
     - 560
   * - Handover
     - The first code is the linear interpolation of the target between the two trim points. Each
       count settles 16 and counts 256. Both conditions release the force and enable the pump:
       prescaler edges in the window exactly 16·N, and the ring count within ±4 of 256·N.
       Otherwise the next code comes from regula falsi with the Illinois rule inside the bracket of
       the nearest points measured below and above the target. The prescaler edges are counted on
       the edge of f/16 that lies furthest from the window's opening phase (see below). A first
       code on or beyond 57 or 455
       (0.15 or 0.50 V), a later code beyond them, and a count that meets both conditions on either
       end each move the handover to the neighbouring band once, since the loop could not track at
       the end of the range.
     - 287 a count, at most 8
   * - Settle
     - The sampling loop acquires the phase, then ``lock`` rises.
     - 120
   * - Locked
     - Back-to-back 256-cycle windows. The error of a single window beyond ±2 ring cycles, or the
       sum of the errors from the first window after settle beyond ±2, declares loss of lock.
     -

A cold start with one handover count takes 1431 cycles (5.7 µs) plus the phase acquisition. The
architecture planned 1382. Each decision waits for the capture pipeline and each division takes 12
cycles, which adds 49. On the present fine path the handover needs 3 to 5 counts at the typical
corner (failure note *Handover stalled on the concave fine path*), so the cold start there takes 8 to
10 µs until the fine path is linearised.

Relock keeps the trim and sets it to round(trim · N_trim² / N²), since K_VCO follows f² on a
linear fine path. It forces mid-range for 16 cycles and predicts the band from the last band, the
channel N_band it was found for and the band step measured there. Because the bank's capacitance is
linear in the band code, the period and not the frequency is close to linear in it, so the step
found at N_band shrinks as N_band/N at the new channel, and the prediction is the last band plus
round(64·ΔN·N_band / (step·N)), clamped to 0 to 63. A prediction linear in frequency, the last band
plus round(64·ΔN / step), put a jump from N = 24 to 32 four to six bands too high and one from 32
to 24 five bands too low (failure note *Relock across the whole range*). The relock then searches
the eight bands from the prediction less 4 to the prediction plus 3 in three binary steps, the
window held inside 0 to 63. A search that ends on the window's edge, other than band 0 or 63,
widens to all 64 bands. The search ends on the highest band whose mid-range count lies at or below
the target. Where the target lies more than half a band step above that count, the handover starts
in the band above instead, from a mid-range count taken one band step up, so that its first code
lies within half a band step of mid-range, where the trim slope holds best. The handover starts
from mid-range on the rescaled trim slope and brackets the target as above. A relock with one
handover count takes 630 cycles (2.5 µs) plus the acquisition.

The prescaler condition counts the f/16 edges between the window's first and last capture, and
the window's opening phase chooses which edge of f/16 is counted. With d the low four bits of the
ring count at the first capture, measured from the counted edge, a window of 256·N + e cycles holds
16·N + floor((d + e)/16) counted edges. Counted on the wrap of the low four bits alone, a count
within the ring tolerance therefore missed 16·N by one whenever the window opened within \|e\| cycles
of that edge, one window in 16 for each cycle of error, and the count was taken again at the same
code, 272 cycles (1.1 µs) later. The logic counts the wrap for an opening phase of 4 to 11 and the
edge 8 cycles later for the others, so every window opens 4 to 11 cycles past the edge it counts.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Error of the count (ring cycles)
     - Prescaler condition
   * - −4 to +4
     - Met at every opening phase
   * - ±5 to ±11
     - Met at part of the phases (at ±8, half of them)
   * - ±12 and beyond
     - Missed at every opening phase

The ring condition refuses every count beyond ±4 cycles, so a count it accepts always meets the
prescaler condition, and a count 12 or more cycles off, such as a capture one f/16 period wrong,
fails both. The retake of a count that meets the ring condition and misses the edge count stays in
the sequencer, since it could only be reached with a ring tolerance wider than 4 cycles.

The handover tolerance is ±4 ring cycles, the plan's widest. A 256-cycle count carries its own
quantisation of one cycle and the capture's decode error at each end, at most one cycle each on the
prescaler testbench, so a count taken on the target can read up to ±3. With ±2, counts 0.5 to 0.6
cycles off the target were refused: the model bench at ss took a third count in one of eight
dropouts (4.37 µs) and at ff in one relock (4.37 µs). The model bench at tt, ss and ff on the same
logic with each tolerance (``signoff sim signoff/lovsa.toml model --corner C``, with the
detector-gain table and the relock's nearer-band start) gave these worst figures of the cold-start,
relock and dropout rows:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Tolerance
     - tt (µs)
     - ss (µs)
     - ff (µs)
   * - ±2
     - 6.56, 3.41, 2.33
     - 6.65, 3.43, 4.37
     - 5.43, 4.37, 3.37
   * - ±3
     - 6.47, 3.39, 2.22
     - 6.67, 3.41, 3.28
     - 6.43, 3.43, 3.34
   * - ±4
     - 5.49, 3.39, 2.22
     - 6.56, 3.37, 3.28
     - 6.43, 3.43, 3.34

±4 keeps every row inside its limit at the three corners and gives the best worst case of each, so it
was taken. The sampling loop then starts from up to 4 MHz of frequency error, and in these runs
every case of the model, whose detector is the sampler's measured transfer, still settled within its
row. The transistor loop bench starts near lock and does not test this acquisition.
The bandwidth and peaking rows do not move with the tolerance. An earlier run at tt on commit
6916a6e, before the prescaler's copies, gave two relocks to N = 30 that did not settle in 8.5 µs
with ±4, because the stage bits' ripple then made counts read several cycles off.

A relock starts on an accepted N write, a relock request, a loss of lock and a returned reference.
While ``trim_valid`` is low each of these restarts the cold start instead. Leaving manual mode with
enable high starts a cold start. The sequence holds while ``ref_lost`` is high.

The target is unreachable after 8 handover counts, when the bracket has closed to one code with the
conditions still failing, when the handover code lies outside the usable range with no neighbouring
band left, and when the trim code falls outside 33 to 255.

Detector-gain table
-------------------

The trim holds K_VCO·I_pump, while the sampler's gain K_PD still follows the corner. The module
``lovsa_kpd_table`` gives a scale in 64ths, addressed by the speed index (eight bins) and by N, and
the pump code is min(255, round(trim · scale / 64)). Before ``trim_valid`` the pump code is the
trim itself. The sequencer keeps the unscaled trim, because its handover slopes and the relock's
rescaling come from it, and relock keeps the speed index with the trim. A relock whose search widens
to all 64 bands starts again at band 32 and mid-range, so it measures the speed index again, the same
count. The module is generated by
``make kpd-table`` (``benches/kpd_table.py``) from the sampler testbench at tt, ss and ff. Each entry
is K_ref / K_PD, with K_PD interpolated linearly in ring frequency within a corner and in speed index
between the corners, and held beyond them. K_ref = 0.525 V/rad centres the model's bandwidth.

Clock domains
-------------

The prescaler domain, clocked by ``stage[3]``, holds two 8-bit Gray counters of f/16 edges, one on
each edge, and the reference watchdog. Everything else runs on ``refclk``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Crossing
     - Scheme
   * - Gray counts and stage bits
     - Captured together every ``refclk`` edge and passed through two flip-flops. Each Gray count
       changes one bit at a time.
   * - Watchdog flag
     - Sets the ``ref_lost`` gate asynchronously, and is released through a two-flip-flop
       synchroniser clocked by the returned reference.
   * - ``rst_n``
     - Asynchronous assertion, release through a two-flip-flop synchroniser in each domain.
   * - NDIV to the watchdog
     - Not used. The watchdog counts its own f/16 edges and needs no N.

Frequency count
---------------

The ring count of a capture is 16·W + v, where v is the captured stage value and W the number of
f/16 wraps. When the decoded bit 3 is high the last f/16 edge was a rise, so W is taken from
the Gray counter of falling edges, which settled at least half an f/16 period earlier, and when it
is low from the counter of rising edges. A Gray count read during its own update therefore never
enters the count.

The stage bits ripple. Each higher bit toggles a stage delay after the bit below it falls, so the
raw bits read 2, 4 or 8 ring cycles low just after a carry. The prescaler therefore also brings
out ``stage_copy[3:1]``. Copy k is a flip-flop clocked on the rising edge of stage k−1, the edge on
which stage k does not move, and it takes the complement of stage k. The capture decodes

* b0 = ``stage[0]``,
* b_k = ``stage[k]`` when b_(k−1) is 1, else ``stage_copy[k]``.

When b_(k−1) is 1, stage k last moved at least a whole period of stage k−1 earlier, and when it is
0 the copy last moved half a period earlier, so the bit read has settled in either case. A capture
that reads a stale ``stage[0]`` also reads the higher bits stale, because they move later still, so
the decoded value is one consistent count, right to one ring cycle whatever the capture instant.
The decoded b3, not the raw ``stage[3]``, picks the settled Gray counter. The prescaler testbench
checks the decode at every instant of its transients from 3 to 20 GHz (failure note *Stage bits
read mid-ripple*).

Reference watchdog
------------------

A toggle flip-flop in the reference domain changes state on every ``refclk`` edge. Two copies of the
watchdog, one on each edge of ``stage[3]``, synchronise the toggle and flag when three of their own
edges pass without a change. Either copy clears ``lock``, sets ``ref_lost`` and gates ``pump_en`` at
once, whatever level the reference stopped at. A copy starts counting only after it has seen a
toggle, because the reference domain leaves reset later. The logic bench stops the reference at
either level and sees ``lock`` low within three periods of the first missing edge.

The toggle changes once per reference period, so the watchdog also flags with the reference running
whenever the ring runs above 12 GHz (three f/16 edges within 4 ns). Calibration and relock stay below
that. Manual mode can reach it at the highest band codes, and there it sets ``ref_lost`` and holds
``pump_en`` low.

Testbenches
-----------

The logic bench (``benches/logic.sh``) closes the logic's loops around the real-number model with
typed-in parameter sets under ``tests/cases/``, and runs the reset test in Icarus
(``benches/logic_reset.sh``), which counts every output that is X or Z after reset. ``make
logic-smoke`` runs a smaller testbench of the RTL around an ideal ring (``tests/logic/``), used while
the RTL is written. In its 40 ps-a-stage sweep 8 cycle counts read more than one off 32, a miss
whose cause is not found and which stands on the pending list, and the other 131 checks pass
(``make logic-smoke`` on the working tree of the commit that holds this page). On commit 34f7d9d the
same sweep also read one of its 16 windows other than +1.

The logic bench's group ``handover_edge_count`` (``make logic-handover`` runs it alone) compiles the
sequencer with ``tests/logic/lovsa_handover_edge_tb.sv`` in Icarus. An ideal ring, counted on a grid
of 1/256 cycle a reference cycle, takes the sequencer through a cold start. At the first handover
window the testbench sets the opening count to a chosen phase of 0 to 15 and runs the ring at exactly
N + e/256 cycles a reference cycle, so that the window counts 256·N + e. It does so for N = 24, 28
and 32, every phase, and e of −16, −12, −8, −4 to +4, 8, 12 and 16, which is 720 cold starts and
about 19 s of CPU.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Must hold at every N
   * - ``edge_count_wrap``
     - Openings at phases 15, 0 and 1, next to the wrap, with e of −4 to +4: handover on that count,
       never a retake
   * - ``edge_count_half``
     - The same at phases 7, 8 and 9, next to the other edge
   * - ``edge_count_phases``
     - The same at all 16 phases
   * - ``edge_count_gross``
     - e of ±8, ±12 and ±16 at every phase: ring condition missed and the code corrected
   * - ``edge_count_rule``
     - The prescaler condition at every case equals the rule of section *Calibration sequence*, and
       the rule misses every count of ±12 and ±16

Every full cold start of the logic bench must end with the trim within one code of the formula's
and must lock within 0.6 of a band step of mid-range. On the bent fine paths of the range-end cases
(below) the trim points lie close in frequency, so one cycle of difference moves the trim by more than a
code, and there the trim may also be a code that the two trim counts give when each reads a whole number
within one cycle of the ring table's.

The relock case ``relock_mid_above`` locks at N = 27 and then writes N = 28, with the reference
chosen so that 28 times it lies 7.4 MHz above the mid-range frequency of the band the relock finds.
The search's 64-cycle count at mid-range then lies 1.9 cycles below 64·N and reads −1 instead of −2
at some ring phases, where a secant through it would give a zero slope. The ring phase is set at nine
points while the relock forces mid-range, because a phase set before enable is lost once the loop
locks. Each run must settle within 4 µs of the write with at most two handover counts, and one phase
must show the −1 reading, which a first handover count of −3 or −4 reveals. One phase in nine reads
−1 (first count −3, relocking in 2.35 µs), and the others read −2; with the ±4 handover tolerance
every phase takes one count and relocks in 2.08 to 2.39 µs (logic bench run of the working tree of
the commit that widened the tolerance). With ±2 the phase that read −1 took two counts and 3.46 µs.

The case ``handover_range_end`` runs on a fine path whose half above mid-range is narrowed to 0.4 of
its nominal span (``bent_ring`` on the nominal set), so that the top of the range lies about 0.32 of
a band step above mid-range. 30 times the reference lies 0.4 of a band step above the mid-range of
band 40, the band the cold start keeps, and beyond its code 455. The cold start runs from eight ring
start phases. A first handover code on 455 or beyond moves the band up before any count, because the
loop would have no room to track there, and a count that meets both conditions on 455 after a
correction moves it as well. Every run must lock in band 41 with the handover code inside 57 to 455
within 7 µs, and one run must have moved before counting in band 40. ``handover_range_bottom`` does
the same at the bottom end, with the half below mid-range narrowed, the target 0.4 of a step below
the mid-range of band 41 and beyond its code 57, and the lock in band 40. In the logic bench run of
the working tree of the commit that holds this page, every run of both cases moved before counting,
took one or two counts in the next band and locked in 5.34 to 6.74 µs. No case reaches the move
after a correction. With the nominal fine path neither end can be reached, because a cold start and
a relock both start within half a band step of the target, and the fine path spans 1.6 band steps.

The case ``relock_nearer_band`` locks at N = 27 and writes N = 28, with 28 times the reference 0.3
and 0.7 of a band step (88.6 MHz in the nominal set) above the mid-range frequency of band 35, the band
the search keeps. The handover must start in band 35 at 0.3 and in band 36 at 0.7, lock in that band
with at most two counts, and settle within 4 µs of the write. In the same run both took one count
(code 333 in band 35, code 192 in band 36) and relocked in 2.12 and 2.33 µs.

The cases ``relock_band_top`` and ``relock_band_bottom`` run on a fine path twice the nominal width,
so that a target 1.4 band steps beyond the mid-range of band 63 or band 0 still lies inside the tune
range. The first locks at N = 24 and writes 32, with 32 times the reference 1.4 steps above band 63's
mid-range, and the second locks at 32 and writes 24, with 24 times the reference 1.4 steps below band
0's. The ring table's whole counts must predict band 64.7 and −1.7, beyond the ends, so that the logic
clamps the prediction. The search must run three steps inside bands 56 to 63 (0 to 7) without
widening, and the relock must lock in band 63 (0) and settle within 4 µs of the write. In the same run
the searches tried bands 60, 62, 63 and 4, 2, 1, and the relocks settled in 2.33 and 2.77 µs, with
references of 344.0 and 197.9 MHz.
