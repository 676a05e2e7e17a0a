Force DAC following the supply
==============================

The force DAC is an R-2R ladder whose leg switches swing between ``vdd`` and ``vss``, mapped by
two resistors onto 0.10 to 0.55 V. Its code points follow the supply, 0.094 to 0.578 V over the
corners, while the trim takes the applied voltage difference as known, so the loop gain moves by
about 5%. The target is code points within 1% over the corners.

Candidate
---------

A candidate bias block makes a reference ``vstab`` of 0.35 V from the threshold gap between an
sram and an slvt nmos diode at equal currents, held by an amplifier and scaled by a resistor ratio,
so that ``rscale`` cancels. A second amplifier with a 768-fin PMOS pass device makes a 0.55 V DAC
rail of 11/7 ``vstab``, decoupled by 300 pF with 8 ohm in series. The ladder gives way to
binary-weighted legs of 300 ohm in all from that rail, each switch about 1% of its leg.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 1
     - Gap reference mirrored out by a 4:1 PMOS mirror, R-2R at 390 ohm from the rail
     - ``vstab`` 0.3487 to 0.3549 V, −0.4% to +1.4%, from the mirror's output conductance
   * - 2
     - ``vstab`` at the slvt source, sram input pair
     - ``vstab`` 0.3482 to 0.3514 V, but the R-2R load of 0.26 to 1.7 mA drooped the rail by up
       to 21 mV, code 85 −3.7% at ss
   * - 3
     - Binary-weighted legs, 50 uA divider on the rail
     - Rail up to 7.8 mV high at light load from the pass device's leakage
   * - 4
     - Diode topology with a 500 kohm output filter
     - Stable, but the amplifier's offset at 125 °C gave ``vstab`` +0.95% at ss
   * - 5
     - Leg switches of at least 30 and 44 fins, drivers on ``vdd``
     - The solver no longer stalls at code edges
   * - 6
     - 250 uA bleeder while forcing, 768-fin pass device, 300 pF and 8 ohm
     - ss codes still +1.0% to +1.9%
   * - 7
     - Drain sensing with a 200 kohm, 0.5 pF low-pass on the amplifier's ``high`` input, Miller
       compensation
     - Stable, ss code 511 +1.42%
   * - 8
     - Regulator load devices of 40 fins
     - Every code within 1%. Code 0 0.0997, 0.1000, 0.0993 V and code 511 0.5501, 0.5538,
       0.5472 V at tt, ss, ff. ``vstab`` 0.3501, 0.3513, 0.3482 V, and 0.3494 and 0.3491 V at
       the slow-cold and fast-hot crossings. Force path 493, 562, 431 ohm with the testbench's
       200 ohm switch, settling to 1 mV in 36, 49, 25 ns.

Not fixed. The reference settles to 1% 0.16 to 0.29 us after the supply ramp, while the model,
oscillator and loop benches run decks of tens to hundreds of nanoseconds from a 200 ps ramp, and the
decks started from the operating point did not yet run cleanly (see the ring's supply pushing
note). A 15 mV offset on the sram reference device moves ``vstab`` by 7.2%, so the gap devices need
many repeated instances or a trim, and 300 pF on the DAC rail is large against the loop filter's
12.3 pF. The ladder on ``vdd`` stays in the design, and ``repair-bias-force-reference`` stays on
the pending list.

The attempts ran on a copy of the bias testbench with the reference's figures printed, which is not
kept in the repository while the candidate is not in the design.

In the design
-------------

A bias block along these lines is now in the design, with 16 repeated gap units and binary legs from
a DAC rail of 11/7 ``vstab``. Its DAC holds every code within 1% at tt and ff but misses at ss by
0.28% (failure note 'Bias block with a threshold-gap reference and regulated rails').
