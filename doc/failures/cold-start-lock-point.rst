Cold start locked at the end of the tune range
==============================================

The band search keeps the highest band whose mid-range count lies at or below 64·N, so a cold start
trimmed and locked in the band just below the target, anywhere from mid-range to a whole band step
above it. The relock already took the band above where its mid-range lay nearer, but the cold start
did not. In the model bench at commit 34f7d9d the cold starts locked with ``vtune`` between 0.29 and
0.49 V, and at ss the channels 25 and 32 locked 7.9 and 12.5 mV under the top of the usable 0.15 to
0.50 V, 0.77 and 0.73 of a band step above mid-range. A ring that drifts with temperature in lock
leaves the range from there, and every drift becomes a relock.

Fix: the cold start takes the band above the search's band before the trim where 64·N lies more than
half a band step above the search's mid-range count, with the band step from the last two trials of
the search, as the relock does. The trim and the handover then run in the band whose mid-range lies
nearer the target, so the lock point lies within about half a band step of mid-range.

Each channel's lock point from the cold starts of ``signoff sim signoff/lovsa.toml model --corner C``
(commit 34f7d9d before, the working tree of the commit that holds this page after):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - Least headroom to 0.15 or 0.50 V, before
     - 51.5 mV (N = 31)
     - 7.9 mV (N = 25)
     - 24.4 mV (N = 25)
   * - Widest distance from mid-range, before
     - +0.58 steps
     - +0.77 steps
     - +0.74 steps
   * - Least headroom, after
     - 75.5 mV (N = 26)
     - 71.2 mV (N = 27)
     - 70.1 mV (N = 29)
   * - Widest distance from mid-range, after
     - −0.46 steps
     - −0.47 steps
     - −0.49 steps

The figures before were read from the cold-start logs of that commit's model bench with the lock
point of the present bench. At ss the first handover code, interpolated on the chord between the
trim points, counts 3.0 to 5.4 cycles low wherever it lies between them, and within 1.2 cycles only
near the upper trim point (0.475 V), where the chord meets the fine path. Most lock points before lay
near that point, so moving them toward mid-range gives a second handover count at four channels
instead of one (N = 28, 29, 31 and 32), and the worst cold start at ss moved from 6.56 to 6.59 µs,
inside the 7 µs row. Every full cold start of the logic bench must lock within 0.6 of a band step of
mid-range.
