Bias block with a threshold-gap reference and regulated rails
==============================================================

The bias block makes ``vstab`` from the threshold gap between nmos_sram and nmos_slvt devices at equal
currents, held by a two-stage amplifier whose output (about 0.5 V) feeds a 100 kohm divider. The divider
taps give ``vstab`` and the slvt gate, so ``rscale`` cancels, and the output stage's copy, through a
series resistor, gives ``ibias``. The gap pair is 16 units of four fins a side. The ring rail ``vring``
comes from a PMOS pass device and an error amplifier of 4 units a side, and the force DAC runs from its
own regulated rail of 1.57 ``vstab`` (2 amplifier units) through binary-weighted legs of 300 ohm in all.
The sampling point replica ``vref`` is a self-biased inverter of the sampler's isolation devices on
``vdd``. The block holds 121 transistors after every subcircuit is expanded. The figures below
are operating points at a 1 mA rail load and runs of the bias testbench.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 1
     - Start-up pull-up of 1 Mohm on the gate of the kick device
     - The operating point failed at ff and ss_cold with the default solver (node voltages not a number
       after every stepping method). With 100 kohm it converges at every corner and crossing by dynamic
       gmin stepping.
   * - 2
     - Equal sram and slvt fins, output stage of 8 units at 0.3 uA a fin and 0.1 V of degeneration
     - ``vstab`` +1.9% at ss and −1.2% at ff against tt. The output stage's gate sat 33 mV from the
       mirror's diode at ss, an offset through the pair's drain voltages.
   * - 3
     - Output stage at the mirror's current density and degeneration, l=40n for the mirror
     - +1.66% at ss, −1.0% at ff, +1.6% at ff_hot_low, so the rest rises with temperature
   * - 4
     - sram side 1.25 times the slvt fins, a ptat term against the gap's rise with temperature
     - ``vstab`` 0.3493, 0.3517, 0.3482 V at tt, ss, ff and 0.3484, 0.3512 V at ss_cold and
       ff_hot_low, within −0.51% and +0.48% of 0.350 V
   * - 5
     - 128-fin lvt pass device for ``vring``
     - At ss the pass gate reached the amplifier's lowest output and the rail fell to 0.486 V at 1 mA.
       A 192-fin slvt pass device holds 0.5345 V there.
   * - 6
     - ``ibias`` copy with its drain on the pump's diode
     - +17% at ss, since the copy's drain sat 0.3 V below the output stage's. A 56 kohm series resistor
       brings it to −5% to +3.5% of 0.5 V over the divider at every corner.

   * - 7
     - Leg switches binary in fins like their legs (one nmos fin and 1.8 lvt pmos fins at the lsb, 204
       pmos fins for the offset leg), so every switch is the same 3% share of its leg
     - Code 57 at tt in an operating point 0.1496 V against 0.1499 V from ``vstab`` (it was 0.1471 V
       with switches of 1% to 2% sized by hand)
   * - 8
     - Slvt pmos leg switches, whose on-resistance follows the nmos closer (1.46 to 1.61 times, against
       1.68 to 1.89 for lvt)
     - The tt transient stopped when bit 3 alone stepped. With lvt switches bit 3 alone passes, the
       whole step does not (see below). Kept at lvt.

   * - 9
     - 5 ps breakpoints on every code bit edge in the testbench, 384-fin slvt pass device, 512-fin DAC
       pass device, 1 pF on the gap output and 0.5 pF on ``vstab`` (2 pF there had slowed the power-up
       past 1 us at ss)
     - The whole transient runs at tt and ss. Every code within 0.56% at tt (code 0 0.1003 V, code 511
       0.5531 V). Settling 0.15 and 0.24 us after the ramp, force settling 36 and 50 ns at tt and ss.
   * - 10
     - Block cut from 324 to 117 transistors: 16 gap units of four fins, one sram device of 16 fins for
       the ptat term, 4 mirror units of 8 fins, one output stage unit of 5 fins, 4 rail amplifier units
       and one DAC amplifier unit of 32 and 48 fins, so every node keeps its current and capacitance
     - Operating point at tt unchanged (``vstab`` 0.3493 V, ``vring`` 0.5463 V at 0.1 mA). Over seeds
       1 to 10 (15 mV on every transistor, tt) ``vstab`` 3.02% sigma, ``vring`` 27.2 mV, ``ibias``
       18.0% and the DAC rail 6.3%, against 1.42%, 11.2 mV, 5.1% and 2.1% before. ``vstab`` and ``vring``
       settled within 0.234 us at ss (0.238 us for every output before). The DAC error rose to
       3.6% at ss, because 8 amplifier units of 8 fins had become one of 32
       (half the gm at the same tail current).
   * - 11
     - Rail regulator's reference taken from ``vstab`` through 10 kohm and 5 pF, then 47 kohm and 1 pF
       and 47 kohm and 0.5 pF
     - The divider sets ``vstab`` as a current into resistors, so it is a source of about 56 kohm, and
       charging the filter capacitor through it slows the power-up. With 10 kohm and 5 pF ``vstab`` was
       0.287 V at 0.79 us at tt (0.249 V at ss). With 47 kohm and 1 pF the tt rail noise was 70, 13 and
       6.9 nV/rtHz at 1, 10 and 31.6 MHz, the filter resistor alone 9.4 at 10 MHz, and ``vstab`` was
       still 1.8% low at 0.6 us at tt. With 0.5 pF the noise was 83, 21 and 10 nV/rtHz and ss
       settled in 0.567 us.
   * - 12
     - No extra filter, 1.2 pF on ``vstab`` (a 6.6 MHz corner with ``rvstab``)
     - 73, 15.7 and 7.1 nV/rtHz at 1, 10 and 31.6 MHz at tt, but 0.559 us to settle at ss
   * - 13
     - 0.8 pF on ``vstab`` (10 MHz corner), 2 DAC amplifier units of 32 fins (121 transistors), 1.1 kohm
       bleeder, 39.8 kohm upper DAC divider resistor (ratio 1.568), ``vref`` back to a self-biased inverter of
       nmos_lvt and pmos_lvt at l=20n and 4 fins on ``vdd``
     - See the table below. Rail noise at 10 MHz 22 nV/rtHz at tt (33 before). The ss DAC error fell
       from 2.41% to 1.28%. Idle power rose from 492 to 678 uW at tt because of the bleeder.

Present figures
---------------

The bias testbench was run at tt, ss, ff and ff_passives_high without a nodeset or ``rshunt``. Every
run, its ``.noise`` part included, went to the end. At ff_passives_high it also runs with the loop
decks' ``.nodeset v(vstab)=0.35 v(vring)=0.54`` and ``rshunt`` of 10 Gohm, with the same figures. Each run took about 290 to 315 s of CPU.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - ff_passives_high
   * - ``vstab`` (V)
     - 0.3493
     - 0.3516
     - 0.3482
     - 0.3487
   * - ``vring`` at 0.1 mA (V)
     - 0.5451
     - 0.5595
     - 0.5420
     - 0.5416
   * - ``ibias`` (uA)
     - 4.94
     - 4.26
     - 6.17
     - 4.14
   * - ``vref`` (V)
     - 0.3374
     - 0.3260
     - 0.3500
     - 0.3500
   * - 1% settling after the supply ramp (us)
     - 0.247
     - 0.379
     - 0.144
     - 0.365
   * - Largest DAC error (%)
     - 0.12
     - 1.28
     - 0.39
     - 0.23
   * - Idle power (uW)
     - 678
     - 580
     - 855
     - 597
   * - Rail noise at 100 kHz, 1, 10 and 30 MHz (nV/rtHz)
     - 99, 79, 22, 9.2
     - 114, 88, 19, 9.1
     - 82, 65, 26, 10.2
     - 91, 72, 16, 6.9

The 30 MHz figure is interpolated in log frequency between the sweep's points at 25.1 and 31.6 MHz.

Not fixed
---------

The rail noise above 10 MHz is 16 to 26 nV/rtHz, not under 10, and almost all of it comes from
``vstab`` (the error amplifier gives 4 to 7). A passive low-pass of the regulator's reference with a
corner near 3 MHz has a 53 ns time constant, and behind the divider's 56 kohm source it cannot settle
to 1% within 0.5 us. A lower corner needs a divider of a few kohm (tens of uA more) or a buffered
reference, neither of which was tried. At ss the DAC misses 1%, with code 511 at 0.5570 V (+1.28%),
because the DAC rail still rises at light load. Over the 10 seeds ``vring`` has a sigma of 27 mV,
above 15 mV. With 16 gap units ``vstab`` alone gives about 16 mV of it (3% of 0.54 V), and the 4 rail
amplifier units give the rest through the rail divider's gain of 1.54. The single output stage unit
leaves ``ibias`` at 18% sigma. The ring rail moves by 22 mV from 0.1 to 1.5 mA at ss (6.5 mV at tt),
its supply rejection is 0.13 and 0.82 mV per 10 mV at tt and ss, and its load step overshoots by 42%
and 18% (54% and 60% at ff and ff_passives_high). Code steps stall the solver at tt and ff unless
their edges carry 5 ps breakpoints: with 100 ps edges and 20 ps steps the run stops 70 ps into the 57
to 454 step. Each bit alone passes, and with ideal bit gates the whole step passes, so the bit gates
switching together are the cause, as at the force edge before.

The rail's noise, the reference's filter and divider, the rail regulator's devices and its
compensation were later redone for the rail's noise and its power-up settling, and the figures above
are those before it (failure note on the rail noise from the bias block).
