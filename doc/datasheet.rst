LOVSA datasheet
===============

LOVSA is an integer-N sub-sampling PLL for ASAP7 that makes a 6.0 to 8.0 GHz differential clock from
a 250 MHz reference. A three-stage inverter ring is sampled directly by the reference, and a
counter-based helper sets its band and loop gain and hands over to the sampling loop. This page gives
the analog macro as it stands: every analog block is on transistors and locks at the three corners,
while the control logic, the model and the noise budget are not built yet. Every figure is tagged
*schematic* (ngspice on the hand-written netlists with estimated wire loads, no layout) and names the
run that made it.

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
     - Pump enable and bias enable.
   * - ``stage[3:0]``
     - out
     - Prescaler outputs, f/2 to f/16, to the frequency counter.
   * - ``refclk``
     - out
     - Buffered reference for the logic.
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V supply and ground.

Closed loop on transistors
--------------------------

The loop bench finds the band, ``vtune`` and pump code for 8 GHz (N = 32) at the corner, starts the
whole transistor deck with a phase error of about 20 ps and runs it for 240 ns at 1 ps steps. The lock
error is the largest deviation of the phase error (ring edge against reference edge) from its value at
the end of the run over the last 25 reference cycles. The spur is the largest sideband at a harmonic of
the reference, from the periodic part of the ring's edge times in the same cycles.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Preset band, vtune (V) and pump code
     - 46, 0.337, 28
     - 58, 0.405, 62
     - 41, 0.213, 14
     -
   * - K_VCO at the preset (GHz/V)
     - 0.509
     - 0.231
     - 1.028
     -
   * - Detector gain from the open-loop sweep (V/rad)
     - 0.484
     - 0.274
     - 0.830
     -
   * - Initial phase error (ps)
     - 19.96
     - 18.98
     - 19.77
     -
   * - Settled within 2 ps after (ns)
     - 99
     - 127
     - 27
     -
   * - Lock error (ps)
     - 1.035
     - 1.569
     - 0.337
     - at most 2
   * - Count error (counts)
     - 0
     - 0
     - 0
     - 0
   * - Reference spur (dBc)
     - −55.7
     - −57.7
     - −58.7
     - at most −32
   * - Locked frequency (GHz)
     - 7.99991
     - 7.99986
     - 7.99997
     -
   * - Power (mW)
     - 0.515
     - 0.437
     - 0.616
     - at most 20 at tt
   * - CPU, closed run / whole bench (s)
     - 1351 / 1776
     - 1331 / 1738
     - 1416 / 1887
     -

Every column comes from the sign-off run ``signoff run signoff/lovsa.toml`` as ``.ci/run`` runs it.
``make loop`` gave the same typical figures, the CPU times aside. The loop is a noiseless transient, so the lock error
is a settling figure and not random jitter. The pump code is set as the calibration will set it, from
the K_VCO measured at the preset point, so K_VCO times pump current stays at its nominal product. The
detector gain is not trimmed, and its spread from 0.27 to 0.83 V/rad over the corners is the largest
term of the loop gain. It comes from the sampler's isolation inverter slewing into its load, and it
slows the slow corner's settling.

Power at 8 GHz is about 0.5 mW, far under the 20 mW row. The ring testbench gives 0.21 mW for the
ring and the output buffer testbench 0.25 mW for the buffer, which together make most of it.

Simulation cost
---------------

The closed-loop transistor run takes 22 to 24 minutes of CPU a corner, under the 30 minutes above
which the specification allows a split run, so no split run is used. The whole loop bench, with its
band, tune and detector sweeps, takes 29 to 31.5 minutes a corner (figures ``cpu_closed_loop_s`` and
``cpu_total_s`` above). The three corners run side by side, so the sign-off run takes about 33 minutes
on a machine with three free cores. CPU time follows the machine's load: a later sign-off run on a
quieter machine took 1522, 1530 and 1594 s for the whole bench at tt, ss and ff.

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
   * - Ring, code 0 / 63 at vtune 0.325 V (GHz)
     - 4.81 / 10.72
     - 4.18 / 8.55
     - 4.92 / 12.25
     - ``benches/ring_tb.sp``
   * - Ring, fine span at ten codes (band steps)
     - 1.48 to 1.73
     - 1.56 to 1.82
     - 1.32 to 1.49
     - ``benches/ring_tb.sp``
   * - Ring, K_VCO near 7 GHz (GHz/V)
     - 0.45
     - 0.34
     - 0.44
     - ``benches/ring_tb.sp``
   * - Ring, K_push at 7 GHz (MHz/mV)
     - 7.8
     - 8.7
     - 3.6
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
   * - Bias, vref (V)
     - 0.337
     - 0.326
     - 0.350
     - ``benches/bias_tb.sp``
   * - Force DAC, code 0 / 511 (V)
     - 0.100 / 0.550
     - 0.094 / 0.522
     - 0.106 / 0.578
     - ``benches/bias_tb.sp``

K_push misses its 2 MHz/mV target at every corner, because the ring's
header is barely saturated at its 0.14 V drop.
