Port note
=========

LOVSA ports the sub-sampling PLL of X. Gao, E. A. M. Klumperink, M. Bohsali and B. Nauta, "A low
noise sub-sampling PLL in which divider noise is eliminated and PD/CP noise is not multiplied by N²",
IEEE JSSC, December 2009. That design locks a 2.2 GHz LC oscillator in 0.18 µm CMOS at 1.8 V. LOVSA
keeps its principle, a sampled oscillator with no divider in the locked loop, and changes what the
process and the application require.

Changes from the published design
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Part
     - Change
     - Reason
   * - Oscillator
     - A three-stage inverter ring replaces the LC oscillator.
     - ASAP7 has no coil. The clock is forwarded, so the PHY tracks common jitter and a ring's
       higher phase noise is acceptable.
   * - Tuning
     - Split into a 6-bit bank of FinFET gate-capacitance cells and a fine varactor of the same
       device.
     - A ring's gain spreads widely over process and temperature. Building bank and varactor of one
       device keeps the fine span in band steps independent of ``cscale``, and a fine span near 1.6
       steps keeps the tune-line noise K_VCO²·S_v low.
   * - Bank cell
     - Source and drain on the ring node, gate on the bit's control net, which sits at the ring rail
       for a cleared bit and at vss for a set bit.
     - With the control net on source and drain, one inverter a bit cannot make a higher code give a
       higher frequency. The control nets run from the ring rail so that the bank does not follow
       the supply.
   * - Frequency-locked helper
     - A counter replaces the dead-zone frequency loop with its divider and phase-frequency
       detector.
     - A counter of ring cycles gives band search, a loop-gain trim and an exact handover from one
       structure, and keeps the divider out of the locked loop at all times.
   * - Sampler input
     - The ring node is sampled through a level-matched isolation inverter (4 fF coupling into a
       self-biased inverter), with a dummy sampler in antiphase.
     - The starved ring swings about 0.3 V around the middle of its own rail. The inverter isolates
       the ring from the sampler's kick and slices it at its mean, and the dummy keeps its load
       constant.
   * - Sampling reference
     - ``vref`` comes from a self-biased replica of the isolation inverter in the bias block.
     - The differential LC tank has its own reference level. A single-ended ring needs one that
       tracks the inverter's trip point over corners.
   * - Pump
     - A resistor-degenerated pair with a 64-step output trim, gated by a pulse of 0.45 of the
       reference period.
     - g_m·R becomes a resistor ratio, so the proportional path ignores the ±20% resistor spread,
       and the trim holds K_VCO·I_pump constant across bands and corners.
   * - Loop filter
     - Force switches on both filter nodes, driven from a 9-bit DAC over 0.10 to 0.55 V.
     - Calibration forces the tune voltage to measure K_VCO locally and to hand over at an exact
       frequency, with no R·C1 tail left at release.
   * - Supply and reference
     - 0.7 V supply and a 250 MHz reference, N from 24 to 32.
     - The process's nominal supply, and the 250 MHz channel raster of the PHY.

Port changes from the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Change
     - Reason
   * - ring
     - Runs from the rail ``vring`` that the bias block regulates, and takes ``vstab`` for the bias
       levels of its fine path. The port ``iring`` of the first ring is gone.
     - A ring on a rail that follows neither the supply nor the bias current keeps its supply
       pushing low, and its varactor groups hold their place over temperature.
   * - bias
     - Adds the ports ``vstab``, ``vring`` and ``force``, and drops ``iring``. The force code is
       ``f0`` to ``f8``.
     - ``vstab`` refers the rail, the bias current and the force DAC to one reference, and the DAC
       draws current only while the filter is forced.
   * - lpf
     - Drops the port ``in``.
     - The pump drives ``vtune`` directly, so ``in`` and ``vtune`` are one net.
   * - prescaler
     - Adds the outputs ``sc1`` to ``sc3`` (logic input ``stage_copy[3:1]``).
     - The ripple stages read 2, 4 or 8 cycles low just after a carry, and the copies let the
       counter read a settled bit at every capture instant.
   * - refbuf
     - The hold phase starts on the rising reference edge, and lasts half a period plus the guard.
     - The sampling edge then passes through no delay line. Only the start of tracking is delayed.
