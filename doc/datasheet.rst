LOVSA datasheet
===============

LOVSA is an integer-N sub-sampling PLL for ASAP7 that makes a 6.0 to 8.0 GHz differential clock from
a 250 MHz reference. A three-stage inverter ring is sampled directly by the reference, and a
counter-based helper sets its band and loop gain and hands over to the sampling loop once the
frequency is exact. Every analog block is on transistors, and the loop locks on transistors at the
three corners with the control logic ``lovsa_ctrl`` in the deck through d_cosim. The ring runs from a
rail that the bias block regulates from a quiet threshold-gap reference, so its supply pushing is under
0.3 MHz/mV and its noise 10 to 19 nV/√Hz up to 1 MHz (bias testbench, commit 1f61a1f), and every one of ten mismatch seeds reaches
8 GHz with its output duty within 45 to 55%. The ring covers 6.0 to 8.0 GHz with bands that overlap
by more than half a step at every corner. Every binding row of the model is met at tt, ss and ff with
the rail's noise in the calibration's counts, and the noise budget at ss estimates 0.99 ps of random
jitter against 4 (stretch 3). The control logic routes with no violation and positive slack at
the slow and fast corners. Every figure is tagged *schematic* (ngspice on the hand-written netlists
with estimated wire loads, no layout), *layout* (the routed logic) or *model* (the real-number model
fitted to block simulations at the corner), and names the run that made it.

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

Every local net carries 0.15 fF of wire.

Power-up
--------

The bias block runs from the supply alone. Its reference ``vstab``, the ring's regulated rail
``vring``, the pump's bias current and the force DAC settle to within 1% of their final values within
0.5 µs of the supply reaching its level (0.150, 0.253 and 0.161 µs at tt, ss and ff), and ``en`` must
not start the logic before then. The reference's 1 kΩ, 100 pF low-pass is bypassed by a pair of
complementary switches, whose gate charges cancel, from power-on until an RC timer of 0.5 µs that follows
the supply alone runs out. The bypass therefore opens once, at power-on, and never at enable. The rail
is within 30 µV of its final value (about 1 MHz of the ring) 0.544, 0.892 and 0.313 µs after the supply
at tt, ss and ff, well before the trim's first count, which starts about 2.35 µs after the supply when
``en`` follows it by 0.5 µs. The force DAC stays powered throughout, since waking it at each relock would
disturb the reference that both regulators share. These figures come from the bias testbench
(``benches/bias_tb.sp``, its own power-up run with force low and the ring's 1.5 mA drawn by a resistor)
on commit 1f61a1f.

The cold start is counted from ``en`` with the bias settled. Every deck other than the bias testbench
starts from the DC operating point with the bias settled (the timer then sits at the supply and the
bypass is open), and starts the ring with a 50 µA, 20 ps current pulse into ``n1``, which is a bench
stimulus. The ring testbench shows the ring starting by itself from a supply ramp at every corner.

Analog macro ports
------------------

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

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
   * - ``band[5:0]``
     - in
     - Ring band. A higher code gives a higher frequency.
   * - ``trim[7:0]``
     - in
     - Pump current, proportional to the code (128 nominal, 13 µS at tt).
   * - ``fcode[8:0]``, ``force``
     - in
     - Force DAC code (0.10 to 0.55 V at tt) and the force enable that ties both filter nodes to it.
   * - ``pump_en``, ``en``
     - in
     - Pump enable, and the logic's enable, asserted once the bias has settled (see Power-up).
   * - ``stage[3:0]``
     - out
     - Prescaler outputs, f/2 to f/16, to the frequency counter.
   * - ``stage_copy[3:1]``
     - out
     - Copies of stages 1 to 3, each taken on the rising edge of the stage below, so the counter
       reads a settled count whatever the capture instant.
   * - ``refclk``
     - out
     - Buffered reference for the logic.
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V supply and ground.

Oscillator
----------

The oscillator bench runs the ring with the sampler, prescaler, output buffer and bias block on its
nodes and rail, as in the loop, with the pump and the reference buffer left out and the sampler
tracking. One transient makes one pass through all 64 bands at each of 0.15, 0.325 and 0.50 V of
``vtune``, with a wait after each band change that grows with the number of bits it clears, since
their gate nets draw their charge from the ring's rail (failure note on the oscillator bench's band
points read before the rail settled), and the deck runs at 4 ps steps. A band step is
the difference of adjacent bands at 0.325 V. The overlap of bands k and k+1 is f(k, 0.50 V) less
f(k+1, 0.15 V) in steps, and the fine span of a band is f(k, 0.50 V) less f(k, 0.15 V) in the mean of
its two neighbouring steps. Both are judged on every band that reaches into 6.0 to 8.0 GHz, and the
span printed is the one furthest from the middle of its 1.25 to 2.0 window. Three more transients
sweep ``vtune`` over seven points in the bands nearest 6, 7 and 8 GHz, from 12 ns after the ring starts,
with 1.2 ns for each step to settle, because the fine path lags ``vtune`` by about 0.3 ns. K_VCO is the secant between the trim
points (0.175 and 0.475 V) near 7 GHz, and the linearity is the largest deviation of the local slope
from that secant, worst of the three bands. K_push is the frequency change for supply steps of 10 mV
each way at 7 GHz, each read 5 ns after its step, with the bias block and its regulated rail in the deck. The duty of ``clk_p``
against ``clk_n`` is measured at 8 GHz without mismatch and over ten seeds (1 to 10) with a threshold
offset of 15 mV sigma on every transistor of the deck, the bias block's included, each seed retuned to
8 GHz. Each seed also runs the fastest band at the top of the tune range, and the bench prints that
frequency and the seed's ``vstab`` and ``vring``.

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
     - −0.09
     - 0.16
     - −0.08
     - 2 or less (plan)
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
     - 0.503 to 0.583 V, 23 mV
     - 0.513 to 0.589 V, 22 mV
     - 0.500 to 0.581 V, 23 mV
     - about 7 mV (plan)
   * - CPU of the bench, of it the band sweep (s)
     - 668, 266
     - 607, 234
     - 802, 357
     - 

These figures come from the oscillator bench in the run of ``.ci/run`` on a clean clone of commit
d2fab1c on eight cores, whose oscillator code and netlists are those of commit 38ff3a8. The band,
overlap, span and duty rows hold at every corner, the duty with 0.9% to spare at ss, and every seed
reaches 8 GHz with margin, because the ring runs from the bias block's regulated rail and no offset
can starve it. K_push is under 0.2 MHz/mV at every corner, against 6.6 to 12.1 MHz/mV on the first
ring's header. The rail's offset over the seeds (22 to 23 mV sigma) is larger than planned
(repair-rail-offset). At ff the band sweep stopped on its time step at 4 ps and ran again at 3 ps,
which its CPU includes.

The tune sweeps start 12 ns after the ring, once the ring and the bias block's rail have settled (the
60 pF rail capacitor of the quiet rail settles in about 8 ns after the ring starts at ss), and each
tune step settles for 1.2 ns. Read 1.2 ns after the start, the first point of each sweep lay on the
still-moving rail, which gave 15 to 30% on the earlier bias block and 68 to 74% at ss on the quiet one
(failure note on ring measurements read before the rail settled). Settled, the fine path lies within
4% of the secant at ff and at tt below 8 GHz, and reaches 4.24% at tt at 8 GHz and 4.8 to 7.0% at ss,
so linearity stays on the pending list (repair-ring-fine-path).

.. image:: plots/tuning_curves.png
   :width: 100%

The tuning curves are drawn by ``benches/plot_tuning.py`` (``make tuning-plot``) from the bands table
and the three tune sweeps of each run of the same sign-off run. The lower panels show each sweep's
departure from the secant of its trim points.

Closed loop on transistors
--------------------------

The loop bench measures the blocks at the corner and runs the model's cold start at N = 32 with the
real logic. The closed run takes the band and the pump code that the logic chose in that cold start,
and the tune voltage for 8 GHz in that band from a tune sweep of the ring with its loads. The sweep
also gives the levels of the bias block's rail at that voltage, and every deck with the logic starts
its rail there with an ``.ic``, checked at the deck's first time point, so that the ring does not
drag the rail after the operating point (failure note on the loop's start kicked by its rail). A free
run of the whole deck moves the preset by its offset from 8 GHz over the local K_VCO, so the closed
run starts at 8 GHz with the phase error alone.

``lovsa_ctrl`` runs in the deck through d_cosim in manual mode, programmed by a burst of six short
reference pulses (manual mode, band, pump code and last the enable). The first reference edge is
placed 20 ps early of the lock point that the model reaches at the same band and code. The deck runs
at 2 ps steps; two runs of the whole bench at tt, made while the bench was reworked for this
commit's closed run, at 1 and 2 ps and otherwise the same (``signoff sim`` runs, not kept), gave a lock error of 0.467 and 0.474 ps,
a spur of −65.94 and −65.84 dBc and a step error of 7.1 and 7.0 %. ngspice is driven through its pipe and
pauses 1 ns after each reference edge to measure its phase error and C1. Once the errors of the last
30 edges lie within 2 ps of the equilibrium fitted over them (the phase at which C1 stops moving), or
after 100 edges, every later reference edge is made 3 ps late by altering the reference source inside
the same run, and the run ends 15 edges later. The lock error is the largest deviation of the phase
error from its mean over the 25 edges before the step; the spur, the counts and the power come from
the same 25 edges.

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

Every column comes from the run of ``.ci/run`` on a clean clone of commit 38ff3a8 with an empty HOME on
eight cores, with the benches side by side (CPU figures count each process's own time). The pump code
of the closed run is the logic's at every corner. With the quiet bias block the reduced deck's preset
lies 3.4 to 5.7 MHz from the whole deck's 8 GHz, so the preset is moved on the whole deck's own free
runs, at ss twice (failure note on the loop preset placed by a single move). The loop is a noiseless
transient, so the lock error is a settling figure and not random jitter. Each run settled within 37
or 38 edges.

.. image:: plots/lock_transient_tt.png

The lock transient above is the tt run of the same sign-off run: the phase error of each reference
cycle against its settled value, and ``vtune`` at each reference edge, drawn by
``benches/plot_lock.py``.

Power at 8 GHz is 3.96 mW at tt, under the 20 mW row. The bias block draws about 3.4 mW of it at tt
with force low (its testbench's idle power on commit 1f61a1f, 0.68 mW before the quiet rail): the
reference's 500 Ω divider and gap pair take about 1 mA each and the rail amplifier's tail 2 mA, spent
on the rail's noise. The ring draws about 0.21 mW and the output buffer about 0.25 mW on their
testbenches.

Model against transistors
-------------------------

The model runs in manual mode at the closed run's band and pump code, settles into its own lock for
3 µs and takes the same 3 ps step. Each response is the phase error after the step less its baseline,
divided by the step, so that it starts at 1 and returns to 0 with the undershoot that the filter's zero
gives. The baseline of each is the loop's slow tail, fitted over the 20 edges before the step and
carried on over the 15 after it. The step error is the largest difference of the two responses over
the 15 edges. The loop gain scale that fits each response in the linear loop of the model's terms
gives the bandwidth that the step implies; the transistors' is taken against the model's fitted
scale, which carries the same approximation of the sampled loop.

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

The figures come from the same runs as the table above. The transistor loop runs within 5 % of the
model's loop gain at tt and ss and 6 % above it at ff, and the bandwidth that its step implies lies
within the row at every corner.

.. image:: plots/step_response.png

The plot is drawn by ``benches/plot_step.py`` (``make step-plot``) from the step tables of the same
three runs.

Calibration on the model
------------------------

The model bench measures every block at the corner, writes the model's parameter file and runs the
real-number model with the real ``lovsa_ctrl``. Cold start runs at all nine channels and on a fine
path bowed by ±4% at N = 24 and 32. Relock runs one-step N changes from 24 up to 32 and back, on the
bowed path at both ends of the range, and from N = 27 to 28 with the target 7.4 MHz above the new
band's mid-range. The dropout cases stop the reference for 2 µs at four points of the lock
detector's window, at N = 24 and 32. Bandwidth and peaking are taken from the closed-loop phase
transfer at the state every cold start and every relock reached.

Every cold-start, relock and dropout case carries the rail's noise. With the tune line forced, the
ring follows its regulated rail unsuppressed, so every count of the band search, the trim and the
handover sees the bias block's noise on ``vring``. The bench runs the noise budget's ``.noise`` deck of
the bias block at the corner and the ring's rail pushing at N = 24 and 32, and gives each case its own
seeded sequence of rail voltage, shaped to that density (seeds 1001 upward in the order of the
bench's table, printed as ``noise_seed_CASE``), which the model's ring turns into frequency through
K_rail. The supply sine's cases run without it, because their row is the jitter that the sine itself
causes. Each time is counted to the first reference edge after which the phase error's moving mean
over 64 reference edges (256 ns) stays within 2 ps of its final value, the mean over the case's last
microsecond, and whose rms about that value over the same microsecond is within 2 ps. The mean leaves
out the random phase error, which belongs to the jitter row, and on the noise-free runs it puts every
time 48 to 220 ns later than an edge-by-edge reading. A case that has
not settled by the end of its window counts as that window (9 µs for a cold start, 8.5 µs for a
relock).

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
   * - Relock after a one-step N change (µs)
     - 2.22 to 3.48
     - 2.21 to 3.57
     - 2.18 to 3.57
     - at most 4
   * - Relock, fine path bowed by ±4% (µs)
     - 2.22 to 3.47
     - 2.27 to 3.43
     - 2.30 to 3.49
     - at most 4
   * - Relock by a single write from 24 to 32 and from 32 to 24, each after a cold start at either end (µs)
     - 2.33 to 2.42
     - 2.27 to 3.43
     - 2.33 to 3.48
     - at most 4
   * - Relock to N = 28, 7.4 MHz above mid-range (µs)
     - 2.33
     - 2.28
     - 2.36
     - at most 4
   * - Relock after a 2 µs dropout (µs)
     - 2.25 to 2.40
     - 2.37 to 3.45
     - 2.33 to 3.56
     - at most 4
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
     - 0.21
     - 0.47
     - 0.13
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

Every column comes from ``signoff sim signoff/lovsa.toml model --corner C`` at tt, ss and ff on
commit 7a40338 (the quiet bias block, the settled ring tables and the handover's edge count below),
but the supply sine's row, which comes from the model bench in the run of ``.ci/run`` on a clean clone
of commit 38ff3a8, where its cases ran without the rail's noise. Every other row of that run's model
bench, the noise budget included, gave the same figures as the runs of commit 7a40338.
Every binding row of the model is met at the three corners with the rail's noise in. The rms phase
error of the last microsecond is the model's random jitter over the band its rail sequence carries
(up to 50 MHz), read beside the noise budget and not in its place.

The handover's f/16 edge count is taken on the edge of f/16 that lies further from the window's
opening phase, so a ring count within the handover tolerance of ±4 cycles always gives exactly 16N
edges, and no count is taken again because of where its window opened (failure note on the
handover's edge count on a knife edge). Before this, a count e cycles off 256N was retaken with a
probability of |e|/16, at about 1.1 µs each, and with the present rail's noise on commit 064e622 no
case settled at any corner. The quiet rail and this rule together leave one or two handover counts a
case at every corner. The ring table that the model is fitted on is read once the ring and its rail
have settled (the sweep starts 14.5 ns after the ring and waits 2 ns after a band change), since the
earlier timing read the first band up to 0.24% high at ss (failure note on ring measurements read
before the rail settled).

A single write across the whole range relocked from 24 to 32 in 3.72, 5.0 and 7.3 µs at tt, ss and ff
on commit 34f7d9d, because the predicted band missed the eight-band window and the search widened to
all 64 bands. Relock predicts its band from the period's law on the cold start's band step (failure
note on the relock across the whole range); the worst of the four range cases is now 2.42, 3.43 and
3.48 µs. Cold start locks in the band whose mid-range lies nearer its target, so the lock points keep
at least 72 mV from either end of the usable tune range, where commit 34f7d9d kept 51.5, 7.9 and 24.4
mV (failure note on the cold start locked at the end of the tune range).

Detector gain and its table
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sampler is the isolated one: ``n1`` AC-coupled into a self-biased inverter whose output is
sampled. Its K_PD follows the corner, and the logic scales the pump code for it with a table
(``rtl/lovsa_kpd_table.sv``, generated by ``benches/kpd_table.py`` from the sampler testbench at tt,
ss and ff with ``make kpd-table``). The table is addressed by the ring's speed index (the first
band-search count, band 32 at mid-range, in eight bins) and by N; each entry is 64 · 0.525 V/rad /
K_PD, and the pump code is min(255, round(trim · scale / 64)) once the trim is valid. Relock keeps
the speed index with the trim.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - K_PD at 6 / 7 / 8 GHz (V/rad)
     - tt
     - ss
     - ff
   * - Model bench, whole-deck detector sweep
     - 0.633 / 0.574 / 0.509
     - 0.389 / 0.336 / 0.281
     - 0.985 / 0.880 / 0.813
   * - Sampler testbench (table's source)
     - 0.634 / 0.548 / 0.478
     - 0.373 / 0.322 / 0.273
     - 0.888 / 0.819 / 0.774
   * - Speed index on the sampler testbench (GHz)
     - 6.246
     - 5.652
     - 6.811
   * - Detector term of the loop gain, nine channels (%)
     - −6.2 to −3.1
     - +0.2 to +7.7
     - +5.8 to +11.3

The model bench rows come from the runs of the table above (``kpd_6g_v_per_rad`` and on). The sampler
testbench rows come from ``DECKS=sspd benches/crossings.sh 7 build/kpd`` on the same blocks. The
detector term is K_PD times the table's scale against 0.525 V/rad, as the model bench prints it
(``term_kpd_nNN``) with the other terms of the loop-gain budget. The spread of K_PD itself, −41% to
+49% of tt at 7 GHz, is far outside the ±4% the plan asks of the sampler, and at the slow-cold and
fast-hot crossings, where the table was not fitted, the detector term reads down to −20.5% at both and
the bandwidth 15.2 to 18.0 and 13.6 to 15.3 MHz (crossing runs, ``LOVSA_WORKERS=1 make
model-crossings`` on commit bffd81f). The sampler's
repair stays open (pending row ``repair-sspd-kpd``, failure note on the detector gain spread).

Noise budget
------------

Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the budget combines simulated sensitivities with device noise from ``.noise``, and no
jitter of a noiseless run is given as random jitter. The model bench builds the budget at the slow
corner, at the state that the model's cold start reached at N = 24 and N = 32 (band, tune voltage and
pump code), and gives the worse channel as ``rj_ps``. Each source is an open-loop phase-noise density
at the ring's output, shaped by the closed loop of the fitted parameters at that state: a source at
the ring by 1/(1 + L) and a source at the detector by L/(1 + L). The densities add as uncorrelated
powers, and each is integrated from 10 kHz to 100 MHz.

The rail's source is the bias block's own noise on ``vring``, from ``.noise`` of the bias block with
the ring's mean current drawn by a noiseless source, turned into phase by the ring's sensitivity to its
rail (a run that steps a source between the bias block and the ring by 10 mV each way). The run writes
every device's output noise, and the devices are summed into five parts by their instance names in
``analog/bias.sp`` (``benches/lovsa/railparts.py``): the reference (threshold gap, its mirrors and
start-up), the filter resistor of ``vstab``, the rail regulator's amplifier and pass device, its
divider, and the rest. Each part is its own source, and the parts must sum to the total within 1% at
every frequency.

The figures below come from ``signoff sim signoff/lovsa.toml model --corner ss`` on commit 7a40338,
where the model's cold start ended in band 36 at 0.386 V (pump code 191) for N = 24 and band 53 at
0.301 V (code 144) for N = 32. The row is met: ``rj_ps`` is 0.993 ps against 4 (stretch 3), and the
rail's four parts together give 0.60 ps of it. The last column is the same budget on the bias block
before the quiet rail (commit 20dce3b), where the row missed at 4.79 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Source, slow corner (ps rms, 10 kHz to 100 MHz; share of the variance)
     - N = 24, 6.0 GHz
     - N = 32, 8.0 GHz
     - N = 32, commit 20dce3b
   * - Ring, thermal and flicker noise of its devices
     - 0.758 (64.9%)
     - 0.770 (60.1%)
     - 0.774
   * - Rail: reference
     - 0.185 (3.9%)
     - 0.213 (4.6%)
     - 4.318
   * - Rail: filter resistor of ``vstab``
     - 0.177 (3.6%)
     - 0.205 (4.3%)
     - 1.540
   * - Rail: amplifier and pass device
     - 0.336 (12.8%)
     - 0.376 (14.4%)
     - 1.101
   * - Rail: divider
     - 0.308 (10.8%)
     - 0.355 (12.8%)
     - 0.274
   * - Rail: other devices
     - 0.0001
     - 0.0001
     - 0.018
   * - Supply, K_push on 30 nV/√Hz
     - 0.046
     - 0.036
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
     - 0.940
     - 0.993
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

The rail's noise in the budget comes from the budget's own ``.noise`` run, with the ring's mean current
near 7 GHz (0.25 mA) drawn from the rail, and is the same at both channels, since the bias block does
not see the band.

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

The bias testbench gives the rail's noise by part at every corner at the ring's heaviest load of
1.5 mA (``benches/bias_tb.sp`` on commit 1f61a1f). Its ss column lies within 4% of the budget's run
at 0.25 mA. The reference is quiet at its source (a 500 Ω divider at 1 mA, a gap pair of 64-fin
devices at about 1 mA), its 1 kΩ, 100 pF low-pass keeps its resistor near 5 nV/√Hz on the rail, the
rail amplifier's input devices are 256 fins each on a 2 mA tail, and the rail divider is 2.7 kΩ with
capacitors that keep it flat. Above 1 MHz the rail falls, but only to about 3 nV/√Hz at 10 MHz, above
the 2 nV/√Hz aimed at: what remains there is the amplifier's and the divider's own noise, which the
fast regulator passes whole (failure note on the rail noise from the bias block).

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

With the tune line forced the ring follows the rail unsuppressed, so the rail's noise also makes the
calibration's counts wander. The model bench prints the rms frequency error of a 64- and a 256-cycle
count from the rail's density and the larger rail pushing of N = 24 and 32 (N = 32 at every corner),
σ² = ∫ K_rail²·S_v(f)·sinc²(f·T) df with T = 64 or 256 reference periods.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Count noise, loop open (model bench, commit 7a40338)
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

The ring's source comes from transients of the ring with its real loads (sampler, prescaler, output
buffer, bias and filter), all started from the operating point. A free run without kicks gives the
ring's own rising crossings once its period has settled (every 16-period stretch from 3 ns on within
1e-3 of the mean; the drift was 3.7e-4 and 3.8e-4 at N = 24 and 32). It places 48 small charge kicks,
16 on each node at successive phases of its cycle, each 0.5% of the node's charge swing q_max, and the
plan's phases are checked for gaps before the kicked runs. The lasting phase shift of each kick against
an identical run without kicks gives the impulse sensitivity Γ(x). The kicked run found every kick
within 0.007 of a cycle of its target, and kicks of twice the charge moved the shifts by 1.6% and 1.2%.
The devices' noise comes from ``.noise`` at 24 points of one cycle, with the ring's nodes and rail held
at their voltages there, read as the noise current into each node. The white density is read at the
ring frequency, because the varactors' feed resistors and the bank switches reach the nodes through
capacitors and raise the density by about 20% between 60 MHz and 10 GHz. The flicker is the excess
over the density's lowest point below the ring frequency. Each node's white noise enters through the
effective Γrms and its flicker through the effective Γdc (the ring paper's convention), so
L = Γrms²·(i²/Δf)/(4·q_max²·Δω²) for the white part. The kit's model cards set no noise parameters, so
the flicker noise is that of the BSIM-CMG model's defaults, and the 1/f³ corner below is not fitted to
silicon.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Ring figure, slow corner, node n1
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
flicker corner near 10 kHz), gated for its share of the reference period, into the filter's
impedance. Both reach the ring through S_φ = K_VCO²·S_v/Δf² with the local K_VCO. The detector's
source is kT/C of the 3.99 fF that the open switch leaves on the held node (1.17 mV rms), sampled once
a reference period and divided by K_PD². The reference buffer's source is the noise of each of its
five stages on the sampling edge, each over its own slope, as timing noise (300 fs rms an edge), which
the loop multiplies by the ring's frequency. The supply's source is the measured K_push (0.16 MHz/mV
at ss) on an assumed regulated supply of 30 nV/√Hz, which the user must provide.

Not covered: the bias block's current noise into the pump, the ring's own current pulses on the rail
(the rail's noise run draws their mean from a noiseless source), the sampler's isolation inverter and
its bias resistor, the stages that drive ``samp_b`` alone, the pump's switching edges, the force
switches' leakage, supply noise other than through K_push, noise that moves the ring's rail in its
own ``.noise`` runs (the rail is held there and enters as the rail's source), correlation between the
nodes' sources, and the reference source itself, which is the user's.

.. image:: plots/phase_noise_ss.png

The plot shows the closed-loop phase noise of each source at N = 32, their total and the ring's
open-loop noise, drawn by ``noise/draw.py`` (``make noise-plot``) from the budget table of the run
above. The budget's runs took 470 and 510 s of CPU at N = 24 and 32, of which the ring's source took
376 and 424 s (probe 15 and 10, free run 91 and 118, run without kicks 97 and 114, kicked run 104 and
101, doubled kicks 29 and 33, held noise 41 and 48), on a machine running seven other simulations.
The whole model bench at ss took 1606 s (26.8 CPU-minutes): blocks 558 s, model cases 69 s and the
budget 980 s.

Block figures measured by the model bench
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Figure (schematic, model bench)
     - tt
     - ss
     - ff
   * - Ring, code 0 to 63 at 0.325 V (GHz)
     - 4.79 to 10.64
     - 4.22 to 8.64
     - 4.92 to 12.25
   * - K_VCO at 8 GHz (GHz/V)
     - 0.555
     - 0.259
     - 1.123
   * - K_PD at 6 / 7 / 8 GHz (V/rad)
     - 0.660 / 0.602 / 0.516
     - 0.405 / 0.353 / 0.291
     - 1.047 / 0.916 / 0.830
   * - K_push near 7 GHz (MHz/mV)
     - 9.57
     - 12.05
     - 6.55
   * - Pump g_m at code 128 (µS)
     - 12.95
     - 10.70
     - 16.31
   * - Filter R (kΩ), C1 (pF), C2 (fF)
     - 10.00, 12.21, 120
     - 11.99, 14.83, 144
     - 8.00, 9.76, 96
   * - Force path into C1 (Ω)
     - 470
     - 592
     - 357
   * - Force DAC, code 0 / 511 (V)
     - 0.100 / 0.550
     - 0.094 / 0.522
     - 0.106 / 0.578
   * - Prescaler stage delays s0 to s3 after the ring edge (ps)
     - 49, 70, 91, 109
     - 62, 89, 117, 139
     - 41, 56, 72, 86
   * - Sampling instant, pump window start and end, refclk (ps)
     - 30, 222, 28, 18
     - 38, 272, 36, 23
     - 25, 195, 23, 15

These come from the block simulations of ``benches/lovsa/blocks.py`` run outside sign-off at each
corner with the sign-off header, the same code that the model bench runs, on the blocks before the
bias block and ring of the revised plan. They were not run again on the present blocks, whose ring,
K_push and force DAC figures are given above (oscillator and block figures); the model bench writes its
present parameters to ``model_params.txt`` in each run folder.

Control logic
-------------

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Run
   * - Logic bench, failed cases of 46
     - 0
     - ``signoff sim signoff/lovsa.toml logic``
   * - Reset test, outputs unknown after reset
     - 0
     - ``signoff run``, logic bench (Icarus)
   * - Cells after generic synthesis
     - 6425
     - ``make rtl`` (Yosys)

The logic bench and the cell count come from the working tree of the commit that holds this page;
the reset test from the same logic bench run. The cases s2_walk, s2_walk_jitter and nominal_n24, which
missed while the stage bits rippled, pass with the prescaler's stage copies. The handover tolerance is
±4 ring cycles, chosen on the model bench at tt, ss and ff (control logic reference). The register map, the sequence and the clock domains are in the control logic reference.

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
flip-flops, the lower stage bits and the Gray counts into the capture's first flip-flop, the
reference toggle into the watchdog's synchronisers, and the watchdog flag, which sets ``ref_lost``
asynchronously and is released through two ``refclk`` flip-flops.

The stock flip-flop mapping has no cell for the asynchronous load of the ``ref_lost`` chain, so a
synthesis step in ``flow/synth_canonicalize.tcl`` turns those flip-flops into asynchronous set and
clear, which ``DFFASRHQNx1`` has. ASAP7 has no flip-flop with a reset alone, so every flip-flop is a
``DFFASRHQNx1`` with its set tied high, and the tie cells make up about 560 of the placed cells.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Limit
   * - Routing and DRC violations (router's last iteration, antenna)
     - 0
     - 0
   * - Worst setup slack, slow corner, 5% derate (ns)
     - 0.761
     - at least 0
   * - Worst hold slack, fast corner, 5% derate (ns)
     - 0.024
     - at least 0
   * - Cells placed, tie and tap cells included (count)
     - 7684
     -
   * - Die (µm)
     - 55.4 × 55.4
     -
   * - CPU of the flow, one core (min)
     - 16.3
     -

The figures come from the sign-off run of ``.ci/run`` on a clean clone of commit e816542 pinned to two
cores; ``signoff sim signoff/lovsa.toml flow --corner tt`` on the same code gave the same cells,
violations and slacks in 19.2 CPU-minutes beside other runs. The global router runs through
``flow/fastroute.tcl``, which withholds half of each layer's tracks (the platform's script holds a
quarter whatever the flow's setting) and stops after ten rounds of overflow repair. The worst setup
path runs from the capture's held count through the count arithmetic into the sequencer. The flow's KLayout DRC and its ``make lvs`` are not
run: the violations come from the router's own check, and the flow's LVS fails as installed.

.. image:: plots/flow_layout.png

The layout shows metal 1 to metal 7 of the routed block, drawn by ``flow/plot_layout.py`` (``make
flow-plot``) from the flow's final layout with KLayout.

The layout fault ``tests/faults/routing_adjustment_inverted.patch`` writes the global router's layer
adjustment, the share of each layer's tracks that it withholds, as 0.95, as if it were the share left
for routing. The global router then stops for congestion, and the flow bench prints the total
overflow as violations: 10145 in the sign-off run of ``.ci/run`` on commit e816542, in 3.6
CPU-minutes, where the layout fault of commit 34f7d9d ran the whole flow again in 22.

Simulation cost
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Bench, CPU a corner (min)
     - tt
     - ss
     - ff
   * - Loop (blocks, model, tune sweep, free runs, closed run with its step)
     - 24.3
     - 22.4
     - 25.4
   * - Model (blocks, rail runs, every model case, and at ss the noise budget)
     - 13.6
     - 28.2
     - 14.0
   * - Oscillator (bands, fine path at 6, 7 and 8 GHz, pushing, top and duty over ten seeds)
     - 9.8
     - 9.7
     - 12.6
   * - Flow (synthesis, place, route and reports, one core, no corner)
     - 18.8
     - 
     - 
   * - Pump fault (the model bench again, in a patched copy)
     - 14.8
     - 28.6
     - 12.8
   * - Layout fault (the flow again, stopped by its global router)
     - 5.4
     - 
     - 
   * - Bank fault (its own check of the bank near bit 4, patched and clean copies)
     - 3.3
     - 
     - 

The figures are those that each bench prints for its own ngspice runs, the model runs and the flow,
from the run of ``.ci/run`` on a clean clone of commit 38ff3a8 with an empty HOME on eight otherwise
idle cores (``CI=true bash .ci/run``), with up to eight bench runs side by side. The whole of
``.ci/run``, with the build, the 880 tests, every bench and every fault, took 3935 s (65.6 minutes) of wall time and
252 CPU-minutes (user and system time of every process it waited for), against the plan's about 150
CPU-minutes and 75 minutes pinned to two cores (pending row budget-ci-cpu). The sign-off's rows took 2118 s of its wall time and its faults 1728 s.
No two-core run of the
present code was made; the last, on commit e816542, took 101 minutes and 179 CPU-minutes. The noise
budget adds about 16 CPU-minutes to the model bench at ss (the ring source's free run, run without
kicks, kicked run and doubled kicks at N = 24 and 32 make most of it), and the pump fault pays it
again. The model bench's blocks grew by about 2 minutes a corner, because the ring table now starts
14.5 ns after the ring. The logic bench prints no CPU figure. The bank fault's own check simulates
codes 14 to 17, 30 to 33 and 46 to 49 at tt only and took 97.2 CPU-seconds on the patched copy and
101.7 on the clean one.

The closed transistor run took 13.8, 12.1 and 14.8 minutes of CPU at tt, ss and ff with its step
inside it, under the 30 minutes above which the specification allows a settling run on a
behavioural ring and prescaler with ten cycles on transistors in its place, so that split run is not
built. Of the cut from the 60.4, 70.2 and 58.4 CPU-minutes of the loop bench at commit 34f7d9d, the
rail's start at its running level took the closed run from 61 to 100 edges to 37 or 38, the step
inside the same run replaced the step run and its twin (21.1 to 22.9 CPU-minutes a corner), and the
2 ps step of the decks with the logic cut the closed run's CPU by about 28% at tt. The oscillator bench
sweeps its bands in one pass a tune voltage, with a wait after each band change set by the bits it
clears, and measures at 4 ps steps (failure note on the oscillator bench's band points read before
the rail settled). The flow's detailed router takes most of its minutes, against the 10 planned for
the whole flow (pending row budget-flow-cpu).

Block figures
-------------

These come from each block's own testbench, with the block driven through a real source impedance
and loaded by its next stage or a stated equivalent.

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
     - 0.72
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

The ring testbench feeds the ring's rail and ``vstab`` from sources, so its K_push is the ring's own
share, and the oscillator bench gives K_push with the bias block in the deck. The ring figures come from
``benches/ring_tb.sp`` run at tt, ss and ff on the ring of the design, and the bias figures from the bias
testbench at tt, ss and ff on commit 1f61a1f (the quiet rail; ``vstab``, ``ibias`` and ``vref`` did not
move). The rail's offset over the ten mismatch seeds of the oscillator bench is 22 to 23 mV sigma,
larger than planned (pending row repair-rail-offset).
