Supply pushing read before the rail settled
===========================================

The oscillator bench and the block measurements of the model and loop benches read K_push from one run
that stepped the supply 10 mV down and then 10 mV up, each level read 5 to 5.67 ns after its step. The
release run printed −0.086, +0.158 and −0.079 MHz/mV at tt, ss and ff, and the datasheet, the model's
parameter file, the noise budget's supply line and the supply sine all took these as the ring's supply
pushing.

Cause
-----

The ring's rail follows the supply mostly through the reference ``vstab``, which sits behind its
1 kΩ, 100 pF low-pass, so a supply step reaches the rail over about a microsecond. A scratch deck of
the bias block alone (0.25 mA drawn from the rail, the supply stepped by +10 mV, not kept) shows it.

.. list-table:: Rail and ``vstab`` after a +10 mV supply step (µV)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - After the step
     - tt rail
     - tt ``vstab``
     - ss rail
     - ss ``vstab``
     - ff rail
     - ff ``vstab``
   * - 5 ns
     - −6.1
     - 4.6
     - 113.8
     - 7.0
     - −1.6
     - 6.9
   * - 20 ns
     - 8.2
     - 13.3
     - 141.2
     - 21.3
     - 19.4
     - 19.5
   * - 80 ns
     - 48.6
     - 38.2
     - 215.8
     - 68.0
     - 67.9
     - 49.5
   * - 280 ns
     - 98.1
     - 69.6
     - 342.0
     - 148.1
     - 101.7
     - 71.0
   * - 1.17 µs
     - 110.6
     - 77.6
     - 404.9
     - 188.2
     - 100.1
     - 69.8

Five nanoseconds after the step the rail shows only the regulator's fast response, which at tt and ff
moves the wrong way, so the reading was a transient of the regulator and not the pushing.

Scratch decks of the bench's reduced loop at 2 ps (not kept) ran each supply level as a run of its own
from its operating point for 30 ns, at the bands the datasheet gives near 7 GHz (39, 46 and 34 at
0.325 V). The slope between levels read over 3 to 5, 12 to 15 and 20 to 30 ns agreed within 0.005
MHz/mV at every corner, because the start's tail is the same at every level. The ring rose by 14.05,
22.97 and 14.28 MHz from 0.665 to 0.735 V at tt, ss and ff. Its slope falls as the supply rises, most
at ss, where the step from 0.665 to 0.675 V alone gives 0.64 MHz/mV and the step from 0.725 to
0.735 V 0.165.

The rail pushing run steps a source between the bias block and the ring in the same way, but there
the rail itself moves, and the fine path's bias nets follow it within about 3 ns. Scratch runs with the
same source held at −10, 0 and +10 mV, each a run of its own, gave 21.06 and 17.32 MHz/mV at tt and
ss against 21.16 and 17.49 from the stepped run, so K_rail stays as it is.

Fix
---

K_push is now the slope at the corner's supply of the parabola through three supply levels 10 mV apart
that hold the corner's supply and lie inside 0.665 to 0.735 V (0.69 to 0.71 V at tt, 0.665 to 0.685 V
at ss, 0.715 to 0.735 V at ff). Each level is a run of its own from its operating point, read from 12 to
15 ns, the start of the tune sweeps, where the rail has settled after the ring's start. The oscillator
bench also runs the ends of the supply range and prints the ring's move over it. At tt it still runs
the stepped reading and prints it as ``kpush_step_5ns_mhz_per_mv`` (a stretch row of
``signoff/lovsa.toml``) beside ``kpush``.

Before the change, the oscillator bench at tt on commit 31af0b2 (``signoff sim signoff/lovsa.toml osc
--corner tt``) printed the stepped reading and the settled sweep side by side: −0.0864 and +0.1803
MHz/mV.

The oscillator and model benches were run at tt, ss and ff on commit de9b54b (``signoff sim``). Their
other rows are those of the release run.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Oscillator bench ``kpush_mhz_per_mv``, before (release run)
     - −0.086
     - +0.158
     - −0.079
   * - Oscillator bench ``kpush_mhz_per_mv``, settled
     - 0.180
     - 0.738
     - 0.120
   * - Oscillator bench ``push_range_mhz``, 0.665 to 0.735 V
     - 14.0
     - 23.0
     - 14.0
   * - Model's ``kpush_hz_per_v`` (MHz/mV)
     - 0.181
     - 0.737
     - 0.169
   * - Model bench ``supply_pp_ps``, before and after
     - 0.21, 0.47
     - 0.47, 2.19
     - 0.13, 0.27
   * - Noise budget's supply line at ss, N = 24 and 32, before and after (ps)
     -
     - 0.046, 0.036 / 0.215, 0.165
     -
   * - ``rj_ps`` at ss, before and after (ps)
     -
     - 0.993 / 1.006
     -

At ff the oscillator bench's point near 7 GHz is band 34 at 0.236 V, where the ring's slope falls from
0.18 MHz/mV between 0.715 and 0.725 V to 0.14 between 0.725 and 0.735 V, so its K_push at 0.735 V is
lower than the scratch run's at 0.325 V and the model bench's. The settled sweep costs three runs of
15 ns in place of one of 25 ns in each block measurement, and five runs at tt and four at ss and ff in
the oscillator bench, which also keeps the stepped run at tt.
