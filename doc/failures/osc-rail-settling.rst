Ring measurements read before the rail and the fine path settled
================================================================

Cause
-----

Every ring deck starts from the operating point with the ring resting at its balanced point, and a current
pulse starts it. With the quiet bias block (60 pF rail capacitor, 100 pF on ``vstab``) the rail then starts
0.9 mV above its running level at ss and takes about 8 ns to settle, while the fine path's own bias nets keep
the frequency moving for longer. The oscillator bench read the first point of each tune sweep 1.35 ns after
the start, and the model bench read code 0 of its ring table from 1.5 ns on. Both pushing runs stepped the
supply (or the rail) 1.5 ns after the start and read each level 0.5 ns after its step, so the start's decay
fell into the fitted slope. At ss the fine path linearity read 67.9 to 74.3% and K_push −0.116 MHz/mV.

Scratch decks of the oscillator bench's reduced loop at 2 ps, with ``v(vring)`` saved, were run on commit
2f485b9 at ss and ff (not kept). The start run held band 31 at 0.25 V for 150 ns, and each frequency is over
1 ns against that of the last 10 ns.

.. list-table:: Ring and rail after the start
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - After the start (ns)
     - ss frequency (ppm)
     - ss rail (uV)
     - ff frequency (ppm)
     - ff rail (uV)
   * - 1
     - +3295
     - +856
     - +799
     - −20
   * - 2
     - +1981
     - +462
     - +431
     - −20
   * - 3
     - +1269
     - +246
     - +243
     - −20
   * - 5
     - +564
     - +68
     - +51
     - −19
   * - 8
     - +237
     - +9
     - −37
     - −18
   * - 12
     - +90
     - −1
     - −56
     - −16
   * - 15
     - +50
     - −1
     - −50
     - −16
   * - 20
     - +1
     - 0
     - −47
     - −14

At ff the rail hardly moves and the start's kick holds ``vstab`` 12 uV low, which recovers over about
120 ns and keeps the ring some 50 ppm low. At ss the rail is settled by 8 ns, and the 240 ppm left there
decays with about 4.5 ns. A rail started at its running level by ``.ic`` would remove only the rail's part,
so the start was lengthened instead, and the ``.ic`` start was not run.

A second deck stepped the same ring through a band change from 31 to 32 (five bits cleared), a tune step from
0.25 to 0.325 V, a supply step of −10 mV and a pass start (code 63 at 0.50 V to code 0 at 0.15 V), each held
10 to 20 ns. Each figure is over 0.6 ns against the level of the last 1.5 ns before the next step.

.. list-table:: Ring frequency after a step (ppm at 0.5 / 1 / 2 / 3 / 5 ns)
   :header-rows: 1
   :widths: 28 36 36

   * - Step
     - ss
     - ff
   * - Band 31 to 32
     - −274 / −190 / −95 / −57 / +2
     - −20 / −9 / −16 / −10 / −8
   * - Tune 0.25 to 0.325 V
     - +390 / +174 / +35 / 0 / +2
     - −92 / −44 / −38 / −42 / −9
   * - Supply −10 mV
     - +163 / +134 / +87 / +57 / +28
     - +31 / +39 / +28 / +21 / +12
   * - Pass start
     - −5352 / −1851 / −210 / +65 / +102
     - +852 / +793 / +570 / +360 / +126

The rail stayed within 30 uV after the tune step, so its lag is the fine path's own. The model bench's ring
table was run at ss on commit 2f485b9 as it stood and with a 9 ns start and a 2 ns band settle (scratch runs,
not kept). Code 0 read up to 2388 ppm high at 0.15 V and 47 ppm at 0.50 V, and the first entry after a band
change up to 181 ppm low (code 32, from 24 with two bits cleared). The other entries agreed within 80 ppm,
which is the read noise of a two-period window. The same runs read K_push at ss as −0.108 and
+0.161 MHz/mV, the second with the supply stepped 11 ns after the start and read 5 ns after each step.

Fix
---

The oscillator bench's tune sweeps start 12 ns after the ring, where the ring is within about 90 ppm of its
settled frequency at ss. The model bench's ring table starts at 14.5 ns and waits 2 ns after each band change.
Both pushing runs step the supply (or the rail) 8 ns after the start and read each level 5 ns after its step.
The nominal level carries no weight in the fitted slope, so its segment doubles as the rest of the start.

The oscillator bench was run at ss (``signoff sim signoff/lovsa.toml osc --corner ss``) on commit 965494a. The
figures of commit 1f61a1f are those of the failure note on the rail noise from the bias block, and the
bench was not run again there.

.. list-table:: Oscillator bench at ss
   :header-rows: 1
   :widths: 52 24 24

   * - Figure at ss
     - 1f61a1f
     - 965494a
   * - Lowest and highest frequency (GHz)
     - 3.863, 10.239
     - 3.863, 10.239
   * - Smallest overlap (% of a step), band
     - 57.5, 47
     - 57.5, 47
   * - Fine span, least and most (band steps)
     - 1.588, 1.636
     - 1.588, 1.636
   * - K_VCO near 7 GHz (GHz/V), K_push (MHz/mV)
     - 0.550, −0.116
     - 0.569, +0.158
   * - Fine path linearity at 6 / 7 / 8 GHz (%)
     - 74.3 / 71.4 / 67.9
     - 4.76 / 5.70 / 6.96
   * - ``vring`` over the seeds (V)
     - 0.513 to 0.589
     - 0.513 to 0.589
   * - CPU of the bench, of it the band sweep (s)
     - 525, 281
     - 541, 236
   * - CPU of the tune sweeps at 6 / 7 / 8 GHz and of the pushing run (s)
     - 25.7 / 43.1 / 26.9, 14.6 (on commit a9fe47a)
     - 37.4 / 57.2 / 33.8, 56.7

The model bench at tt (``signoff sim signoff/lovsa.toml model --corner tt``, without rail noise) was run on
commit 2f485b9 from a clean worktree and on commit 965494a. The ring table's code 0 moved by −839 ppm at
0.15 V to −26 ppm at 0.50 V, and the other entries by −27 to +138 ppm, within the read noise above. K_push
went from −0.119 to −0.080 MHz/mV. The model uses K_push only for a supply away from the corner's, so the
moves below come from the ring table.

.. list-table:: Model bench at tt
   :header-rows: 1
   :widths: 52 24 24

   * - Figure at tt
     - 2f485b9
     - 965494a
   * - ``cold_start_us``
     - 6.450
     - 6.358
   * - ``relock_step_us``
     - 3.406
     - 4.482
   * - ``relock_range_us``, ``relock_dropout_us``
     - 2.314, 2.294
     - 2.234, 2.218
   * - ``bw_mhz``, ``peaking_db``
     - 17.42, 0.667
     - 17.34, 0.669
   * - ``lock_headroom_mv``
     - 84.3
     - 84.4
   * - ``cpu_blocks_s``
     - 472.0
     - 578.2

``relock_step_us`` now misses its row of 4 us. The relock's count decisions follow entries that moved by no
more than the table's read noise outside code 0, so which entry moved the decision was not found. The row is
listed as a miss on commit 965494a, and the timing was not shortened to bring it back, because the old table
read code 0 up to 0.08% high at tt and 0.24% high at ss.

Not fixed
---------

The band sweep still starts at 1 ns, because the bands in 6 to 8 GHz are read 35 ns and more after the start.
Only code 0 at 0.15 V (``f_low_ghz``) is read on the start's decay, up to 0.13% high at ss. Its pass starts
read code 0 up to 450 ppm off at ff for the same reason. The top runs of the mismatch seeds read from 0.8 ns,
where the ring is up to 0.4% fast at ss and the rail about 0.9 mV high, so ``vring`` over the seeds reads
high by about that much. The duty runs retune each seed from 2 ns on within their 1.5% tolerance. The ring
table's tune settle of 1.2 ns leaves about 120 ppm of the fine path's lag at ss on a 70 mV step, with the
sign of the step, which alternates from band to band.
