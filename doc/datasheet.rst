LOVSA datasheet
===============

LOVSA is an integer-N sub-sampling PLL with a counter-based frequency-locked helper. It makes the 6.0
to 8.0 GHz forwarded clock of a half-rate die-to-die PHY on ASAP7 from a 250 MHz reference, in 250 MHz
channels (N = 24 to 32). A ring of three inverter stages is sampled directly by the reference, so no
divider sits in the locked loop, and the detector and pump noise reach the output without the factor
N². The helper counts ring cycles against the reference, picks the ring's band, trims the loop gain
and hands over to the sampling loop once the frequency is exact. The design is pre-layout. The analog
blocks are hand-written transistor netlists simulated in ngspice with estimated wire loads, and the
control logic ``lovsa_ctrl`` is placed and routed by the kit's stock OpenROAD flow.

::

    ref (50 ohm, 30 ps) --> REFBUF --samp/samp_b--> SSPD --vs--> PUMP --icp--> LPF --vtune--+
                              |      \--pulse---------------------^             ^           |
                              |                                      force -----+           v
                              +--refclk--> CTRL (SV) --band[5:0]-------------------------> RING --> OUTBUF --> clk_p/clk_n
                                            ^   |  \--trim[7:0], fcode, force, pump_en       |
                                            |   +--lock, status, register port               |
                                            +------- stage[3:0], copy[3:1]    <-- PRESCALER <-+
                              BIAS --> vstab, vring, vref, ibias, vforce (to RING, PUMP, LPF)

Normal operation
----------------

The reference buffer squares the reference. The reference's rising edge ends tracking and is the
sampling instant, the buffer's ``pulse`` output gates the pump for 0.45 of the reference period, and
``refclk`` clocks the logic. The sampler holds ring node ``n1``, taken through an AC-coupled,
self-biased inverter, at the sampling instant. In lock the ring edge sits at a fixed point of the
reference period, so the held voltage ``vs`` against ``vref`` is the phase error. The pump turns it
into a current, scaled by the 8-bit pump code, for the length of the pulse, and the passive
second-order filter (R in series with C1, shunted by C2) turns that into ``vtune``.

The ring runs from the rail ``vring``, which the bias block regulates from a threshold-gap reference
``vstab``. A 6-bit capacitor bank on each node picks the band, and a fine path of FinFET varactors,
AC-coupled to levels taken from ``vstab`` and ``vring``, tunes it over 0.15 to 0.50 V of ``vtune``.
Bank and varactors are the same device, so the fine path spans 1.59 to 1.75 band steps over the
corners. The prescaler divides the ring by 16 for the logic's counter and stays out of the locked
loop. The output buffer drives ``clk_p`` and ``clk_n``.

Once enabled, ``lovsa_ctrl`` forces the filter to mid-range, runs a binary band search on 64-cycle
ring counts, forces two tune voltages to measure K_VCO and sets the pump code from it, then forces the
interpolated tune voltage for the target and counts 256 ring cycles. It hands over to the sampling
loop only when the prescaler edges in that window are exactly 16·N and the ring count lies within ±4
cycles of 256·N. ``lock`` rises once the sampling loop has settled. In lock, back-to-back 256-cycle
counts watch the frequency. A loss of lock, a new N or a returned reference starts a relock, which
keeps the trim and searches eight bands around the band predicted for the new N. A watchdog on the
prescaler's f/16 output gates the pump and clears ``lock`` at once when the reference stops.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - Passives
   * - tt
     - typical
     - 0.70
     - 25
     - nominal
   * - ss
     - slow
     - 0.665
     - 125
     - +20%
   * - ff
     - fast
     - 0.735
     - −40
     - −20%

Every local net carries 0.15 fF of wire. The reference is driven through 50 Ω with 30 ps edges, and
each side of the output is loaded with 20 fF, the PHY's clock driver.

Ports and registers
-------------------

IP ports
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 8 66

   * - Port
     - Direction
     - Function
   * - ``ref``
     - in
     - 250 MHz reference, 0 to vdd. The rising edge starts the hold phase and is the sampling instant.
   * - ``clk_p``, ``clk_n``
     - out
     - Differential clock to the PHY's clock driver, 20 fF a side. ``clk_p`` has the polarity of ring
       node ``n3``.
   * - ``rst_n``
     - in
     - Asynchronous reset of ``lovsa_ctrl``, released through two flip-flops in each clock domain.
   * - ``refclk``
     - out
     - Buffered reference. It clocks the logic's reference domain, and the register port is
       synchronous to it.
   * - ``reg_addr[2:0]``, ``reg_wdata[15:0]``, ``reg_we``, ``reg_re``
     - in
     - Register port. A write is taken on the rising ``refclk`` edge with ``reg_we`` high. ``reg_re``
       with the STATUS address clears its sticky bits on that edge.
   * - ``reg_rdata[15:0]``
     - out
     - Read data of the register at ``reg_addr``, in the same cycle.
   * - ``lock``
     - out
     - Locked, as STATUS bit 0. Cleared at once when the reference stops.
   * - ``cycle_count[7:0]``
     - out
     - Ring cycles between the last two captures, modulo 256, for testbenches.
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V supply and ground.

Between the analog blocks and the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 8 66

   * - Net
     - Logic side
     - Function
   * - ``band[5:0]``
     - out
     - Ring band. A higher code gives a higher frequency.
   * - ``trim[7:0]``
     - out
     - Pump code, the pump current proportional to it (128 nominal, 13 µS at tt).
   * - ``fcode[8:0]``, ``force``
     - out
     - Force DAC code (0.10 + 0.45·code/511 V) and the force enable that ties both filter nodes to
       the DAC (``tune_force`` in the RTL).
   * - ``pump_en``
     - out
     - Pump enable.
   * - ``stage[3:0]``
     - in
     - Prescaler outputs, f/2 to f/16, to the frequency counter. ``stage[3]`` clocks the prescaler
       domain.
   * - ``stage_copy[3:1]``
     - in
     - Copies of stages 1 to 3, each taken on the rising edge of the stage below, so the counter
       reads a settled count whatever the capture instant.
   * - ``refclk``
     - in
     - Buffered reference from the reference buffer.

Analog subcircuits
~~~~~~~~~~~~~~~~~~

Each block is one subcircuit in ``analog/``, with its ports in this order.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Subcircuit
     - Ports
     - Note
   * - ``refbuf``
     - ``ref samp samp_b pulse refclk vdd vss``
     - ``samp`` high to track, ``pulse`` gates the pump.
   * - ``sspd``
     - ``ring_in samp samp_b vs vdd vss``
     - ``ring_in`` is ring node ``n1``, ``vs`` the held voltage.
   * - ``pump``
     - ``vs vref pulse pump_en t0 t1 t2 t3 t4 t5 t6 t7 ibias out vdd vss``
     - ``t0`` to ``t7`` are ``trim[7:0]``, ``out`` drives ``vtune``.
   * - ``lpf``
     - ``vtune vc1 force vforce vdd vss``
     - The pump drives ``vtune`` directly, ``vc1`` is the C1 node.
   * - ``ring``
     - ``vtune b0 b1 b2 b3 b4 b5 vstab n1 n2 n3 vring vdd vss``
     - ``b0`` to ``b5`` are ``band[5:0]``.
   * - ``prescaler``
     - ``in s0 s1 s2 s3 sc1 sc2 sc3 vdd vss``
     - ``in`` is ring node ``n2``, ``s0`` to ``s3`` are ``stage[3:0]``, ``sc1`` to ``sc3`` are
       ``stage_copy[3:1]``.
   * - ``bias``
     - ``en vstab vring vref ibias f0 f1 f2 f3 f4 f5 f6 f7 f8 force vforce vdd vss``
     - ``f0`` to ``f8`` are ``fcode[8:0]``. ``en`` has no connection inside the block, which runs
       whenever the supply is up, and every deck ties it to vdd.
   * - ``outbuf``
     - ``in clk_p clk_n vdd vss``
     - ``in`` is ring node ``n3``.

The changes of these ports from the published design and from the plan, with their reasons, are in the
*Port note*.

Registers
~~~~~~~~~

Every register is 16 bits wide, and the bits not listed read 0. Addresses 6 and 7 read 0 and ignore
writes.

.. list-table::
   :header-rows: 1
   :widths: 8 10 50 14 18

   * - Address
     - Register
     - Bits
     - Access
     - Reset
   * - 0
     - CTRL
     - [0] enable, [1] relock (a written 1 requests a relock, reads 0), [2] manual
     - read and write
     - 0x0000
   * - 1
     - NDIV
     - [5:0] N. A write whose whole 16-bit value lies outside 24 to 32 is refused, sets ``bad_n`` and
       leaves the running lock alone. An accepted write starts a relock, or a cold start while
       ``trim_valid`` is low.
     - read and write
     - 0x0020 (N = 32)
   * - 2
     - BAND
     - [5:0] reads the band in use. A write sets the band that manual mode drives.
     - read and write
     - 0x0020 (band 32)
   * - 3
     - TRIM
     - [7:0] reads the pump code in use. A write sets the code that manual mode drives.
     - read and write
     - 0x0080 (code 128)
   * - 4
     - STATUS
     - [0] lock, [1] lol, [2] ref_lost, [3] unreachable, [4] bad_n, [5] trim_valid, [8:6] state
     - read, clears lol, ref_lost, unreachable and bad_n
     - 0x0000
   * - 5
     - COUNT
     - [7:0] error of the last 256-cycle ring count against 256·N, signed, saturated at ±127
     - read
     - 0x0000

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Status bit
     - Meaning
   * - lock
     - The sampling loop holds the channel. Low during every calibration and relock.
   * - lol
     - Lock was lost since the last read, and a relock was started without the host.
   * - ref_lost
     - The reference was missing since the last read, or the ring ran above 12 GHz. The pump was
       gated off and ``lock`` cleared at once.
   * - unreachable
     - The target cannot be reached in any band, or its trim code falls outside 33 to 255. The filter
       is forced to mid-range with the pump off until a new N or a relock request.
   * - bad_n
     - An NDIV write was refused.
   * - trim_valid
     - A cold start has measured the loop gain. Until it is set, every relock cause restarts the cold
       start.
   * - state
     - 0 idle, 1 start, 2 search, 3 trim, 4 handover, 5 settle, 6 locked, 7 unreachable. A relock
       passes through state 1 while it forces mid-range.

lol, ref_lost, unreachable and bad_n are sticky. A new event in the cycle of the read wins over the
clear. Manual mode holds ``band`` and ``trim`` at the register values, keeps the filter unforced with
``fcode`` at mid-range and drives ``pump_en`` from the enable bit while the ring runs below 12 GHz.
Leaving manual mode with enable high starts a cold start.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - RTL parameter of ``lovsa_ctrl``
     - Default
     - Meaning
   * - ``FCODE_LOW``, ``FCODE_HIGH``
     - 85, 426
     - Force codes of the trim's two counts (0.175 and 0.475 V)
   * - ``FCODE_MID``
     - 256
     - Mid-range force code (0.325 V)
   * - ``FCODE_MIN``, ``FCODE_MAX``
     - 57, 455
     - Ends of the usable tune range for the handover (0.15 and 0.50 V)
   * - ``TRIM_PRODUCT``
     - 13300
     - K_VCO·I_pump product that the trim holds, code 128 at a secant of 0.45 GHz/V
   * - ``TRIM_MIN``, ``TRIM_MAX``
     - 33, 255
     - Range of the trim code, outside which the target is unreachable

The sequence, the clock domains, the frequency count and the detector-gain table are described in
*Control logic*.

Power-up
--------

The bias block runs from the supply alone and needs no enable. The host must let it settle before it
starts the logic:

1. Ramp the supply. The bias testbench ramps it from 0 to its level in 100 ns.
2. Wait at least 0.5 µs after the supply has reached its level. The reference ``vstab``, the ring's
   rail ``vring``, the pump's bias current and the force DAC are then within 1% of their final values.
3. With the reference running, release ``rst_n``, write NDIV if the channel is not 32, and write CTRL
   with enable set. The cold start begins.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Power-up figure, bias testbench of commit 1f61a1f (µs after the supply reaches its level)
     - tt
     - ss
     - ff
   * - Every output within 1% of its final value
     - 0.150
     - 0.253
     - 0.161
   * - Rail within 30 µV of its final value (about 1 MHz of the ring)
     - 0.544
     - 0.892
     - 0.313

The reference's 1 kΩ, 100 pF low-pass is bypassed by a pair of complementary switches, whose gate
charges cancel, from power-on until an RC timer of 0.5 µs that follows the supply alone runs out. The
bypass therefore opens once, at power-on, and never at enable. With enable written 0.5 µs after the
supply, the trim's first count starts about 2.35 µs after the supply, well after the rail has come
within 30 µV. Only the 100 ns ramp was simulated. Because the timer's capacitor charges from the
supply itself, a ramp much longer than 0.5 µs may open the bypass before the supply has reached its
level, and the settling times above do not cover that case. The force DAC stays powered throughout,
since waking it at each relock would disturb the reference that both regulators share.

These figures come from the bias testbench (``benches/bias_tb.sp``, its own power-up run with force
low and the ring's 1.5 mA drawn by a resistor) at tt, ss and ff on commit 1f61a1f, whose bias block is
the one in the design. The ring testbench shows the ring starting by itself from a supply ramp at
every corner. The cold start is counted from enable with the bias settled. Every deck other than the
bias testbench starts from the DC operating point with the bias settled (the timer then sits at the
supply and the bypass is open) and starts the ring with a 50 µA, 20 ps current pulse into ``n1``,
which is a bench stimulus and not part of the IP.

Calibration and lock
--------------------

Sequence
~~~~~~~~

Counts are taken in ring cycles. The step lengths below are set by the RTL, one reference cycle being
4 ns.

.. list-table::
   :header-rows: 1
   :widths: 14 58 16 12

   * - Step
     - Action
     - Reference cycles
     - Time (µs)
   * - Start-up
     - Band 32, filter forced to code 256 (0.325 V), pump off.
     - 50
     - 0.20
   * - Band search
     - Binary over six bits, each trial settling 2 cycles and counting 64 against 64·N. The first
       count is kept as the ring's speed index. The search keeps the band whose mid-range lies
       nearer the target.
     - 414
     - 1.66
   * - Trim
     - Forces 0.175 V, settles 16 and counts 256, then 0.475 V the same way. The trim sets the pump
       code so that K_VCO·I_pump is constant, scaled by the detector-gain table.
     - 560
     - 2.24
   * - Handover
     - Forces the interpolated code, settles 16 and counts 256. At zero prescaler error and a ring
       count within ±4 cycles of 256·N the force is released and the pump enabled. Otherwise the next
       code comes from the bracket of the points measured so far.
     - 287 a count, at most 8 counts
     - 1.15 a count
   * - Settle
     - The sampling loop acquires the phase, then ``lock`` rises.
     - 120
     - 0.48
   * - Locked
     - Back-to-back 256-cycle counts. One window beyond ±2 ring cycles, or the sum of the errors
       since settle beyond ±2, declares loss of lock and starts a relock.
     -
     -

A cold start with one handover count takes 1431 cycles (5.72 µs). A relock keeps the trim, rescales it
by (N_trim/N)², forces mid-range for 16 cycles, predicts the band for the new N from the period's law
on the cold start's band step, searches the eight bands around it in three steps (widening to all 64
if the search ends on the window's edge), hands over and settles, which takes 630 cycles (2.52 µs)
with one handover count. The same relock follows a loss of lock, a relock request and a returned
reference. While ``trim_valid`` is low each of these restarts the cold start, and the sequence holds
while ``ref_lost`` is high.

The band and the pump code are set at the temperature of the cold start, and a relock keeps the pump
code. With the band held, the fine path does not cover the temperature range. A temperature change
after lock can therefore take the ring past its fine span, which clears ``lock`` and starts a relock
(``lol``). Over a large temperature change the held pump code can leave the bandwidth outside 15 to 25
MHz. The bandwidth and peaking rows hold at the temperature of the last cold start, and a cold start
(enable cleared and set) measures the pump code again.

Times
~~~~~

The model bench measures every block at the corner, writes the model's parameter file and runs the
real-number model with the real ``lovsa_ctrl``. Cold start runs at all nine channels and on a fine
path bowed by ±4% at N = 24 and 32. Relock runs one-step N changes from 24 up to 32 and back, on the
bowed path at both ends of the range, single writes across the whole range from 24 to 32 and from 32
to 24, each after a cold start at either end, and a change from N = 27 to 28 with the target 7.4 MHz
above the new band's mid-range. N changes of one and of eight steps are run, and changes of two to
seven steps are not. The dropout cases stop the reference for 2 µs at four points of the lock
detector's window, at N = 24 and 32. Bandwidth and peaking are taken from the closed-loop phase
transfer at the state that every cold start and every relock reached.

Every cold-start, relock and dropout case carries the rail's noise. With the tune line forced, the
ring follows its regulated rail unsuppressed, so every count of the band search, the trim and the
handover sees the bias block's noise on ``vring``. The bench runs the noise budget's ``.noise`` deck
of the bias block at the corner and the ring's rail pushing at N = 24 and 32, and gives each case its
own seeded sequence of rail voltage, shaped to that density (seeds 1001 upward in the order of the
bench's table, printed as ``noise_seed_CASE``), which the model's ring turns into frequency through
K_rail. The supply sine's cases run without it, because their row is the jitter that the sine itself
causes. Each time is counted from enable, from the N write or from the reference's return to the first
reference edge after which the phase error's moving mean over 64 reference edges (256 ns) stays within
2 ps of its final value, the mean over the case's last microsecond (250 edges). A case counts as
settled only if the rms of its phase error about that value over the same microsecond is also within
2 ps, so that an even ringing, which the mean hides, fails. The mean leaves out the random phase
error, which belongs to the jitter row, and on the noise-free runs it puts every time 48 to 220 ns
later than an edge-by-edge reading. A case that has not settled by the end of its window counts as
that window (9 µs for a cold start, 8.5 µs for a relock).

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 22

   * - Figure (model, with the rail's noise)
     - tt
     - ss
     - ff
     - Limit
   * - Cold start, nine channels (µs)
     - 5.31 to 5.64
     - 5.39 to 5.78
     - 5.38 to 5.55
     - at most 7
   * - Cold start, fine path bowed by ±4% (µs)
     - 5.45 to 5.51
     - 5.47 to 5.62
     - 5.40 to 5.53
     - at most 7
   * - Relock after an N change of one step (µs)
     - 2.22 to 3.48
     - 2.21 to 3.57
     - 2.18 to 3.57
     - at most 4
   * - Relock after an N change of one step, fine path bowed by ±4% (µs)
     - 2.22 to 3.47
     - 2.27 to 3.43
     - 2.30 to 3.49
     - at most 4
   * - Relock after an N change of eight steps, a single write from 24 to 32 or 32 to 24 (µs)
     - 2.33 to 2.42
     - 2.27 to 3.43
     - 2.33 to 3.48
     - at most 4
   * - Relock after an N change of one step, to N = 28 with the target 7.4 MHz above mid-range (µs)
     - 2.33
     - 2.28
     - 2.36
     - at most 4
   * - Relock after a 2 µs dropout (µs)
     - 2.25 to 2.40
     - 2.37 to 3.45
     - 2.33 to 3.56
     - at most 4
   * - ``lock`` rises after enable, every cold start (µs)
     - 5.73
     - 5.73
     - 5.73
     -
   * - ``lock`` rises after the N write, every relock (µs)
     - 2.53 to 3.68
     - 2.53 to 3.68
     - 2.53 to 3.68
     -
   * - ``lock`` rises after the reference returns, every dropout (µs)
     - 2.54
     - 2.54 to 3.69
     - 2.54 to 3.69
     -
   * - Handover counts a case took
     - 1 to 2
     - 1 to 2
     - 1 to 2
     -
   * - Phase error over a case's last microsecond, rms (ps)
     - 0.45 to 1.07
     - 0.45 to 0.97
     - 0.41 to 0.88
     -
   * - Lock point's least headroom to the ends of the tune range over the nine channels (mV)
     - 84.4
     - 83.1
     - 72.6
     -
   * - Bandwidth over the channels after cold start and relock (MHz)
     - 17.34 to 18.23
     - 17.68 to 20.49
     - 19.76 to 21.80
     - 15 to 25
   * - Peaking, worst (dB)
     - 0.67
     - 0.49
     - 0.89
     - at most 1.5
   * - Jitter for a 1 mV, 1 MHz supply sine, peak to peak, without the rail's noise (ps)
     - 0.47
     - 2.19
     - 0.27
     - stretch, at most 5
   * - Pump code after cold start (trim times the table's scale), N = 24 / 32
     - 105 / 76
     - 191 / 144
     - 77 / 50
     - 33 to 255
   * - Assertion failures of the logic in every case
     - 0
     - 0
     - 0
     -

Every column comes from the model bench in the release run, and the CI run of 38ff3a8 gave the same,
but for the supply sine's row. That row comes from ``signoff sim signoff/lovsa.toml model --corner C``
at tt, ss and ff on commit de9b54b, whose K_push is read on settled supply levels (0.18, 0.74 and
0.17 MHz/mV in the model's parameter file), and whose other rows here equal the release run's. The
release run's K_push, read before the rail settled, gave 0.21, 0.47 and 0.13 ps.
``signoff sim signoff/lovsa.toml model --corner C`` at tt, ss and ff on commit 7a40338 gave the same
figures in every row but the supply sine's, whose cases then still carried the rail's noise, and the
rows of ``lock``, which were not read from those runs. Every binding row of the model is met at the
three corners with the rail's noise in. The handover took one count in every case whose ``lock`` rose
after 2.53 or 5.73 µs, and two in those at 3.68 or 3.69 µs. The rms phase error of the last microsecond
is the model's random jitter over the band its rail sequence carries (up to 50 MHz), read beside the
noise budget and not in its place.

The handover's f/16 edge count is taken on the edge of f/16 that lies further from the window's
opening phase, so a ring count within the handover tolerance of ±4 cycles always gives exactly 16N
edges, and no count is taken again because of where its window opened (failure note *Handover edge
count on an f/16 edge*). Before this, a count e cycles off 256N was retaken with a probability of
\|e\|/16, at about 1.1 µs each, and with the earlier rail's noise on commit 064e622 no case settled at
any corner. The quiet rail and this rule together leave one or two handover counts a case at every
corner. The ring table that the model is fitted on is read once the ring and its rail have settled
(the sweep starts 14.5 ns after the ring and waits 2 ns after a band change), since the earlier timing
read the first band up to 0.24% high at ss (failure note *Ring measurements read before the rail and
the fine path settled*).

A single write across the whole range relocked from 24 to 32 in 3.72, 5.0 and 7.3 µs at tt, ss and ff
on commit 34f7d9d, because the predicted band missed the eight-band window and the search widened to
all 64 bands. Relock now predicts its band from the period's law on the cold start's band step
(failure note *Relock across the whole range*), and the worst of the four range cases is 2.42, 3.43
and 3.48 µs. Cold start locks in the band whose mid-range lies nearer its target, so the lock points
keep at least 72 mV from either end of the usable tune range, where commit 34f7d9d kept 51.5, 7.9 and
24.4 mV (failure note *Cold start locked at the end of the tune range*).

Lock points by channel
~~~~~~~~~~~~~~~~~~~~~~

Each cell gives the band that the model's cold start kept, the tune voltage at which it locked and the
headroom to the nearer end of the usable tune range (0.15 to 0.50 V), from the model bench's
``band_cold_nNN``, ``lock_vtune_nNN_v`` and ``lock_headroom_low_nNN_mv`` /
``lock_headroom_high_nNN_mv`` in the release run.

.. list-table::
   :header-rows: 1
   :widths: 7 11 27 27 28

   * - N
     - f (GHz)
     - tt: band, vtune (V), headroom (mV)
     - ss: band, vtune (V), headroom (mV)
     - ff: band, vtune (V), headroom (mV)
   * - 24
     - 6.00
     - 29, 0.398, 102.5
     - 36, 0.386, 113.7
     - 24, 0.344, 155.6
   * - 25
     - 6.25
     - 32, 0.339, 161.4
     - 39, 0.316, 166.1
     - 27, 0.273, 123.0
   * - 26
     - 6.50
     - 35, 0.234, 84.4
     - 41, 0.415, 85.1
     - 29, 0.365, 134.9
   * - 27
     - 6.75
     - 37, 0.299, 149.3
     - 44, 0.257, 106.8
     - 31, 0.419, 81.4
   * - 28
     - 7.00
     - 39, 0.331, 168.7
     - 46, 0.282, 131.8
     - 34, 0.235, 84.6
   * - 29
     - 7.25
     - 41, 0.330, 170.1
     - 48, 0.273, 123.1
     - 36, 0.223, 72.6
   * - 30
     - 7.50
     - 43, 0.300, 149.8
     - 50, 0.233, 83.1
     - 37, 0.391, 109.4
   * - 31
     - 7.75
     - 45, 0.245, 94.7
     - 51, 0.388, 112.0
     - 39, 0.329, 171.4
   * - 32
     - 8.00
     - 46, 0.379, 121.5
     - 53, 0.301, 150.8
     - 41, 0.243, 93.3

The least headroom is 84.4 mV at tt (N = 26), 83.1 mV at ss (N = 30) and 72.6 mV at ff (N = 29). The
lock points lie within 0.48 of a band step of mid-range at every channel and corner
(``lock_offset_steps``).

Figures and their runs
----------------------

Every figure is tagged by its source: *schematic* (ngspice on the transistor netlists with estimated
wire loads, no layout), *model* (the real-number SystemVerilog model, fitted to block simulations at
the same corner and running the real ``lovsa_ctrl``), *layout* (the routed logic) or *logic bench*
(the RTL around the model, and its reset test in Icarus). Unless a figure names another run, it comes
from the release run, ``signoff run signoff/lovsa.toml --release`` on a clean clone of commit b3fa92b
after ``make all``, on eight cores. Its verdict is given under *Release run*. The design files of the
commit that holds this page are those of b3fa92b.

The run of ``.ci/run`` on a clean clone of commit 38ff3a8 with an empty HOME on eight idle cores
(``CI=true bash .ci/run``), called the CI run of 38ff3a8 below, built everything, passed 880 tests and
ended SIGNOFF PASS with 22 of 22 rows and 4 of 4 faults. Its design files are those of b3fa92b, and its
benches differ only in the model bench, which since runs its simulations side by side in up to four
processes and counts a case as settled only if the rms of its phase error over the last microsecond is
also within 2 ps. The figures that this page takes from the two runs (its tables at tt, ss and ff, the
model's parameters, the noise budget and the flow's figures) were compared with the release run's bench
logs and agree with them but for the CPU times.

The run of ``.ci/run`` on a clean clone of commit 7221893 in the same way, called the CI run of
7221893 below, passed 887 tests and ended SIGNOFF PASS with 22 of 22 rows and 4 of 4 faults. Its
design files are those of b3fa92b, and its benches differ only in ``flow/run.sh``, which clears the
variables that an outer make passes down (failure note *Flow stopped by the variables of an outer
make*). Every figure of its ``values.csv`` equals the release run's but the oscillator bench's K_push
at tt, −0.0869 against −0.0864 MHz/mV, a difference that was not traced. The benches' CPU under
*Simulation cost* comes from that run, and the wall and CPU time of the whole of ``.ci/run`` from that
run and from the run of commit 27c4b01 described there.

The supply pushing is read on settled supply levels since commit de9b54b, whose design files are
those of b3fa92b (failure note *Supply pushing read before the rail settled*). The figures that follow
from it (K_push, the ring's move over the supply range, the model's K_push, the noise budget at ss and
the supply sine) come from ``signoff sim signoff/lovsa.toml osc --corner C`` and ``signoff sim
signoff/lovsa.toml model --corner C`` at tt, ss and ff on that commit, and each names it. Their
other rows, and the figures of this page that were compared with them (band table ends, span, duty,
K_VCO, calibration times, bandwidth, peaking, lock headroom, pump codes and the budget's other lines),
equal the release run's.

Results against the specification
---------------------------------

Every row of the specification's locked limits is listed at each corner it is judged at, from the
release run, ``signoff run signoff/lovsa.toml --release`` on a clean clone of commit b3fa92b (its
``values.csv`` and ``report.json``, the benches' command logs beside them). Its rows passed 22 of 22
with every binding row met at every corner it is judged at. The stretch rows are printed and gate
nothing. Where a bench measures several cases at one corner, it prints the worst, and that is the
figure given here. The logic and flow rows have no process corner (the logic bench is event-driven, and
the flow times its own slow and fast corners in one run), so they are judged once and given under tt.

.. list-table::
   :header-rows: 1
   :widths: 34 11 8 8 8 11 20

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Status
     - Source
   * - ``band_low``: Lowest reachable frequency, code 0 at 0.15 V (GHz)
     - at most 6
     - 4.16
     - 3.86
     - 4.37
     - met
     - schematic, oscillator bench
   * - ``band_high``: Highest reachable frequency, code 63 at 0.50 V (GHz)
     - at least 8
     - 12.26
     - 10.24
     - 15.16
     - met
     - schematic, oscillator bench
   * - ``band_overlap``: Smallest overlap of adjacent bands in 6.0 to 8.0 GHz (% of a step)
     - at least 25
     - 64.0
     - 57.5
     - 66.4
     - met
     - schematic, oscillator bench
   * - ``fine_span``: Fine span furthest from the middle of its window, every band in 6.0 to 8.0 GHz
       (band steps)
     - 1.25 to 2
     - 1.71
     - 1.59
     - 1.75
     - met
     - schematic, oscillator bench
   * - ``out_duty``: Output duty at 8 GHz, worst of ten mismatch seeds at 15 mV sigma (%)
     - 45 to 55
     - 46.9
     - 45.9
     - 46.9
     - met
     - schematic, oscillator bench
   * - ``kvco``: K_VCO near 7 GHz, secant of the trim points (GHz/V)
     - none
     - 0.580
     - 0.569
     - 0.618
     - measured, stretch
     - schematic, oscillator bench
   * - ``kpush``: Supply pushing near 7 GHz (MHz/mV)
     - none
     - 0.180
     - 0.738
     - 0.120
     - measured, stretch
     - schematic, oscillator bench, commit de9b54b
   * - ``cold_start``: Cold start to within 2 ps, worst case (µs)
     - at most 7
     - 5.64
     - 5.78
     - 5.55
     - met
     - model, model bench
   * - ``relock_step``: Relock after a one-step N change to within 2 ps, worst case (µs)
     - at most 4
     - 3.48
     - 3.57
     - 3.57
     - met
     - model, model bench
   * - ``relock_dropout``: Relock after a 2 µs reference dropout to within 2 ps, worst case (µs)
     - at most 4
     - 2.40
     - 3.45
     - 3.56
     - met
     - model, model bench
   * - ``bandwidth``: Closed-loop bandwidth after trim, every channel, the one nearest a limit (MHz)
     - 15 to 25
     - 17.3
     - 17.7
     - 21.8
     - met
     - model, model bench
   * - ``peaking``: Closed-loop peaking after trim, worst channel (dB)
     - at most 1.5
     - 0.67
     - 0.49
     - 0.89
     - met
     - model, model bench
   * - ``jitter``: Random jitter 10 kHz to 100 MHz, estimate (ps rms)
     - at most 4
     -
     - 0.99
     -
     - met
     - model, model bench
   * - ``jitter_stretch``: Random jitter 10 kHz to 100 MHz, estimate, stretch (ps rms)
     - at most 3
     -
     - 0.99
     -
     - met, stretch
     - model, model bench
   * - ``supply_jitter``: Jitter for a 1 mV, 1 MHz supply sine (ps peak to peak)
     - at most 5
     - 0.47
     - 2.19
     - 0.27
     - met, stretch
     - model, model bench, commit de9b54b
   * - ``lock_tt``: Settled phase error of the closed transistor loop, typical corner (ps)
     - at most 2
     - 0.47
     -
     -
     - met
     - schematic, loop bench
   * - ``lock``: Settled phase error of the closed transistor loop (ps)
     - at most 2
     - 0.47
     - 0.18
     - 1.18
     - met
     - schematic, loop bench
   * - ``lock_count``: Prescaler edges against N/16 a reference cycle in the settled run (counts)
     - at most 0
     - 0
     - 0
     - 0
     - met
     - schematic, loop bench
   * - ``ref_spur``: Reference spur in the locked run (dBc)
     - at most −32
     - −65.8
     - −59.8
     - −60.3
     - met
     - schematic, loop bench
   * - ``power``: Supply power at 8 GHz, locked (mW)
     - at most 20
     - 3.96
     -
     -
     - met
     - schematic, loop bench
   * - ``model_agreement``: Model against transistors on a 3 ps phase step, largest difference (% of
       the step)
     - at most 20
     - 7.2
     - 7.3
     - 4.6
     - met
     - model and schematic, loop bench
   * - ``logic_bench``: Logic bench around the model, 62 cases, a calibration that cannot succeed
       among them (failures)
     - at most 0
     - 0
     -
     -
     - met
     - logic bench (model around the RTL)
   * - ``logic_reset``: Outputs unknown after reset, Icarus (outputs)
     - at most 0
     - 0
     -
     -
     - met
     - logic bench (Icarus reset test)
   * - ``flow_violations``: Routing and DRC violations of the routed logic
     - at most 0
     - 0
     -
     -
     - met
     - layout, flow bench
   * - ``flow_setup``: Worst setup slack, slow corner, 5% derate (ns)
     - at least 0
     - 0.547
     -
     -
     - met
     - layout, flow bench
   * - ``flow_hold``: Worst hold slack, fast corner, 5% derate (ns)
     - at least 0
     - 0.022
     -
     -
     - met
     - layout, flow bench

The figures behind each row, with the bench that measured them, follow in the next sections. Rows of
the plan that are not rows of the specification, and the rows still open, are listed under *Open
items*.

Release run
-----------

The release run is ``signoff run signoff/lovsa.toml --release`` on a clean clone of commit b3fa92b,
after ``make all``, on eight cores shared with other simulations. It took 50 minutes of wall time, and
its last line was:

::

    SIGNOFF PASS lovsa: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The three checks that passed are the lock check, that the project's copies of the locked files are
unchanged and the configuration includes the locked limits (2 of 2 items), the specification's rows (22
of 22, in 2057 s) and the planted faults (4 of 4, in 926 s). The checks of Liberty and its timing do
not apply, because no Liberty is given and the rows judge the transistor benches and the model fitted
to them, and no rebuilt view or bounded goal is listed. The release bars allow no open item. Every row
of ``signoff/pending`` has a key of the project's own and names no check of the sign-off, so none of
them was open in this run, and they stay the project's open items as listed under *Open items*. The
run with doubled wire loads that followed it is described under *Wire loads*.

An earlier start of the same run, from ``make wires2x`` with its commands set on make's command line,
gave no value for the three flow rows, because make passed those commands down to the stock flow
(failure note *Flow stopped by the variables of an outer make*). It was stopped during its faults, and
the run above was started again with ``signoff run`` called directly.

Oscillator
----------

The oscillator bench runs the ring with the sampler, prescaler, output buffer and bias block on its
nodes and rail, as in the loop, with the pump and the reference buffer left out and the sampler
tracking. One transient makes one pass through all 64 bands at each of 0.15, 0.325 and 0.50 V of
``vtune``, with a wait after each band change that grows with the number of bits it clears, since
their gate nets draw their charge from the ring's rail (failure note *Oscillator bench: band points
read before the rail settled, and time steps that collapse at ff*), and the deck runs at 4 ps steps. A
band step is the difference of adjacent bands at 0.325 V. The overlap of bands k and k+1 is f(k, 0.50
V) less f(k+1, 0.15 V) in steps, and the fine span of a band is f(k, 0.50 V) less f(k, 0.15 V) in the
mean of its two neighbouring steps. Both are judged on every band that reaches into 6.0 to 8.0 GHz,
and the span printed is the one furthest from the middle of its 1.25 to 2.0 window. Three more
transients sweep ``vtune`` over seven points in the bands nearest 6, 7 and 8 GHz, from 12 ns after the
ring starts, with 1.2 ns for each step to settle, because the fine path lags ``vtune`` by about 0.3
ns. K_VCO is the secant between the trim points (0.175 and 0.475 V) near 7 GHz, and the linearity is
the largest deviation of the local slope from that secant, worst of the three bands. K_push is the
slope of the ring's frequency near 7 GHz against the supply at the corner's supply, from the parabola
through three supply levels 10 mV apart that hold the corner's supply and lie inside 0.665 to 0.735 V
(0.69 to 0.71 V at tt, 0.665 to 0.685 V at ss and 0.715 to 0.735 V at ff), with the bias block and its
regulated rail in the deck. Each level is a run of its own from its operating point, read from 12 to
15 ns, because the rail follows a supply step through the reference's 1 kΩ, 100 pF low-pass and
settles only about 1 µs after it. The bench also runs both ends of the supply range and prints the
ring's move between them. At tt it prints beside K_push the reading of 10 mV supply steps inside one
run, each level read 5 ns after its step, when the rail has not yet followed (failure note *Supply
pushing read before the rail settled*). The duty of ``clk_p`` against ``clk_n`` is measured at
8 GHz without mismatch and over ten seeds (1 to 10) with a threshold offset of 15 mV sigma on every
transistor of the deck, the bias block's included, each seed retuned to 8 GHz. Each seed also runs the
fastest band at the top of the tune range, and the bench prints that frequency and the seed's
``vstab`` and ``vring``.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure (schematic)
     - tt
     - ss
     - ff
     - Limit
   * - Lowest frequency, code 0 at 0.15 V (GHz)
     - 4.16
     - 3.86
     - 4.37
     - 6.0 or less
   * - Highest frequency, code 63 at 0.50 V (GHz)
     - 12.26
     - 10.24
     - 15.16
     - 8.0 or more
   * - Smallest band overlap (% of a step), at band
     - 64.0, 47
     - 57.5, 47
     - 66.4, 39
     - 25 or more
   * - Fine span, least and most (band steps)
     - 1.67, 1.71
     - 1.59, 1.64
     - 1.70, 1.75
     - 1.25 to 2.0
   * - Step from code 31 to 32 against its neighbours
     - 1.003
     - 0.988
     - 1.005
     - 
   * - K_VCO near 7 GHz, secant (GHz/V), band
     - 0.580, 39
     - 0.569, 46
     - 0.618, 34
     - 
   * - Fine path linearity at 6 / 7 / 8 GHz (%)
     - 0.69 / 1.67 / 4.24
     - 4.76 / 5.70 / 6.96
     - 1.05 / 1.16 / 2.01
     - ±4 (plan)
   * - K_push at 7 GHz (MHz/mV)
     - 0.180
     - 0.738
     - 0.120
     - 2 or less (plan)
   * - Ring's move from 0.665 to 0.735 V at 7 GHz (MHz)
     - 14.0
     - 23.0
     - 14.0
     - 
   * - K_push read 5 ns after supply steps inside one run (MHz/mV)
     - −0.086
     - 
     - 
     - 
   * - Duty at 8 GHz without mismatch (%)
     - 49.1
     - 48.2
     - 49.1
     - 
   * - Duty over the ten seeds, least to most, and its sigma (%)
     - 46.9 to 52.0, 1.32
     - 45.9 to 52.0, 1.64
     - 46.9 to 51.6, 1.23
     - 45 to 55, every seed
   * - Fastest band at 0.50 V, slowest of the ten seeds (GHz)
     - 10.59
     - 9.22
     - 12.77
     - 8.0 or more (plan)
   * - vstab over the seeds, least to most, and its sigma
     - 0.331 to 0.376 V, 3.4%
     - 0.334 to 0.375 V, 3.1%
     - 0.330 to 0.376 V, 3.5%
     - 
   * - vring over the seeds, least to most, and its sigma
     - 0.503 to 0.583 V, 22.9 mV
     - 0.513 to 0.589 V, 21.6 mV
     - 0.500 to 0.581 V, 23.4 mV
     - about 7 mV (plan)
   * - CPU of the bench, of it the band sweep (s)
     - 590.5, 251.9
     - 583.1, 251.9
     - 754.5, 341.1
     - 

These figures come from the oscillator bench in the release run, but for the CPU row, which is that of
the CI run of 38ff3a8, and the three supply rows. Those come from ``signoff sim signoff/lovsa.toml osc
--corner C`` at tt, ss and ff on commit de9b54b, whose other figures in this table but the CPU equal
the release run's. The CI run of 38ff3a8 and the run of ``.ci/run`` on a clean clone of commit
d2fab1c, whose oscillator code and netlists are the same, gave the same figures, the latter but the CPU
(668, 607 and 802 s, of it the band sweep 266, 234 and 357 s). The band, overlap, span and duty rows
hold at every corner, the duty with 0.9% to spare at ss, and every seed reaches 8 GHz with margin,
because the ring runs from the bias block's regulated rail and no offset can starve it. K_push is 0.12
to 0.74 MHz/mV, largest at ss, where the supply sits at the low end of its range and the slope falls as
the supply rises, against 6.6 to 12.1 MHz/mV on the first ring, which ran from a header (figures
entered with commit 3607f60). The rail's offset over the seeds (21.6 to 23.4 mV sigma) is
larger than planned (pending row repair-rail-offset). At ff the band sweep stopped on its time step at
4 ps and ran again at 3 ps, which its CPU includes.

The tune sweeps start 12 ns after the ring, once the ring and the bias block's rail have settled (the
60 pF rail capacitor of the quiet rail settles in about 8 ns after the ring starts at ss), and each
tune step settles for 1.2 ns. Read 1.2 ns after the start, the first point of each sweep lay on the
still-moving rail, which gave 15 to 30% on the earlier bias block and 68 to 74% at ss on the quiet one
(failure note *Ring measurements read before the rail and the fine path settled*). Settled, the fine
path lies within 4% of the secant at ff and at tt below 8 GHz, and reaches 4.24% at tt at 8 GHz and
4.8 to 7.0% at ss, so linearity stays on the pending list (repair-ring-fine-path). The plot *Tuning
curves* shows the bands and the three tune sweeps at each corner.

Closed loop on transistors
--------------------------

The loop bench measures the blocks at the corner and runs the model's cold start at N = 32 with the
real logic. The closed run takes the band and the pump code that the logic chose in that cold start,
and the tune voltage for 8 GHz in that band from a tune sweep of the ring with its loads. The sweep
also gives the levels of the bias block's rail at that voltage, and every deck with the logic starts
its rail there with an ``.ic``, checked at the deck's first time point, so that the ring does not drag
the rail after the operating point (failure note *Closed run following the reference after the ring's
start*). A free run of the whole deck moves the preset by its offset from 8 GHz over the local K_VCO,
so the closed run starts at 8 GHz with the phase error alone.

``lovsa_ctrl`` runs in the deck through d_cosim in manual mode, programmed by a burst of six short
reference pulses (manual mode, band, pump code and last the enable). The first reference edge is
placed 20 ps early of the lock point that the model reaches at the same band and code. The deck runs
at 2 ps steps. Two runs of the whole bench at tt, made while the closed run was reworked before commit
e816542, at 1 and 2 ps and otherwise the same (``signoff sim`` runs, not kept), gave a lock error of
0.467 and 0.474 ps, a spur of −65.94 and −65.84 dBc and a step error of 7.1 and 7.0%. ngspice is
driven through its pipe and pauses 1 ns after each reference edge to measure its phase error and C1.
Once the errors of the last 30 edges lie within 2 ps of the equilibrium fitted over them (the phase at
which C1 stops moving), or after 100 edges, every later reference edge is made 3 ps late by altering
the reference source inside the same run, and the run ends 15 edges later. The lock error is the
largest deviation of the phase error from its mean over the 25 edges before the step; the spur, the
counts and the power come from the same 25 edges.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Model's cold start: time (µs), band, pump code, vtune (V)
     - 5.490, 46, 77, 0.378
     - 5.538, 53, 144, 0.301
     - 5.558, 41, 50, 0.243
     -
   * - Closed run: band, pump code, vtune moved for the whole deck (V)
     - 46, 77, 0.377
     - 53, 144, 0.302
     - 41, 50, 0.248
     -
   * - Whole deck at the swept preset, off 8 GHz (MHz); after each move (MHz)
     - −3.42; +0.04
     - −5.70; +0.21, +0.01
     - −3.66; +0.08
     -
   * - Initial phase error (ps); settled within 2 ps after (ns)
     - 19.65; 39
     - 18.22; 35
     - 20.22; 39
     -
   * - Edges to the step (settled); edges in the run; simulated time (ns)
     - 37 (yes); 52; 212
     - 37 (yes); 52; 212
     - 38 (yes); 53; 216
     -
   * - Lock error (ps)
     - 0.473
     - 0.179
     - 1.182
     - at most 2
   * - Count error (counts); the logic's count against N
     - 0; 0
     - 0; 0
     - 0; 0
     - 0
   * - Reference spur (dBc)
     - −65.83
     - −59.80
     - −60.28
     - at most −32
   * - Locked frequency (GHz)
     - 7.99998
     - 7.99999
     - 7.99991
     -
   * - Power (mW)
     - 3.963
     - 3.462
     - 4.889
     - at most 20 at tt
   * - CPU: blocks, tune sweep, free runs, closed run (s)
     - 481, 62, 40 + 47, 827
     - 422, 66, 49 + 35 + 43, 727
     - 500, 61, 42 + 35, 887
     -

Every column comes from the loop bench in the release run, and the CI run of 38ff3a8 gave the same. The
CPU row is that of the CI run of 38ff3a8, with the benches side by side (CPU figures count each
process's own time). The pump code of the closed run is the logic's at every corner. With the quiet
bias block the reduced deck's preset lies 3.4 to 5.7 MHz from the whole deck's 8 GHz, so the preset is
moved on the whole deck's own free runs, at ss twice (failure note *Loop preset placed by a single
move*). The loop is a noiseless transient, so the lock error is a settling figure and not random
jitter. Each run settled within 37 or 38 edges. The plot *Lock transient at tt* shows the tt run.

Power at 8 GHz is 3.96 mW at tt, under the 20 mW row. The bias block draws about 3.4 mW of it at tt
with force low (its testbench's idle power on commit 1f61a1f, 0.68 mW before the quiet rail). The
reference's 500 Ω divider and gap pair take about 1 mA each and the rail amplifier's tail 2 mA, which
are spent on the rail's noise. The ring draws 364 µA from its rail near 8 GHz on its testbench (the
crossing run of commit eaa2a86). The output buffer's figure of about 0.25 mW on its testbench dates
from commit 849aae7, and the run that gave it is not recorded.

Model against transistors
-------------------------

The model runs in manual mode at the closed run's band and pump code, settles into its own lock for 3
µs and takes the same 3 ps step. Each response is the phase error after the step less its baseline,
divided by the step, so that it starts at 1 and returns to 0 with the undershoot that the filter's
zero gives. The baseline of each is the loop's slow tail, fitted over the 20 edges before the step and
carried on over the 15 after it. The step error is the largest difference of the two responses over
the 15 edges. The loop gain scale that fits each response in the linear loop of the model's terms
gives the bandwidth that the step implies; the transistors' is taken against the model's fitted scale,
which carries the same approximation of the sampled loop.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Baseline spread before the step, transistors (ps)
     - 0.008
     - 0.003
     - 0.010
     -
   * - Undershoot, transistors / model (% of the step)
     - 7.5 / 7.4
     - 6.9 / 5.6
     - 10.2 / 9.9
     -
   * - Step error, largest over 15 edges (% of the step)
     - 7.2 (edge 1)
     - 7.3 (edge 1)
     - 4.6 (edge 4)
     - at most 20
   * - Transistors' loop gain against the model's
     - 0.957
     - 0.962
     - 1.057
     -
   * - Bandwidth: model's loop at these codes / implied by the transistor step (MHz)
     - 18.51 / 17.58
     - 18.47 / 17.61
     - 20.10 / 21.39
     - 15 to 25
   * - Peaking: model / transistor step (dB)
     - 0.64 / 0.66
     - 0.48 / 0.49
     - 0.88 / 0.84
     - at most 1.5

The figures come from the same runs as the table above. The transistor loop runs within 5% of the
model's loop gain at tt and ss and 6% above it at ff, and the bandwidth that its step implies lies
within the row at every corner. The plot *Small-step response* shows both responses at each corner.

Control logic
-------------

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Run
   * - Logic bench, failed cases of 62
     - 0
     - logic bench, release run
   * - Reset test, outputs unknown after reset
     - 0
     - logic bench (Icarus), release run
   * - Model CPU of the logic bench over its 62 cases (s)
     - 86.7
     - logic bench, CI run of 38ff3a8
   * - Cells after generic synthesis, no latch
     - 6410
     - ``make rtl`` (Yosys) in the CI run of 38ff3a8

The logic bench closes the logic's loops around the real-number model with typed-in parameter sets,
among them a calibration that cannot succeed, and runs the reset test in Icarus. The cases s2_walk,
s2_walk_jitter and nominal_n24, which missed while the stage bits rippled, pass with the prescaler's
stage copies. The handover tolerance is ±4 ring cycles, chosen on the model bench at tt, ss and ff
(*Control logic*, section *Calibration sequence*).

Routed logic
------------

``lovsa_ctrl`` is placed and routed by the stock OpenROAD flow scripts on the asap7 platform, from the
same RTL that the benches simulate, read by Yosys's ``read_slang``. ``flow/run.sh`` runs the flow with
its work folder in ``build/flow``, and the flow bench (``flow/bench.py``, ``make flow``) reads its own
reports. Synthesis maps at the slow corner, and the flow repairs and reports at the slow and fast
corners (the WC and BC libraries) with a 5% derate. The constraints (``flow/constraint.sdc``, in ps)
give the reference clock ``refclk`` 4000 ps and the prescaler clock ``stage[3]`` 2000 ps, its f/16
output at 8 GHz, whose registers use both edges. The register port and the outputs are timed against
``refclk``. The crossings are false paths: the reset, which each domain releases through two
flip-flops, the lower stage bits and the Gray counts into the capture's first flip-flop, the reference
toggle into the watchdog's synchronisers, and the watchdog flag, which sets ``ref_lost``
asynchronously and is released through two ``refclk`` flip-flops.

The stock flip-flop mapping has no cell for the asynchronous load of the ``ref_lost`` chain, so a
synthesis step in ``flow/synth_canonicalize.tcl`` turns those flip-flops into asynchronous set and
clear, which ``DFFASRHQNx1`` has. ASAP7 has no flip-flop with a reset alone, so every flip-flop is a
``DFFASRHQNx1`` with its set tied high, and the tie cells make up about 560 of the placed cells.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure (layout)
     - Value
     - Limit
   * - Routing and DRC violations (router's last iteration, antenna)
     - 0
     - 0
   * - Worst setup slack, slow corner, 5% derate (ns)
     - 0.547
     - at least 0
   * - Worst hold slack, fast corner, 5% derate (ns)
     - 0.022
     - at least 0
   * - Cells placed, tie and tap cells included (count)
     - 7811
     -
   * - Die area (µm²)
     - 3117.4
     -
   * - CPU of the flow, one core (min)
     - 18.8
     -

The figures come from the flow bench in the release run, and the CI run of 38ff3a8 gave the same. The
CPU is that of the CI run of 38ff3a8, where the flow ran beside seven other benches. The sign-off run
of ``.ci/run`` on a clean clone of commit e816542 pinned to two cores, whose sequencer was older, gave
0.761 ns of setup slack, 0.024 ns of hold slack, 7684 cells on a die of 55.4 × 55.4 µm and 16.3
CPU-minutes, and ``signoff sim signoff/lovsa.toml flow --corner tt`` on the same code gave the same
cells, violations and slacks in 19.2 CPU-minutes beside other runs. The global router runs through
``flow/fastroute.tcl``, which withholds half of each layer's tracks (the platform's script holds a
quarter whatever the flow's setting) and stops after ten rounds of overflow repair. The worst setup
path runs from the capture's held count through the count arithmetic into the sequencer. The flow's
KLayout DRC and its ``make lvs`` are not run. The violations come from the router's own check, and the
flow's LVS fails as installed. The plot *Routed layout* shows the block.

The layout fault ``tests/faults/routing_adjustment_inverted.patch`` writes the global router's layer
adjustment, the share of each layer's tracks that it withholds, as 0.95, as if it were the share left
for routing. The global router then stops for congestion, and the flow bench prints the total overflow
as violations: 10448 in the release run (in 4.0 CPU-minutes) and in the CI run of 38ff3a8 (in 5.4), and
10145 in the sign-off run on commit e816542, in 3.6 CPU-minutes, where the layout fault of commit
34f7d9d ran the whole flow again in 22.

Wire loads
----------

Every figure of this datasheet is taken with the single wire load, 0.15 fF on every local net
(``analog/wires/1x.sp``, ``wscale`` of 1), and the table under *Results against the specification* is
the single-load result of every row. Every row was also run with all wire loads of the analog blocks
doubled, by ``signoff run signoff/lovsa.toml -D wires=2x --only spec`` on a clean clone of commit
24f3dc9, whose design and benches are those of de9b54b, and all 22 rows were met (22 of 22 items
passed). ``signoff run signoff/lovsa.toml --only spec`` on the same clone with single loads, just
before it, also passed 22 of 22 and gave every figure of the release run but the supply pushing, the
random jitter and the supply sine, which it gave as on commit de9b54b. The table gives the figures of
the doubled-load run. The same run on commit b3fa92b, before the supply pushing was read on settled
levels, gave the same figures in this table but for the random jitter and the supply sine. The logic
bench, the reset test and the flow do not see the analog wire loads
and read the same as with single loads. The report *Doubled wire loads* (``doc/wires2x.rst``, written
by ``benches/wires2x_report.py`` from the two runs' ``values.csv``) sets every figure beside its
single-load value.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Row with doubled wire loads
     - tt
     - ss
     - ff
   * - Lowest reachable frequency (GHz)
     - 4.1158
     - 3.8088
     - 4.3402
   * - Highest reachable frequency (GHz)
     - 11.8845
     - 9.8784
     - 14.7245
   * - Band overlap (% of a step)
     - 69.3
     - 62.3
     - 72.26
   * - Fine-path span (band steps)
     - 1.758
     - 1.6689
     - 1.7987
   * - Output duty cycle, worst seed (%)
     - 47.063
     - 46.017
     - 47.17
   * - Cold start (µs)
     - 5.582
     - 5.758
     - 5.638
   * - Relock after a one-step N change (µs)
     - 3.478
     - 3.446
     - 3.542
   * - Relock after a 2 µs dropout (µs)
     - 2.378
     - 2.52
     - 3.498
   * - Closed-loop bandwidth, nearest the limits (MHz)
     - 21.773
     - 15.177
     - 21.98
   * - Peaking (dB)
     - 0.618
     - 0.543
     - 0.945
   * - Random jitter, estimate (ps)
     -
     - 1.0227
     -
   * - Jitter for a 1 mV, 1 MHz supply sine (ps)
     - 0.436
     - 2.435
     - 0.270
   * - Settled phase error, closed transistor loop (ps)
     - 0.568
     - 0.272
     - 1.245
   * - Prescaler edges against N/16 (counts)
     - 0.0
     - 0.0
     - 0.0
   * - Reference spur (dBc)
     - -64.47
     - -56.33
     - -60.96
   * - Power at 8 GHz (mW)
     - 3.975
     -
     -
   * - Model against transistors, phase step (%)
     - 8.4
     - 7.5
     - 5.9

The thinnest margin with doubled loads is the bandwidth at ss, 15.18 MHz against at least 15, where
the single-load run reads 17.68. The split of that change between the sampler's gain and the
ring's tuning gain was not examined.

Gains and noise
---------------

Supply pushing
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - K_push (MHz/mV)
     - tt
     - ss
     - ff
     - Run
   * - Oscillator bench near 7 GHz, three settled supply levels with the bias block in the deck
     - 0.180
     - 0.738
     - 0.120
     - commit de9b54b
   * - Model bench, its own supply-pushing run, as written to the model's parameter file
     - 0.181
     - 0.737
     - 0.169
     - commit de9b54b
   * - Oscillator bench near 7 GHz, supply stepped 10 mV each way inside one run and each level read
       5 ns after its step
     - −0.086
     -
     -
     - commit de9b54b
   * - Ring testbench, rail and ``vstab`` from sources (the ring's own share)
     - 0.02
     - 0.01
     - 0.03
     - crossing run, commit eaa2a86

The bench figures come from ``signoff sim signoff/lovsa.toml osc --corner C`` and ``signoff sim
signoff/lovsa.toml model --corner C`` at tt, ss and ff on commit de9b54b. Each K_push is the slope at
the corner's supply of the parabola through three supply levels 10 mV apart inside 0.665 to 0.735 V,
each level a run of its own read once the rail has settled (see *Oscillator*). The two benches read
it at their own points near 7 GHz. At ff the oscillator bench's point (band 34 at 0.236 V) bends
most: its slope is 0.18 MHz/mV from 0.715 to 0.725 V and 0.14 from 0.725 to 0.735 V, so its K_push at
0.735 V lies below the model bench's. The reading of supply steps inside one run catches only the
regulator's fast response, because the rail follows the supply mostly through the reference's
low-pass and settles about 1 µs after a step (failure note *Supply pushing read before the rail
settled*).

The regulated rail holds the supply pushing to 0.12 to 0.74 MHz/mV. It is largest at ss, where the
corner's supply lies at the low end of the range, and it falls as the supply rises. A slow drift over
the whole ±5% supply range (0.665 to 0.735 V) moves the ring near 7 GHz by 14.0, 23.0 and 14.0 MHz at
tt, ss and ff (oscillator bench). At the K_VCO near 7 GHz the loop takes that up in 24, 40 and 23 mV
of ``vtune``, inside the least headroom of 84.4, 83.1 and 72.6 mV that the lock points leave (*Lock
points by channel*). The ring's own sensitivity to its rail is much larger (K_rail, 14 to 27 MHz/mV,
below), and it is the rail's noise that reaches the ring through it.

Detector gain
~~~~~~~~~~~~~

The sampler is the isolated one: ``n1`` AC-coupled into a self-biased inverter whose output is
sampled. Its K_PD follows the corner, and the logic scales the pump code for it with a table
(``rtl/lovsa_kpd_table.sv``, generated by ``benches/kpd_table.py`` from the sampler testbench at tt,
ss and ff with ``make kpd-table``). The table is addressed by the ring's speed index (the first
band-search count, band 32 at mid-range, in eight bins) and by N. Each entry is 64 · 0.525 V/rad /
K_PD, and the pump code is min(255, round(trim · scale / 64)) once the trim is valid. Relock keeps the
speed index with the trim.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - K_PD at 6 / 7 / 8 GHz (V/rad)
     - tt
     - ss
     - ff
   * - Model bench, whole-deck detector sweep, release run
     - 0.637 / 0.579 / 0.508
     - 0.389 / 0.330 / 0.282
     - 0.970 / 0.880 / 0.806
   * - Sampler testbench (the table's source), ``make kpd-table`` on commit 8f605a2
     - 0.634 / 0.548 / 0.478
     - 0.373 / 0.322 / 0.273
     - 0.888 / 0.819 / 0.774
   * - Speed index on the sampler testbench, same run (GHz)
     - 6.246
     - 5.652
     - 6.811

The model bench prints the detector's term of the loop-gain budget at each channel (``term_kpd_nNN``),
K_PD times the table's scale against 0.525 V/rad, with the pump code that the cold start set there.
The table holds the detector's term within −5.5% to +10.1% over the nine channels and three corners.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - N
     - tt: detector term (%), pump code
     - ss: detector term (%), pump code
     - ff: detector term (%), pump code
   * - 24
     - −5.2, 105
     - +3.0, 191
     - +9.6, 77
   * - 25
     - −5.5, 99
     - +4.0, 183
     - +9.9, 72
   * - 26
     - −4.1, 94
     - +4.7, 177
     - +10.1, 69
   * - 27
     - −2.8, 91
     - +0.6, 165
     - +7.4, 64
   * - 28
     - −3.5, 88
     - +0.2, 159
     - +7.4, 60
   * - 29
     - −3.1, 85
     - +1.1, 154
     - +7.7, 57
   * - 30
     - −2.9, 81
     - +1.8, 150
     - +5.4, 56
   * - 31
     - −3.0, 78
     - +0.4, 149
     - +5.5, 52
   * - 32
     - −4.8, 76
     - +0.7, 144
     - +5.5, 50

The spread of K_PD itself, −41% to +49% of tt at 7 GHz on the sampler testbench and −43% to +52% on
the whole-deck sweep, is far outside the ±4% that the plan asks of the sampler. At the slow-cold and
fast-hot crossings, where the table was not fitted, the detector term reads down to −20.5% at both
and the bandwidth 15.2 to 18.0 and 13.6 to 15.3 MHz (``LOVSA_WORKERS=1 make model-crossings`` on
commit bffd81f, whose blocks, logic and model are those of b3fa92b; *Crossing runs*, section *Model
bench at two crossings*). The sampler's repair stays open (pending row
repair-sspd-kpd, failure note *Detector gain spread over corners*).

Rail noise
~~~~~~~~~~

The ring follows its rail at K_rail, so the bias block's noise on ``vring`` reaches the output as
jitter in lock and makes the calibration's counts wander with the loop open. The model bench runs the
noise budget's ``.noise`` deck of the bias block at every corner.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Rail noise, model bench's rail deck, release run (nV/√Hz)
     - tt
     - ss
     - ff
   * - 100 kHz
     - 10.80
     - 13.79
     - 8.41
   * - 1 MHz
     - 8.78
     - 9.88
     - 7.54
   * - 10 MHz
     - 2.98
     - 3.24
     - 2.99

The bias testbench gives the rail's noise by part at every corner at the ring's heaviest load of 1.5
mA (``benches/bias_tb.sp`` on commit 1f61a1f). Its ss column lies within 4% of the budget's run at
0.25 mA (table below, under *Noise budget*). The reference is quiet at its source (a 500 Ω divider at
1 mA, a gap pair of 64-fin devices at about 1 mA), its 1 kΩ, 100 pF low-pass keeps its resistor near 5
nV/√Hz on the rail, the rail amplifier's input devices are 256 fins each on a 2 mA tail, and the rail
divider is 2.7 kΩ with capacitors that keep it flat. Above 1 MHz the rail falls, but only to about 3
nV/√Hz at 10 MHz, above the 2 nV/√Hz aimed at. What remains there is the amplifier's and the divider's
own noise, which the fast regulator passes whole (failure note *Rail noise from the bias block*).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Rail noise by part, bias testbench at 1.5 mA (nV/√Hz)
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - 30 MHz
   * - Total, tt
     - 13.7
     - 10.7
     - 8.7
     - 3.0
     - 2.1
   * - Reference
     - 9.9
     - 6.8
     - 5.0
     - 0.8
     - 0.3
   * - Filter resistor
     - 6.3
     - 6.3
     - 4.9
     - 0.8
     - 0.3
   * - Amplifier
     - 5.2
     - 2.4
     - 1.9
     - 1.9
     - 1.9
   * - Divider
     - 4.9
     - 4.9
     - 4.8
     - 2.0
     - 0.7
   * - Total, ss
     - 17.9
     - 13.3
     - 9.6
     - 3.2
     - 2.5
   * - Reference
     - 13.3
     - 8.5
     - 5.2
     - 0.7
     - 0.2
   * - Filter resistor
     - 7.6
     - 7.6
     - 5.0
     - 0.7
     - 0.2
   * - Amplifier
     - 7.1
     - 3.2
     - 2.5
     - 2.5
     - 2.4
   * - Divider
     - 6.0
     - 6.0
     - 5.7
     - 1.8
     - 0.6
   * - Total, ff
     - 10.2
     - 8.4
     - 7.5
     - 3.0
     - 1.8
   * - Reference
     - 7.2
     - 5.2
     - 4.5
     - 1.0
     - 0.3
   * - Filter resistor
     - 5.0
     - 5.0
     - 4.4
     - 1.0
     - 0.3
   * - Amplifier
     - 3.6
     - 1.8
     - 1.5
     - 1.4
     - 1.4
   * - Divider
     - 3.9
     - 3.9
     - 3.9
     - 2.2
     - 0.9

Count noise
~~~~~~~~~~~

With the tune line forced the ring follows the rail unsuppressed, so the rail's noise also makes the
calibration's counts wander. The model bench prints the rms frequency error of a 64- and a 256-cycle
count from the rail's density and the larger rail pushing of N = 24 and 32 (N = 32 at every corner),
σ² = ∫ K_rail²·S_v(f)·sinc²(f·T) df with T = 64 or 256 reference periods.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Count noise, loop open (model bench, release run)
     - tt
     - ss
     - ff
   * - Ring's sensitivity to its rail at N = 24 / 32 (MHz/mV)
     - 17.6 / 24.7
     - 14.3 / 20.7
     - 19.7 / 27.3
   * - 64-cycle count, rms (MHz)
     - 0.341
     - 0.358
     - 0.302
   * - 256-cycle count, rms (MHz; ring cycles)
     - 0.196; 0.200
     - 0.212; 0.217
     - 0.167; 0.171
   * - The same on the bias block before the quiet rail, 64 / 256 (MHz, commit 064e622)
     - 2.75 / 1.60
     - 2.55 / 1.53
     - 2.52 / 1.44

The model bench of commit 7a40338 and the CI run of 38ff3a8 gave the same figures at every corner.

Noise budget
~~~~~~~~~~~~

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the budget combines simulated sensitivities with device noise from ``.noise``, and no
jitter of a noiseless run is given as random jitter. The model bench builds the budget at the slow
corner, at the state that the model's cold start reached at N = 24 and N = 32 (band, tune voltage and
pump code), and gives the worse channel as ``rj_ps``. Each source is an open-loop phase-noise density
at the ring's output, shaped by the closed loop of the fitted parameters at that state: a source at
the ring by 1/(1 + L) and a source at the detector by L/(1 + L). The densities add as uncorrelated
powers, and each is integrated from 10 kHz to 100 MHz.

The rail's source is the bias block's own noise on ``vring``, from ``.noise`` of the bias block with
the ring's mean current drawn by a noiseless source, turned into phase by the ring's sensitivity to
its rail (a run that steps a source between the bias block and the ring by 10 mV each way). The run
writes every device's output noise, and the devices are summed into five parts by their instance names
in ``analog/bias.sp`` (``benches/lovsa/railparts.py``): the reference (threshold gap, its mirrors and
start-up), the filter resistor of ``vstab``, the rail regulator's amplifier and pass device, its
divider, and the rest. Each part is its own source, and the parts must sum to the total within 1% at
every frequency.

The figures below come from ``signoff sim signoff/lovsa.toml model --corner ss`` on commit de9b54b,
where the model's cold start ended in band 36 at 0.386 V (pump code 191) for N = 24 and band 53 at
0.301 V (code 144) for N = 32. The row is met: ``rj_ps`` is 1.006 ps against 4 (stretch 3), and the
rail's four parts together give 0.60 ps of it. The model bench at ss on commit 7a40338, in the CI run
of 38ff3a8 and in the release run gave the same figures for every source but the supply, whose line
took K_push from a reading made before the rail settled (0.046 and 0.036 ps, total 0.940 and
0.993 ps). The last column is the same budget on the bias block before the quiet rail (commit 20dce3b),
where the row missed at 4.79 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source, slow corner (ps rms, 10 kHz to 100 MHz; share of the variance)
     - N = 24, 6.0 GHz
     - N = 32, 8.0 GHz
     - N = 32, commit 20dce3b
   * - Ring, thermal and flicker noise of its devices
     - 0.758 (61.8%)
     - 0.770 (58.5%)
     - 0.774
   * - Rail: reference
     - 0.185 (3.7%)
     - 0.213 (4.5%)
     - 4.318
   * - Rail: filter resistor of ``vstab``
     - 0.177 (3.4%)
     - 0.205 (4.1%)
     - 1.540
   * - Rail: amplifier and pass device
     - 0.336 (12.2%)
     - 0.376 (14.0%)
     - 1.101
   * - Rail: divider
     - 0.308 (10.2%)
     - 0.355 (12.4%)
     - 0.274
   * - Rail: other devices
     - 0.0001
     - 0.0001
     - 0.018
   * - Supply, K_push on 30 nV/√Hz
     - 0.215 (5.0%)
     - 0.165 (2.7%)
     - 0.052
   * - Filter resistor on the tune line
     - 0.065
     - 0.086
     - 0.083
   * - Pump output noise on the tune line
     - 0.097
     - 0.103
     - 0.100
   * - Detector, sampled kT/C
     - 0.036
     - 0.036
     - 0.036
   * - Reference buffer, multiplied by N
     - 0.141
     - 0.137
     - 0.135
   * - Total
     - 0.963
     - 1.006
     - 4.790
   * - Rail's four parts together
     - 0.52
     - 0.60
     - 4.73
   * - Ring's sensitivity to its rail (MHz/mV)
     - 14.3
     - 20.7
     - 20.4
   * - Closed-loop bandwidth at that state (MHz)
     - 19.9
     - 18.5
     - 18.0

The rail's noise in the budget comes from the budget's own ``.noise`` run on commit 7a40338 (the CI run
of 38ff3a8 and the release run printed the same totals at 100 kHz, 1 MHz and 10 MHz), with the ring's
mean current near 7 GHz (0.25 mA) drawn from the rail, and is the same at both channels, since the bias
block does not see the band.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Rail noise at ss by part, budget's run (nV/√Hz)
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 10 MHz
     - 30 MHz
   * - Reference
     - 13.9
     - 8.91
     - 5.45
     - 0.71
     - 0.23
   * - Filter resistor of ``vstab``
     - 7.97
     - 7.91
     - 5.23
     - 0.69
     - 0.22
   * - Amplifier and pass device
     - 7.25
     - 3.30
     - 2.59
     - 2.50
     - 2.38
   * - Divider
     - 6.11
     - 6.11
     - 5.82
     - 1.81
     - 0.60
   * - Other devices
     - 0.002
     - 0.002
     - 0.001
     - 0.0005
     - 0.001
   * - Total
     - 18.6
     - 13.8
     - 9.88
     - 3.24
     - 2.48

The ring's source comes from transients of the ring with its real loads (sampler, prescaler, output
buffer, bias and filter), all started from the operating point. A free run without kicks gives the
ring's own rising crossings once its period has settled (every 16-period stretch from 3 ns on within
1e-3 of the mean; the drift was 7.2e-4 and 8.3e-4 at N = 24 and 32 in the release run). It places 48
small charge kicks, 16 on each node at successive phases of its cycle, each 0.5% of the node's charge
swing q_max, and the plan's phases are checked for gaps before the kicked runs. The lasting phase shift
of each kick against an identical run without kicks gives the impulse sensitivity Γ(x). The kicked run
found every kick within 0.007 of a cycle of its target, and kicks of twice the charge moved the shifts
by 1.3% and 1.4% at N = 24 and 32 in the release run. The devices' noise comes from ``.noise`` at 24
points of one cycle, with the ring's nodes and rail held at their voltages there, read as the noise
current into each node. The white density is read at the ring frequency, because the varactors' feed
resistors and the bank switches reach the nodes through capacitors and raise the density by about 20%
between 60 MHz and 10 GHz. The flicker is the excess over the density's lowest point below the ring
frequency. Each node's white noise enters through the effective Γrms and its flicker through the
effective Γdc (the convention of *Jitter and phase noise in ring oscillators*), so L =
Γrms²·(i²/Δf)/(4·q_max²·Δω²) for the white part. The kit's model cards set no noise parameters, so the
flicker noise is that of the BSIM-CMG model's defaults, and the 1/f³ corner below is not fitted to
silicon.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Ring figure, slow corner, node n1, commit 7a40338
     - 6.0 GHz
     - 8.0 GHz
   * - Node capacitance (fF), swing (V), q_max (fC)
     - 24.5, 0.553, 13.6
     - 19.0, 0.546, 10.4
   * - Γrms, Γdc of the ISF
     - 0.857, 0.215
     - 0.869, 0.162
   * - Γrms, Γdc of the effective ISF
     - 0.573, 0.090
     - 0.582, 0.063
   * - Device white noise at the ring frequency, mean over the cycle (A²/Hz)
     - 5.04e−23
     - 4.97e−23
   * - Device flicker corner (kHz)
     - 431
     - 438
   * - Ring's 1/f³ corner (kHz)
     - 21.6
     - 10.7
   * - Open-loop phase noise at 1 MHz (dBc/Hz)
     - −85.1
     - −82.7

The ring's own line is 0.77 ps at N = 32, against 1.68 ps for the previous ring, whose untrimmed loop
gain had left 4.3 MHz of bandwidth there.

The tune line carries the filter resistor's 4kTR through the filter network and the pump's output
current noise from ``.noise`` at its locked bias (3.01 and 2.39 pA/√Hz white at codes 191 and 144,
flicker corner near 10 kHz), gated for its share of the reference period, into the filter's impedance.
Both reach the ring through S_φ = K_VCO²·S_v/Δf² with the local K_VCO. The detector's source is kT/C
of the 3.99 fF that the open switch leaves on the held node (1.17 mV rms), sampled once a reference
period and divided by K_PD². The reference buffer's source is the noise of each of its five stages on
the sampling edge, each over its own slope, as timing noise (300 fs rms an edge), which the loop
multiplies by the ring's frequency. The supply's source is the measured K_push (0.74 MHz/mV at ss,
read on settled supply levels) on an assumed regulated supply of 30 nV/√Hz, which the user must
provide. It is applied at every offset, although the rail follows the supply through the reference's
low-pass, which settles about 1 µs after a supply step, so above about 1 MHz the rail follows the
supply only in part.

Not covered: the bias block's current noise into the pump, the ring's own current pulses on the rail
(the rail's noise run draws their mean from a noiseless source), the sampler's isolation inverter and
its bias resistor, the stages that drive ``samp_b`` alone, the pump's switching edges, the force
switches' leakage, supply noise other than through K_push, noise that moves the ring's rail in its own
``.noise`` runs (the rail is held there and enters as the rail's source), correlation between the
nodes' sources, and the reference source itself, which is the user's.

The plot *Phase noise by source at ss* shows the closed-loop phase noise of each source at N = 32. On
commit 7a40338 the budget's runs took 470 and 510 s of CPU at N = 24 and 32, of which the ring's
source took 376 and 424 s (probe 15 and 10, free run 91 and 118, run without kicks 97 and 114, kicked
run 104 and 101, doubled kicks 29 and 33, held noise 41 and 48), on a machine running seven other
simulations. The whole model bench at ss took 1606 s (26.8 CPU-minutes) there, with blocks 558 s,
model cases 69 s and the budget 980 s. In the CI run of 38ff3a8 the budget's runs took 480 and 477 s.

Loop model parameters and block figures
---------------------------------------

Loop model parameters
~~~~~~~~~~~~~~~~~~~~~

The model bench measures every block in the corner's deck and writes the model's parameters to
``model_params.txt`` in its run folder. The figures below are read from that file in the release run.
The CI run of 38ff3a8 gave the same.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (schematic, model bench)
     - tt
     - ss
     - ff
   * - Ring, code 0 at 0.15 V / code 63 at 0.50 V (GHz)
     - 4.16 / 12.32
     - 3.86 / 10.27
     - 4.37 / 15.20
   * - Filter R (kΩ), C1 (pF), C2 (fF)
     - 10.00, 12.21, 120
     - 11.99, 14.83, 144
     - 8.00, 9.76, 96
   * - Force path into C1 (Ω)
     - 450
     - 583
     - 334
   * - Force DAC, code 0 / 511 (V)
     - 0.100 / 0.551
     - 0.101 / 0.557
     - 0.100 / 0.548
   * - Prescaler stage delays s0 to s3 after the ring edge (ps)
     - 50, 73, 95, 113
     - 62, 93, 123, 145
     - 41, 59, 76, 89
   * - Sampling instant, pump window start and end, refclk (ps)
     - 30, 222, 28, 18
     - 38, 272, 36, 23
     - 25, 195, 23, 15

The detector sweep, the rail pushing and the supply pushing of the same bench are given under Gains
and noise.

Block figures
~~~~~~~~~~~~~

These come from each block's own testbench, with the block driven through a real source impedance and
loaded by its next stage or a stated equivalent.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss
     - ff
     - Testbench
   * - Ring, code 0 at 0.15 V / code 63 at 0.50 V on a 0.54 V rail (GHz)
     - 4.12 / 12.20
     - 3.78 / 10.03
     - 4.35 / 15.15
     - ``benches/ring_tb.sp``
   * - Ring, fine path linearity at 6 / 7 / 8 GHz (%)
     - 1.7 / 2.8 / 4.7
     - 4.4 / 6.7 / 4.1
     - 3.5 / 2.3 / 2.8
     - ``benches/ring_tb.sp``
   * - Ring, K_VCO near 7 GHz (GHz/V)
     - 0.59
     - 0.47
     - 0.75
     - ``benches/ring_tb.sp``
   * - Ring, K_push at 7 GHz with its rail from a source (MHz/mV)
     - 0.02
     - 0.01
     - 0.03
     - ``benches/ring_tb.sp``
   * - Ring, current from vring near 8 GHz (µA)
     - 364
     - 275
     - 503
     - ``benches/ring_tb.sp``
   * - Prescaler, divides by 16 (GHz)
     - 3 to 20
     - 3 to 20
     - 3 to 20
     - ``benches/prescaler_tb.sp``
   * - Sampler, K_PD at 8 GHz, rising hold node (V/rad)
     - 0.46
     - 0.26
     - 0.72 (run not recorded)
     - ``benches/sspd_tb.sp``
   * - Pump, g_m at code 128 (µS)
     - 12.95
     - 10.72
     - 16.25
     - ``benches/pump_tb.sp``
   * - Reference buffer, pulse share of the period
     - 0.451
     - 0.441
     - 0.457
     - ``benches/refbuf_tb.sp``
   * - Output buffer, duty at 8 GHz (%)
     - 50.8
     - 49.5
     - 51.5
     - ``benches/outbuf_tb.sp``
   * - Filter, C1 force switch at 0.10 / 0.55 V (Ω)
     - 89 / 141
     - 127 / 208
     - 66 / 99
     - ``benches/lpf_tb.sp``
   * - Filter, C1 leakage with force low at 0.3 V (nA)
     - 6.5
     - 122
     - 0.3
     - ``benches/lpf_tb.sp``
   * - Bias, vstab (V)
     - 0.3493
     - 0.3516
     - 0.3482
     - ``benches/bias_tb.sp``
   * - Bias, vring at 0.1 mA of load (V)
     - 0.545
     - 0.554
     - 0.542
     - ``benches/bias_tb.sp``
   * - Bias, every output within 1% after the supply ramp (µs)
     - 0.15
     - 0.25
     - 0.16
     - ``benches/bias_tb.sp``
   * - Bias, vring change for 10 mV of supply (mV)
     - 0.08
     - 0.56
     - 0.03
     - ``benches/bias_tb.sp``
   * - Bias, vring noise at 1 MHz / 10 MHz (nV/√Hz)
     - 8.7 / 3.0
     - 9.6 / 3.2
     - 7.5 / 3.0
     - ``benches/bias_tb.sp``
   * - Bias, ibias (µA)
     - 4.94
     - 4.26
     - 6.17
     - ``benches/bias_tb.sp``
   * - Bias, vref (V)
     - 0.337
     - 0.326
     - 0.350
     - ``benches/bias_tb.sp``
   * - Force DAC, code 0 / 511 (V)
     - 0.100 / 0.551
     - 0.101 / 0.557
     - 0.100 / 0.548
     - ``benches/bias_tb.sp``
   * - Force DAC, largest error against 0.10 + code·0.45/511 V (%)
     - 0.12
     - 1.28
     - 0.40
     - ``benches/bias_tb.sp``
   * - Bias, power with force low, ring current excluded (µW)
     - 3418
     - 3022
     - 4188
     - ``benches/bias_tb.sp``

The ring, reference buffer, sampler, pump, filter, prescaler and output buffer figures come from the
crossing run on the blocks of commit eaa2a86 (``benches/crossings.sh``, with the ring testbench run
again at every case after the ring's last change), whose netlists of these blocks are those of the
design. In that run the sampler testbench failed at ff, and the 0.72 V/rad given there comes from an
earlier run whose commit is not recorded. The bias figures come from the bias testbench at tt, ss and
ff on commit 1f61a1f, the quiet rail, where ``vstab``, ``ibias`` and ``vref`` kept the crossing run's
values. The ring testbench feeds the ring's rail and ``vstab`` from sources, so its K_push is the
ring's own share. The rail's offset over the ten mismatch seeds of the oscillator bench is 21.6 to 23.4 mV
sigma, larger than planned (pending row repair-rail-offset).

Simulation cost
---------------

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Bench, CPU a corner (min)
     - tt
     - ss
     - ff
   * - Loop (blocks, model, tune sweep, free runs, closed run with its step)
     - 16.6
     - 15.3
     - 16.6
   * - Model (blocks, rail runs, every model case, and at ss the noise budget)
     - 9.4
     - 19.7
     - 10.0
   * - Oscillator (bands, fine path at 6, 7 and 8 GHz, pushing, top and duty over ten seeds)
     - 7.0
     - 6.5
     - 8.5
   * - Logic bench (the model's CPU over its 62 cases, no corner)
     - 1.1
     -
     -
   * - Flow (synthesis, place, route and reports, one core, no corner)
     - 14.8
     -
     -
   * - Pump fault (the model bench again, in a patched copy)
     - 9.2
     - 17.8
     - 8.8
   * - Logic fault (the logic bench again, the model's CPU)
     - 1.0
     -
     -
   * - Layout fault (the flow again, stopped by its global router)
     - 3.7
     -
     -
   * - Bank fault (its own check of the bank near bit 4, patched and clean copies)
     - 1.9
     -
     -

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Parts of the benches (CPU s)
     - tt
     - ss
     - ff
   * - Loop: blocks, tune sweep, free runs, closed run
     - 322, 41, 58, 573
     - 297, 46, 57, 520
     - 330, 41, 59, 566
   * - Model: blocks, rail noise and pushing, model cases, noise budget
     - 436, 94, 36, 0
     - 390, 91, 42, 661
     - 463, 98, 36, 0
   * - Oscillator: band sweep, three tune sweeps, pushing, the ten seeds
     - 174, 112, 45, 87
     - 163, 106, 41, 78
     - 242, 129, 50, 91

The figures are those that each bench prints for its own ngspice runs, the model runs and the flow
(its ``cpu_*`` lines, and the logic bench's model CPU) in the CI run of commit 7221893, on eight
otherwise idle cores with up to eight bench runs side by side. The logic bench prints no figure for
its Verilator build or its reset test. The bank fault's own check simulates codes 14 to 17, 30 to 33
and 46 to 49 at tt only, and took 56.0 CPU-seconds on the patched copy and 55.1 on the clean one. The
CI run of commit 38ff3a8, on the same blocks before the benches ran their simulations in four
side-by-side workers and before the model's settling rule changed, printed 24.3, 22.4 and 25.4
CPU-minutes for the loop bench and 13.6, 28.2 and 14.0 for the model bench. The difference was not
traced.

The release run's benches, on eight cores shared with other simulations, printed the figures below,
summed in the same way.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Bench, CPU a corner in the release run (min)
     - tt
     - ss
     - ff
   * - Loop
     - 18.3
     - 17.3
     - 17.8
   * - Model
     - 11.3
     - 21.8
     - 11.7
   * - Oscillator
     - 7.9
     - 7.5
     - 9.7
   * - Logic bench (the model's CPU over its 62 cases)
     - 1.1
     -
     -
   * - Flow
     - 15.5
     -
     -

The faults' CPU of the release run was not read.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Whole of ``.ci/run``
     - Wall time (min)
     - CPU (min)
     - Run
   * - Eight cores
     - 74.3
     - 352
     - commit 27c4b01
   * - Eight cores, on a faster machine
     - 36.0
     - 172
     - commit 7221893
   * - Eight cores, earlier
     - 65.6
     - 252
     - commit 38ff3a8
   * - Two cores (``taskset -c 0,1``)
     - 98.5
     - 185
     - commit 617ddf3
   * - Two cores, earlier
     - 101
     - 179
     - commit e816542
   * - Plan
     - 75 on two cores
     - about 150
     -

The table covers the whole of ``.ci/run``, with the build, the tests, every bench and every fault, and
its CPU is the user and system time of every process that ``.ci/run`` waited for, as it prints it.
The run of commit 27c4b01 (a clean clone, empty HOME, ``CI=true``, eight cores) ended SIGNOFF PASS with
22 of 22 rows and 4 of 4 faults and passed 905 tests. Its ``values.csv`` equals that of the
single-load run on commit 24f3dc9 (*Wire loads*). Its rows took 45.9 minutes of the wall time and
its faults 26.2. The machine ran the same work about twice as slowly as the one of commit 7221893: the
closed transistor run, which did not change, took 1005 to 1139 CPU-seconds a corner against 520 to 573,
and the flow 23.9 CPU-minutes against 14.8. The settled supply sweep took 42 to 60 CPU-seconds a level
there, and it adds about 15 of the 352 CPU-minutes: three runs in place of one in each of the nine block
measurements (model and loop benches and the pump fault), and five, four and four runs in the
oscillator bench at tt, ss and ff, which keeps the stepped run at tt alone. Of
the eight-core run's wall time on commit 7221893 the sign-off's rows took 23.6 minutes and its faults
11.3. The two-core run was the same ``.ci/run`` on a clean clone of commit 617ddf3, pinned to cores 0
and 1 on an otherwise idle machine, and it also ended SIGNOFF PASS, with 67.4 minutes for the rows
and 29.9 for the faults. The CPU budget is unmet on eight
and on two cores, and the flow misses its 10 planned CPU-minutes (pending rows budget-ci-cpu and
budget-flow-cpu). The noise budget adds about 11 CPU-minutes to the model bench at ss (the ring
source's free run, run without kicks, kicked run and doubled kicks at N = 24 and 32 make most of it),
and the pump fault pays it again. The model bench's blocks grew by about 2 minutes a corner when the
ring table moved to 14.5 ns after the ring's start. The flow's detailed router takes most of its
minutes.

The closed transistor run took 9.6, 8.7 and 9.4 minutes of CPU at tt, ss and ff with its step inside
it in the CI run of commit 7221893 (13.8, 12.1 and 14.8 in that of 38ff3a8), under the 30 minutes above which the specification allows a settling run on a behavioural
ring and prescaler with ten cycles on transistors in its place, so that split run is not built.
Against the 60.4, 70.2 and 58.4 CPU-minutes of the loop bench at commit 34f7d9d, the rail's start at
its running level took the closed run from 61 to 100 edges to 37 or 38, the step inside the same run
replaced the step run and its twin (21.1 to 22.9 CPU-minutes a corner), and the 2 ps step of the decks
with the logic cut the closed run's CPU by about 28% at tt. The oscillator bench sweeps its bands in
one pass a tune voltage, with a wait after each band change set by the bits it clears, and measures at
4 ps steps (failure note *Oscillator bench: band points read before the rail settled, and time steps
that collapse at ff*).

Plots
-----

Tuning curves
~~~~~~~~~~~~~

.. image:: plots/tuning_curves.png
   :width: 100%

Drawn by ``benches/plot_tuning.py`` (``make tuning-plot``) from the bands table and the three tune
sweeps of the oscillator bench at tt, ss and ff in the release run. The upper panels give every
band at 0.15, 0.325 and 0.50 V against the 6.0 to 8.0 GHz range, and the lower panels each sweep's
departure from the secant of its trim points, which is the fine path's linearity.

Lock transient at tt
~~~~~~~~~~~~~~~~~~~~

.. image:: plots/lock_transient_tt.png

Drawn by ``benches/plot_lock.py`` from the loop bench at tt in the release run: the phase error
of each reference cycle against its settled value, and ``vtune`` at each reference edge.

Small-step response
~~~~~~~~~~~~~~~~~~~

.. image:: plots/step_response.png

Drawn by ``benches/plot_step.py`` (``make step-plot``) from the step tables of the loop bench at tt,
ss and ff in the release run: the transistor loop's and the model's response to the 3 ps step.

Phase noise by source at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/phase_noise_ss.png

Drawn by ``noise/draw.py`` (``make noise-plot``) from the noise budget of the model bench at ss
(``signoff sim signoff/lovsa.toml model --corner ss`` on commit de9b54b), at N = 32: the closed-loop
phase noise of each source, their total and the ring's open-loop noise.

Routed layout
~~~~~~~~~~~~~

.. image:: plots/flow_layout.png

Drawn by ``flow/plot_layout.py`` (``make flow-plot``) with KLayout from the final layout of the flow
in the release run (7811 cells on a die of 3117.4 µm²), metal 1 to metal 7.

Open items
----------

Every row of ``signoff/pending`` is listed here with its best figure. None of them is a row of the
specification's locked limits, except the bandwidth, which is missed at ff_hot_low
(crossing-model-bandwidth). The locked limits all pass at tt, ss and ff with single and with doubled
wire loads. The other rows are rows of the plan, the crossings and the CPU budget.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Pending row
     - Requirement
     - Best figure and its run
   * - repair-sspd-kpd
     - K_PD within 4% of tt over corners and channels
     - −41% to +49% of tt at 7 GHz on the sampler testbench (``make kpd-table``, commit 8f605a2), held
       in the loop by the detector-gain table. A sampler on the ring node reached −18% to +17% but
       lost lock at ss in the transistor loop, so it is not in the design.
   * - repair-ring-fine-path
     - Fine path within 4% of its trim secant at 6, 7 and 8 GHz
     - 4.24% at tt, 6.96% at ss and 2.01% at ff, worst of the three (oscillator bench, release
       run)
   * - repair-bias-force-reference
     - Force DAC within 1% of its line
     - 0.12%, 1.28% and 0.39% at tt, ss and ff (bias testbench, commit 1f61a1f)
   * - repair-rail-offset
     - Rail offset near 7 mV sigma
     - 22.9, 21.6 and 23.4 mV sigma over ten seeds at tt, ss and ff, every seed still reaching 8 GHz
       (oscillator bench, release run)
   * - crossing-bias-current
     - ``ibias`` steady over the crossings, force DAC within 1%
     - ``ibias`` 3.94 to 6.47 µA against 4.94 µA at tt, following the resistor as the pump's
       degeneration does. Force DAC 1.28% at ss and 1.25% at ff_hot_low (crossing run, commit b3fa92b)
   * - crossing-ring-fine-path
     - Fine path within 4% at the crossings
     - 8.6%, 7.3%, 7.6% and 5.6% at ss_cold, ff_hot_low, ss_passives_low and ff_passives_high
       (ring testbench on a 0.54 V rail, crossing run, commit b3fa92b)
   * - crossing-pump-gm
     - g_m·R within 1% of tt
     - +6.8%, −8.2%, −14.9% and +13.0% of tt at ss_cold, ff_hot_low, ss_passives_low and
       ff_passives_high (crossing run, commit b3fa92b)
   * - crossing-model-bandwidth
     - Bandwidth 15 to 25 MHz at the crossings
     - 13.55 to 15.30 MHz at ff_hot_low. ss_cold meets it at 15.23 to 17.97 MHz, and the acquisition
       rows hold at both (``LOVSA_WORKERS=1 make model-crossings``, commit bffd81f)
   * - crossing-refbuf-pulse
     - Pulse share 0.441 to 0.459
     - 0.4406 at ss and ss_passives_low (crossing run, commit b3fa92b)
   * - crossing-sspd-kpd
     - K_PD within 4% of tt at the crossings
     - −27.7%, +9.9%, −25.3% and +19.7% of tt at 7 GHz at ss_cold, ff_hot_low, ss_passives_low and
       ff_passives_high. At 8 GHz at ff the testbench found no crossing and K_PD is unread (crossing
       run, commit b3fa92b)
   * - budget-flow-cpu
     - Flow within 10 CPU-minutes
     - 15.5 CPU-minutes in the release run and 18.8 in the CI run of 38ff3a8. Three recorded
       attempts at the flow's settings, the best 15.6 against 16.1 for the flow bench alone on
       commit b3fa92b, not kept (failure note 'Flow over its CPU budget')
   * - budget-ci-cpu
     - Whole CI within about 150 CPU-minutes and 75 minutes on two cores
     - Over both on eight and on two cores (the whole of ``.ci/run`` under *Simulation cost*)

Parts not built: the analog blocks are not drawn, since ASAP7 has nothing analog to draw, so the IP is
judged as kind ``models`` without DRC, LVS or extraction of the analog blocks. The flow's KLayout DRC
and its LVS of the routed logic are not run. The split settling run that the specification allows for
a closed run over 30 CPU-minutes is not built, because the closed run takes 12 to 15. The fractional-N
mode with a digital-to-time converter is later work.

