Detector gain spread over corners
=================================

The detector gain K_PD is the held voltage's slope against the ring's phase where it crosses ``vref``,
on the crossing that the loop holds. The loop's trim sees only K_VCO, so any spread of K_PD over the
corners goes straight into the loop bandwidth. The target is a detector gain within 4% of its typical
value at every corner from 6 to 8 GHz, and within 3% where it can be reached.

The sampler in the design AC-couples ``n1`` into a self-biased isolation inverter on ``vdd`` and
samples that inverter's output. The inverter slews into its own load at a rate set by the corner, so
K_PD is 0.27, 0.48 and 0.83 V/rad at ss, tt and ff at 8 GHz and falls as 1/f over the channels. The
logic's detector-gain table now scales the pump code for it at the corners it is fitted on.

Sampler on the ring node (attempt 5)
------------------------------------

Attempt 5 takes ``n1`` itself through an slvt transmission gate of 6 fins a side onto a 1.5 fF
hold capacitor and the pump's input gate. Two local inverters on ``vdd`` drive each switch gate with
edges of about 5 ps, and half-size dummies on the hold node in antiphase take back the channel charge
that would follow the sampled voltage. An antiphase copy of the switch with its own hold capacitor, a
copy of the pump's input device and its half-size dummies keeps the ring's load the same in track and
hold. ``n1`` also carries a copy of the prescaler's input stage, and ``n2`` and ``n3`` each carry a
load-only copy of the sampler (``sspd_load``), so the three ring nodes see the same load. ``vref``
comes from a self-biased lvt inverter of the ring stage's kind (l = 40 nm, equal fins) on ``vring``,
so it sits at the ring's switching point (0.266 V at tt, 0.275 V at ss).

Since the sampler no longer inverts, the crossing on which the held voltage rises with the ring's
phase (the loop's lock point) is on the falling edge of ``n1``, which is the steeper edge of the ring
(0.51 V/rad at 6 GHz and tt, against 0.29 V/rad on the rising edge).

Attempts
--------

Attempts 1 and 2 sampled ``n1`` of the previous ring with its rail held at 0.50 V by a source, with the
prescaler, the output buffer and the pump as loads, on a sampler testbench deck that is not kept.
Attempts 3 to 5 ran ``benches/sspd_tb.sp`` (ngspice 45, one thread) on the present ring and bias
block at the corner named, each in its own folder with the header of ``benches/corner.sh``.
The whole-deck detector sweep of the model bench (``signoff sim signoff/lovsa.toml model --corner
tt``) gave 0.535, 0.576 and 0.556 V/rad at 6.01, 7.00 and 7.99 GHz with attempt 5's sampler. The channel figures are at the band nearest 6, 7 and 8 GHz with vtune at
0.325 V.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Attempt
     - Change
     - Detector gain (V/rad)
   * - 1
     - Slvt transmission gate of 4 fins a side on ``n1``, 3 fF hold capacitor, dummy in antiphase
     - tt 0.59, 0.55, 0.49 at 5.85, 6.81, 7.88 GHz. The pump's gate sat on ``n1`` in track only, so
       the ring ran 0.2% slower while tracking, enough for a spur near −33 dBc.
   * - 2
     - 8 fins a side, two-inverter drivers on ``samp`` and ``samp_b`` for sharp switch edges, and a
       copy of the pump's input device on the dummy's hold node, so the ring sees the same load in
       track and hold (65 to 165 ppm)
     - tt 0.55 to 0.49, ss 0.43 to 0.42, ff 0.69 to 0.61 over the channels: 0.42 to 0.69, or −17% to
       +37% of the tt value, against 0.27 to 0.83 before.
   * - 3
     - Present ring and rail, 6-fin slvt switch with local two-inverter drivers, 1.5 fF hold capacitor,
       antiphase dummy, equal ring node loads, ``vref`` from the ring-kind replica. No hold-node
       dummies. Tt only, stopped after the first channel.
     - tt 0.614 at 6.01 GHz. The switch gain was 1.20, since the channel charge released at turn-off
       follows the sampled voltage in both halves of the gate.
   * - 4
     - As 3 with half-size dummies on the hold node. Slope from the secant of two samples 1/36 of a
       ring period apart, four ring periods between samples.
     - tt 0.495, 0.529, 0.546 and ss 0.447, 0.435, 0.429 at 6, 7 and 8 GHz. The switch gain read 0.97
       to 1.13 at tt, a scatter that came from the secant more than from the switch.
   * - 5
     - As 4, with the slope taken from a cubic through the two samples on either side of the crossing,
       24 samples a ring period and two ring periods between samples.
     - See the table below.

Attempt 5 at every corner and crossing
--------------------------------------

The speed index is the ring's frequency at band 32 and vtune 0.325 V. The switch gain is the held
slope over the node's own falling-edge slope at the same level.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Case
     - Speed index (GHz)
     - K_PD at 6, 7, 8 GHz (V/rad)
     - Against tt (%)
     - Switch gain at 6, 7, 8 GHz
   * - tt
     - 5.822
     - 0.540, 0.540, 0.545
     - 0, 0, 0
     - 1.06, 1.09, 1.13
   * - ss
     - 5.186
     - 0.464, 0.454, 0.445
     - −14, −16, −18
     - 1.09, 1.10, 1.10
   * - ff
     - 6.457
     - 0.616, 0.633, 0.584
     - +14, +17, +7
     - 1.01, 1.08, 1.03
   * - ss_cold
     - 5.561
     - 0.612, 0.594, 0.585
     - +13, +10, +7
     - 1.18, 1.18, 1.19
   * - ff_hot_low
     - 6.140
     - 0.468, 0.475, 0.469
     - −13, −12, −14
     - 1.01, 1.05, 1.05
   * - ss_passives_low
     - 5.283
     - 0.448, 0.453, 0.493
     - −17, −16, −10
     - 1.10, 1.13, 1.26
   * - ff_passives_high
     - 6.367
     - 0.655, 0.615, 0.578
     - +21, +14, +6
     - 1.06, 1.04, 1.00

These runs read one sample past the end of the walk, a measure that failed and kept the sample before
it. Only the 8 GHz figure at ss_passives_low used that sample in its cubic, so that figure is not
trusted. The testbench now runs two more hold periods. Each corner took 4.6 to 6.3 CPU-minutes.

The node's own falling-edge slope over ω is 0.51, 0.49 and 0.48 V/rad at tt and 0.43, 0.41 and 0.40
V/rad at ss, so the ring's edge carries almost all of the spread, and the switch adds only a few
percent that partly offsets it (1.06 to 1.13 at tt, 1.09 to 1.10 at ss).

Kick and reference spur
-----------------------

Sampling the ring node directly puts the hold capacitance on ``n1`` at each switch edge. At the hold
edge the dummy's node, which holds the level of the last track edge, is connected, and at the track
edge the hold node, which holds the sampled level, is connected. The testbench runs two reference
periods of 32 ring periods on the 8 GHz band and integrates the current into the sampler over four
ring periods around each edge. It takes the ring's phase step across each edge from ``n2``'s edges
and estimates the spur as the larger step over π.

.. list-table::
   :header-rows: 1
   :widths: 20 20 24 18 18

   * - Case
     - Charge at hold and track edge (fC)
     - Ring phase step at hold and track edge (fs)
     - Spur estimate (dBc)
     - Droop over the hold (mV)
   * - tt
     - −0.70, +0.77
     - +440, −654
     - −39.6
     - −3.3
   * - ss
     - −0.74, +0.87
     - +450, −1340
     - −33.3
     - −15.2
   * - ff
     - −0.69, +0.76
     - +400, −338
     - −43.8
     - −13.0
   * - ss_cold
     - −1.06, +1.18
     - +767, −1481
     - −32.4
     - −0.6
   * - ff_hot_low
     - −0.75, +0.90
     - +301, −749
     - −38.4
     - −20.4
   * - ss_passives_low
     - −0.48, +0.56
     - +222, −736
     - −38.6
     - −12.4
   * - ff_passives_high
     - −0.85, +0.92
     - +541, −372
     - −41.2
     - −2.2

The ss and ff runs had the pump's pulse on in the hold. Its falling edge stopped the tt run on too
small a time step, so the later runs keep the pulse low. The hold edge is placed from the walk's crossing,
but the held voltage came out 16 to 144 mV from ``vref``, so the track-edge charge is
larger than at lock. Even so the estimate of −32 to −44 dBc is far above the −58 to −62 dBc of the
isolated sampler, and at ss and ss_cold it is at the −32 dBc limit. A smaller hold capacitor, or a hold
node reset to ``vref`` before the track edge, would cut the kick; neither was tried.

Cause
-----

The spread is in the ring's own falling edge. At a 0.54 V rail the lvt devices run near threshold,
so the edge's shape within the cycle follows the temperature more than the speed: ss at 125 °C and
ss_cold at −40 °C differ by 7% in speed index but by about 30% in K_PD, and ff_hot_low against ff
shows the same. The sampler no longer
adds a corner-dependent stage of its own, and K_PD at tt is now flat over the channels (0.540 to
0.545 V/rad).

Not fixed to ±3%. The spread is −18% to +17% of tt over tt, ss and ff, and −18% to +21% over all
seven cases. Since K_PD follows the
temperature at a given speed index, a table indexed by the speed index and N alone cannot remove it;
a trim that also reads the temperature, or one that measures the detector and pump gain, would be
needed. ``repair-sspd-kpd`` stays on the pending list.

Transistor loop with the sampler on the ring node
-------------------------------------------------

With the sampler of attempt 5 in the deck, the model bench met its rows at tt, ss and ff (bandwidth
16.3 to 20.9, 16.9 to 22.3 and 18.2 to 22.7 MHz with the detector-gain table at a reference of
0.525 V/rad). The loop bench at ss (``signoff sim signoff/lovsa.toml loop --corner ss`` on the same
working tree) then lost rows that the isolated sampler meets. The closed run started 20 ps from the
model's lock point, ran 50 ps away from it within 20 reference cycles, and crept back only about
0.3 ps a cycle with the pump past its linear range, so after its 100 cycles the lock error was
6.43 ps (at most 2) and the ring sat at 7.99929 GHz. The reference spur was −36.28 dBc against the
−58 to −62 dBc of the isolated sampler and the −32 dBc limit, and the bench stopped on its
integrator check. The kick of the hold and dummy capacitors on ``n1`` at each switch edge is the
likely cause of both, as the testbench's estimate above showed, but the run was not taken further.

The sampler on the ring node therefore did not go into the design, since it loses the lock and spur
rows. The isolated sampler stays, and the detector-gain table of the logic is fitted to it, which
holds the bandwidth at the three corners it is fitted on (section *Detector-gain table* of the
logic's description). The next steps are a smaller hold capacitor with the hold node reset to
``vref`` before the track edge, so that the ring node sees almost no charge, and a loop bench run at
every corner before the sampler goes in.

Isolated sampler with the detector-gain table
---------------------------------------------

The design keeps the isolated sampler, so the sampler testbench (``benches/sspd_tb.sp``) now runs the
isolated sampler on the present ring at every corner and crossing (``DECKS=sspd benches/crossings.sh
7 build/kpd``, ngspice 45, one thread, 4.8 to 5.1 CPU-minutes a case). Its new operating-point start
(``rshunt`` of 1 GΩ on every node, the rail and ring nodes guessed) finds the operating point at
−40 °C, where the earlier testbench found none.

.. list-table::
   :header-rows: 1
   :widths: 20 16 34 30

   * - Case
     - Speed index (GHz)
     - K_PD at 6, 7, 8 GHz (V/rad)
     - Against tt at 7 GHz (%)
   * - tt
     - 6.246
     - 0.634, 0.548, 0.478
     - 0
   * - ss
     - 5.652
     - 0.373, 0.322, 0.273
     - −41
   * - ff
     - 6.811
     - 0.888, 0.819, 0.774
     - +49
   * - ss_cold
     - 6.063
     - 0.499, 0.417, 0.382
     - −24
   * - ff_hot_low
     - 6.480
     - 0.670, 0.589, 0.530
     - +7
   * - ss_passives_low
     - 5.677
     - 0.489, 0.429, 0.375
     - −22
   * - ff_passives_high
     - 6.788
     - 0.733, 0.632, 0.607
     - +15

``benches/kpd_table.py`` fits the logic's table on the tt, ss and ff rows. The model bench's own
whole-deck detector sweep reads 0.633, 0.574, 0.509 / 0.389, 0.336, 0.281 / 0.985, 0.880, 0.813 V/rad
at 6, 7, 8 GHz at tt / ss / ff, within 5% of the testbench at tt and ss and up to 11% above it at ff.
The loop-gain term of the detector (K_PD times the table's scale against 0.525 V/rad) then reads
−6.2 to −3.1 / +0.2 to +7.7 / +5.8 to +11.3% over the nine channels at tt / ss / ff, and the bandwidth
16.5 to 18.6 / 18.4 to 21.8 / 19.9 to 22.6 MHz against 15 to 25 MHz (model bench runs,
``signoff sim signoff/lovsa.toml model --corner C``, on the working tree of the commit that put the
table in). At the crossings the table was not fitted on (``benches/model_crossings.sh``, same
tree) the term reads −24.2 to −15.9% at ss_cold and −19.1 to −11.3% at ff_hot_low, and the bandwidth
14.8 to 17.8 and 13.1 to 15.3 MHz: the K_PD of the isolated sampler follows the temperature at a
given speed index, as the ring's edge does, and the speed index alone cannot tell it.

The sampler's K_PD spread stays far above ±3%, so ``repair-sspd-kpd`` stays on the pending list. The
table brings the bandwidth inside its row at tt, ss and ff, not at the two temperature crossings.
