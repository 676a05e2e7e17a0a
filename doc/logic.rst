Control logic
=============

``lovsa_ctrl`` calibrates the loop from a cold start, hands it over to the sampling loop and watches
the lock. It is synthesisable SystemVerilog in ``rtl/``, one module a file, with the shared constants
in ``lovsa_pkg``. The transistor deck runs it through d_cosim behind ``rtl/lovsa_cosim.v``, the
real-number model instantiates it unchanged, and ``make rtl`` lints it with Verilator and synthesises
it with Yosys (5688 cells in the generic library, no latch).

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
     - The reference was missing for about two periods since the last read. The pump was gated
       off and ``lock`` cleared at once.
   * - unreachable
     - The target cannot be reached in any band, or its trim code falls outside 33 to 255. The
       filter is forced to mid-range with the pump off until a new N or a relock request.
   * - bad_n
     - An NDIV write was refused.
   * - trim_valid
     - A cold start has measured the loop gain. Until it is set, every relock cause restarts the
       cold start.

Manual mode holds ``band`` and ``trim`` at the register values, keeps ``tune_force`` low and
``fcode`` at mid-range, and drives ``pump_en`` from the enable bit. Reset and the idle state leave
the filter unforced, so a host can set manual mode from reset without the filter being pulled to
mid-range first.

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
       the count is at most 64·N.
     - 6 × 69 = 414
   * - Trim
     - Forces code 85 (0.175 V), settles 16, counts 256, then code 426 (0.475 V) the same way.
       With dR the difference of the two counts, the pump code is
       round(13300 · 341 / (256 · dR)), which holds K_VCO·I_pump at the product that gives code
       128 to a secant of 0.45 GHz/V. N_trim is stored and ``trim_valid`` set.
     - 560
   * - Handover
     - The first code is the linear interpolation of the target between the two trim points. Each
       count settles 16 and counts 256. Both conditions release the force and enable the pump:
       prescaler edges in the window exactly 16·N, and the ring count within ±2 of 256·N.
       Otherwise the next code comes from regula falsi with the Illinois rule inside the bracket of
       the nearest points measured below and above the target. A code outside 57 to 455 (0.15 to
       0.50 V) moves the handover to the neighbouring band once.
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
linear fine path. It forces mid-range for 16 cycles, predicts the band as the last band plus
round(64·ΔN / step), where the step is the 64-cycle count difference of the last two search trials,
and searches the eight bands from the prediction less 4 to the prediction plus 3 in three binary
steps. A search that ends on the window's edge widens to all 64 bands. The handover starts from
mid-range on the rescaled trim slope and brackets the target as above. A relock with one handover
count takes 630 cycles (2.5 µs) plus the acquisition.

A relock starts on an accepted N write, a relock request, a loss of lock and a returned reference.
While ``trim_valid`` is low each of these restarts the cold start instead. Leaving manual mode with
enable high starts a cold start. The sequence holds while ``ref_lost`` is high.

The target is unreachable after 8 handover counts, when the bracket has closed to one code with the
conditions still failing, when the handover code lies outside the usable range with no neighbouring
band left, and when the trim code falls outside 33 to 255.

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
f/16 wraps. When the captured ``stage[3]`` is high the last f/16 edge was a rise, so W is taken from
the Gray counter of falling edges, which settled at least half an f/16 period earlier, and when it
is low from the counter of rising edges. A Gray count read during its own update therefore never
enters the count.

The stage bits themselves ripple. Each higher bit toggles a stage delay after the bit below it
falls, so a capture just after a carry can read 2, 4 or 8 ring cycles low. The decode corrects an
isolated stale capture from its neighbours, since it makes one per-cycle delta low by the error and
the next one high by the same amount. A run of stale captures is not corrected. It occurs when the
ring runs nearly a whole number of cycles per reference cycle and the capture phase stays inside the
ripple, which is the case in lock at even N at some corners. The logic bench shows it at N = 32
(failure note *Stage bits read mid-ripple*), and the fix needs the prescaler to bring out stage
bits that do not ripple against each other.

Reference watchdog
------------------

A toggle flip-flop in the reference domain changes state on every ``refclk`` edge. Two copies of the
watchdog, one on each edge of ``stage[3]``, synchronise the toggle and flag when three of their own
edges pass without a change. Either copy clears ``lock``, sets ``ref_lost`` and gates ``pump_en`` at
once, whatever level the reference stopped at. A copy starts counting only after it has seen a
toggle, because the reference domain leaves reset later. The logic bench stops the reference at
either level and sees ``lock`` low within three periods of the first missing edge.

Testbenches
-----------

The logic bench (``benches/logic.sh``) closes the logic's loops around the real-number model with
typed-in parameter sets under ``tests/cases/``, and runs the reset test in Icarus
(``benches/logic_reset.sh``), which counts every output that is X or Z after reset. ``make
logic-smoke`` runs a smaller testbench of the RTL around an ideal ring (``tests/logic/``), used while
the RTL is written. Its seven misses are the stage-bit ripple cases above and stand on the pending
list.
