Rail noise from the bias block
==============================

Cause
-----

The ring turns its rail into frequency at about 30 MHz/mV, so the bias block's noise on ``vring``
reaches the jitter in lock and the frequency counts while the loop is open. The rail carried 114,
88, 19 and 9 nV/rtHz at 0.1, 1, 10 and 30 MHz at ss. A ``.noise`` run of the bias block alone at a
1.5 mA rail load, as in the bias testbench, split it by device on commit a9fe47a (scratch run, not
kept). Most of it was thermal noise of the reference's 100 kohm divider, which the gap loop passes
to ``vstab`` at a gain of 1.7, then the rail divider's 540 kohm below 1 MHz, the 20 kohm filter
resistor, and the flicker noise of the gap pair, its mirror and the rail amplifier.

.. list-table:: Rail noise on commit a9fe47a by part (nV/rtHz at 0.01 / 0.1 / 1 / 10 / 30 MHz)
   :header-rows: 1
   :widths: 24 25 25 25

   * - Part
     - tt
     - ss
     - ff
   * - Total
     - 114 / 99 / 79 / 22 / 9.2
     - 139 / 114 / 88 / 19 / 9.1
     - 89 / 82 / 65 / 26 / 10.2
   * - Reference
     - 85 / 80 / 74 / 21 / 7.1
     - 104 / 96 / 83 / 17 / 5.5
     - 66 / 63 / 61 / 24 / 8.8
   * - Filter resistor
     - 28 / 28 / 26 / 7.3 / 2.5
     - 33 / 33 / 29 / 6.1 / 2.5
     - 22 / 22 / 22 / 8.7 / 3.1
   * - Amplifier
     - 15 / 6.8 / 5.5 / 5.3 / 5.3
     - 20 / 9.0 / 7.1 / 6.8 / 6.8
     - 10 / 5.0 / 4.2 / 4.1 / 4.1
   * - Divider
     - 69 / 52 / 7.8 / 0.8 / 0.3
     - 83 / 52 / 6.5 / 0.7 / 0.2
     - 55 / 48 / 9.6 / 1.0 / 0.3

Through the plan's loop (crossover 12.6 MHz, zero a decade below, C2's pole a decade above, half a
reference period of delay) the ss spectrum gives 6.3 ps rms from 10 kHz to 100 MHz, and 2.2 MHz rms
on a 256-cycle count with the loop open (both computed from the scratch run above).

Attempts
--------

Each figure is the total rail noise at ss in nV/rtHz at 0.01 / 0.1 / 1 / 10 / 30 MHz from the same
scratch ``.noise`` deck, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - Attempt
     - Change
     - Result
   * - 1
     - Reference divider 1 kohm (0.5 mA) from its own 500-fin output device, beside the 5-fin
       ``ibias`` copy at the same density
     - 103 / 66 / 39 / 22 / 10.8. The divider gives 9.4 at 10 kHz. The gap loop's output pole moved
       up with the lower divider, so the reference now reaches 10 MHz.
   * - 2
     - Filter 1 kohm and 50 pF, rail divider 2.7 kohm (0.2 mA)
     - 50 / 26 / 19 / 8.8 / 7.3
   * - 3
     - Gap pair and its mirror at four times the fins and current. The same with the gap pair at
       l=40n.
     - 32 / 19 / 15 / 8.6 / 7.3. At l=40n 31 / 19 / 15 / 8.8 / 7.4, and ``vstab`` moved from
       0.3517 to 0.3471 V, so the gap stays at l=20n.
   * - 4
     - Gap pair, mirror and the ptat device at 16 times the fins and current (about 1 mA)
     - 26 / 17 / 14 / 8.6 / 7.3
   * - 5
     - Rail amplifier at four times the fins and current. The same at l=80n.
     - 20 / 15 / 12 / 6.2 / 4.4. At l=80n 19 / 15 / 12 / 6.5 / 4.8, not kept.
   * - 6
     - Pass gate capacitor of 0.5 to 3 pF and rail capacitor of 10 to 30 pF, to roll the
       amplifier's noise off above 1 MHz
     - The amplifier's noise stayed flat to 30 MHz and the reference-to-rail response peaked by up
       to 7 dB. The loop has 27 to 53 dB of gain, so a crossover near 1 MHz needs a pole below
       10 kHz (nanofarads at the pass gate) and gives up the load step and the ripple. The noise
       sources themselves were made smaller instead. Not kept.
   * - 7
     - Rail divider capacitors five times larger (36.9 and 20 pF), then the lower one cut to 4 pF so
       the rail is fed back at 0.9 above 4 MHz, then the rail amplifier at eight times its first
       current, then 100 pF on ``vstab``
     - 20 / 15 / 12 / 4.2 / 3.5, then 20 / 15 / 12 / 3.4 / 2.6, then 18.5 / 14.4 / 11.7 / 2.9 /
       1.9, then 18.5 / 14.3 / 9.3 / 2.6 / 1.9
   * - 8
     - Bias testbench at ss and tt on the design of attempt 7, with a power-on bypass of 4-fin
       switches across the filter resistor (scratch runs)
     - Power-up 0.600 us at ss, with ``vstab`` 1.8% low at 0.79 us. Load-step overshoot 53% at ss
       and 84% at tt, supply pushing 0.95 mV per 10 mV at ss. The loop gain, taken by a source in
       series with the amplifier's feedback input, crossed at 2.5 to 4 GHz at tt with 15 to 28
       degrees of margin, against 28 to 42 on commit a9fe47a.
   * - 9
     - Pass device of 512 fins, rail capacitor 60 pF with 5 ohm in series
     - Pushing at 1.5 mA in an operating-point sweep 0.87 mV per 10 mV at ss, against 1.31 with 384
       fins and 1.11 on commit a9fe47a. Phase margin 59 to 105 degrees at 0.1, 0.4 and 1.5 mA at
       tt, ss, ff and the four crossings, against 21 to 48 degrees at tt, ss and ff on commit
       a9fe47a.
   * - 10
     - Power-up with 32-fin bypass switches and 50, 70 or 100 pF on ``vstab`` (scratch ramp deck
       at ss, 0.1 mA)
     - The rail within 1% at 0.24, 0.31 and 0.46 us after the ramp. Charging ``vstab`` draws its
       current from the divider's middle, while the gap loop holds only the difference of the
       divider's ends, so the reference sees about 0.6 kohm there and its own output sags while the
       capacitor charges.
   * - 11
     - Reference divider 500 ohm (1 mA) from a 1000-fin output device, 100 pF on ``vstab``
     - 1% at 0.29 us after the ramp. Noise 17.9 / 13.3 / 9.4 / 2.7 / 1.9.
   * - 12
     - The divider of attempt 7 is no longer flat, and a 1.4 mA load step at ss dropped the rail by
       8 mV within 1 ns and by 5 mV more over 60 ns (scratch step run). Lower capacitor back to
       20.2 pF, so the divider is flat.
     - The rail settles within 5 ns of the step without a tail. Noise 17.9 / 13.3 / 9.6 / 3.2 /
       2.5. Rail jitter through the plan's loop 0.86 ps, against 0.77 with the tail. Kept, because
       a tail of tens of nanoseconds after every change of the ring's current would reach the band
       search's counts.

Design
------

The gap pair, its mirror and the ptat device are 16 times larger, at the same current densities
(about 1 mA in the pair). The reference divider is 500 ohm (1 mA), fed by a 1000-fin output device
whose 5-fin copy gives ``ibias`` at one two-hundredth of the divider current. ``vstab`` is filtered
by 1 kohm and 100 pF, near 1 MHz, and a pair of 32-fin switches bypasses the resistor from power-on
until an RC timer of 0.5 us (200 kohm and 2.5 pF) runs out. The timer follows the supply alone and
sits at the supply in the operating point, so the bypass opens once at power-on and never at
enable, and every deck started from the operating point has it open. The rail amplifier's four
units have 256-fin input devices and 384-fin loads on a 2 mA tail. The rail divider is 2.7 kohm with
36.9 and 20.2 pF across it, and the rail carries 60 pF with 5 ohm in series. The pass device has
512 fins. The block draws about 3.4 mW at tt with force low, against 0.68 mW before.

Present figures
---------------

The bias testbench was run at tt, ss and ff by ``benches/crossings.sh`` narrowed to the bias deck on
commit 1f61a1f, and on commit a9fe47a from a clean clone for the figures before (the noise before is
that of the first table). Every run went to the end. The testbench of commit 1f61a1f holds the
rail's own power-up run, which the CPU includes. The noise is printed by part at 0.01 / 0.1 /
1 / 10 / 30 MHz at a 1.5 mA rail load, with the 30 MHz figure interpolated in log frequency. The
rail's own power-up run ramps the supply with force low and the ring's 1.5 mA drawn by a resistor,
and takes its final value from the operating point of that circuit (the run's last 0.2 us lie
within 0.4 uV of it).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (before / now)
     - tt
     - ss
     - ff
   * - Rail noise, total (nV/rtHz)
     - 114 / 99 / 79 / 22 / 9.2, now 13.7 / 10.7 / 8.7 / 3.0 / 2.1
     - 139 / 114 / 88 / 19 / 9.1, now 17.9 / 13.3 / 9.6 / 3.2 / 2.5
     - 89 / 82 / 65 / 26 / 10.2, now 10.2 / 8.4 / 7.5 / 3.0 / 1.8
   * - Reference, now
     - 9.9 / 6.8 / 5.0 / 0.8 / 0.3
     - 13.3 / 8.5 / 5.2 / 0.7 / 0.2
     - 7.2 / 5.2 / 4.5 / 1.0 / 0.3
   * - Filter resistor, now
     - 6.3 / 6.3 / 4.9 / 0.8 / 0.3
     - 7.6 / 7.6 / 5.0 / 0.7 / 0.2
     - 5.0 / 5.0 / 4.4 / 1.0 / 0.3
   * - Amplifier, now
     - 5.2 / 2.4 / 1.9 / 1.9 / 1.9
     - 7.1 / 3.2 / 2.5 / 2.5 / 2.4
     - 3.6 / 1.8 / 1.5 / 1.4 / 1.4
   * - Divider, now
     - 4.9 / 4.9 / 4.8 / 2.0 / 0.7
     - 6.0 / 6.0 / 5.7 / 1.8 / 0.6
     - 3.9 / 3.9 / 3.9 / 2.2 / 0.9
   * - Every output within 1% after the supply ramp (us)
     - 0.247 / 0.150
     - 0.379 / 0.253
     - 0.144 / 0.161
   * - Rail within 1% / 30 uV of its final value after the ramp, own run (us)
     - 0.144 / 0.544
     - 0.245 / 0.892
     - 0.072 / 0.313
   * - ``vring`` at 0.1 mA (V)
     - 0.5451 / 0.5447
     - 0.5595 / 0.5535
     - 0.5420 / 0.5419
   * - Rail change from 0.1 to 1.5 mA (mV)
     - −6.5 / −4.1
     - −22.5 / −13.0
     - −3.6 / −2.2
   * - Dip after the load step (mV), and the rail within 1 mV of its new level (ns)
     - 43.6 / 1.5, 0.28
     - 48.2 / 0.0, 1.4
     - 33.1 / 1.9, 0.20
   * - 8 GHz ripple (mV)
     - 32.2 / 6.0
     - 26.0 / 5.0
     - 43.6 / 7.4
   * - Rail change for 10 mV of supply (mV)
     - 0.133 / 0.077
     - 0.823 / 0.559
     - 0.101 / 0.033
   * - Supply at which the rail falls 2 mV, less the rail (V)
     - 0.107 / 0.082
     - 0.113 / 0.101
     - 0.109 / 0.066
   * - Largest DAC error (%)
     - 0.121 / 0.120
     - 1.278 / 1.275
     - 0.395 / 0.395
   * - ``vstab`` (V), ``ibias`` (uA)
     - 0.3493, 4.94 / 0.3493, 4.94
     - 0.3516, 4.26 / 0.3516, 4.26
     - 0.3482, 6.17 / 0.3482, 6.17
   * - Power with force low, ring current excluded (uW)
     - 678 / 3418
     - 580 / 3022
     - 855 / 4188
   * - CPU of the testbench (s)
     - 347 / 393
     - 341 / 325
     - 296 / 336

At the crossings the same testbench was run by ``benches/crossings.sh`` narrowed to the bias deck on
commit 1f61a1f. Every run went to the end and took 330 to 394 s of CPU. The crossings were not run on
commit a9fe47a.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - Rail noise (nV/rtHz at 0.01 / 0.1 / 1 / 10 / 30 MHz)
     - 13.9 / 10.4 / 7.5 / 2.4 / 1.9
     - 13.5 / 11.0 / 9.9 / 3.9 / 2.4
     - 16.8 / 11.2 / 9.6 / 4.0 / 2.6
     - 11.4 / 10.0 / 7.4 / 2.3 / 1.7
   * - Every output within 1% after the ramp (us)
     - 0.242
     - 0.091
     - 0.113
     - 0.193
   * - Rail within 1% / 30 uV, own run (us)
     - 0.235 / 0.817
     - 0.087 / 0.392
     - 0.108 / 0.461
     - 0.186 / 0.553
   * - ``vring`` at 0.1 mA (V), change to 1.5 mA (mV)
     - 0.5418, −3.1
     - 0.5548, −11.6
     - 0.5509, −13.0
     - 0.5426, −2.3
   * - 8 GHz ripple (mV), rail change for 10 mV of supply (mV)
     - 5.2, 0.105
     - 6.8, 0.317
     - 6.7, 0.700
     - 5.3, 0.022
   * - Largest DAC error (%)
     - 0.51
     - 1.25
     - 0.52
     - 0.23
   * - Power with force low (uW)
     - 2370
     - 4751
     - 4181
     - 2948

With the passives 20% low the filters' corners move up and the rail carries about 4 nV/rtHz at
10 MHz.

The oscillator bench at ss (``signoff sim signoff/lovsa.toml osc --corner ss``, on commit a9fe47a from
a clean clone and on commit 1f61a1f) gives:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure at ss
     - a9fe47a
     - 1f61a1f
   * - Lowest and highest frequency (GHz)
     - 3.871, 10.269
     - 3.863, 10.239
   * - Smallest overlap (% of a step), band
     - 55.0, 51
     - 57.5, 47
   * - Fine span, least and most (band steps)
     - 1.572, 1.646
     - 1.588, 1.636
   * - K_VCO near 7 GHz (GHz/V), K_push (MHz/mV)
     - 0.559, 0.232
     - 0.550, −0.116
   * - Fine path linearity at 6 / 7 / 8 GHz (%)
     - 24.7 / 28.4 / 29.9
     - 74.3 / 71.4 / 67.9
   * - Duty over the ten seeds, and its sigma (%)
     - 45.5 to 52.2, 1.82
     - 45.9 to 52.0, 1.64
   * - ``vring`` over the seeds, and its sigma
     - 0.490 to 0.590 V, 25.6 mV
     - 0.513 to 0.589 V, 21.6 mV
   * - Fastest band at 0.50 V, slowest seed (GHz)
     - 8.54
     - 9.22
   * - CPU of the bench, of it the band sweep (s)
     - 459, 231
     - 525, 281

The linearity figure got worse only at its first tune point. Each tune sweep starts from the operating
point with the ring resting at its balanced point, and its first point (0.15 V) is read 1.2 to 2.5 ns
after the ring starts, before the rail has settled from the ring's start (2 mV at ss, about 1.5 ns
with the 60 pF rail capacitor) and before the fine path's own 100 kohm bias nets have. The 7 GHz sweep
was run again with the first point held 10 ns longer (scratch runs of the bench's ss deck on both
commits, not kept). The first point then fell by 19 MHz on commit 1f61a1f and by 8 MHz on commit
a9fe47a, and the settled local slopes were 0.93, 0.96, 0.98, 1.02, 1.04 and 1.02 to 1.04 of the
secant on both. In a scratch step run at ss, the rail came within 0.1 mV of its new level 5.4 ns
after a 1 mA load step (70 ns on commit a9fe47a), so the ring's band changes disturb the rail for
less time than before.

Not fixed
---------

The rail noise at 10 MHz is 3.0 to 3.2 nV/rtHz at tt, ss and ff, above the 2 nV/rtHz aimed at. What
remains there is the rail amplifier's and the rail divider's own noise, which the regulator passes
whole up to its crossover of 0.1 to 4 GHz. A slower regulator would lose the load step and the 8 GHz
ripple, and a quieter amplifier needs more than its present 2 mA. Through the plan's loop the rail
gives 0.80, 0.86 and 0.76 ps rms at tt, ss and ff, and 0.21, 0.26 and 0.17 MHz rms on a 256-cycle count
(0.36, 0.41 and 0.30 MHz on a 64-cycle count), computed from the scratch ``.noise`` runs of commit
1f61a1f and not by the noise budget. The block now draws 2.4 to 3.3 mW more than before, and the
oscillator bench at ss takes 66 s more CPU. The bench's fine path linearity reads 67.9 to 74.3% at ss
because of its first tune point (see above). ``vring_overshoot_pct`` is a share of the dip below the
heavy-load level, and at ss the rail no longer dips, so that figure has no meaning there; the
overshoot in mV and the time to settle within 1 mV are printed beside it. The DAC still misses 1% at
ss (1.275%) and at ff_hot_low (1.25%).
