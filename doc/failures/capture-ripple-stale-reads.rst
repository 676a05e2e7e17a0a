Stage bits read mid-ripple
==========================

The prescaler is a ripple counter, and each stage bit toggles a stage delay (about 20 ps at tt)
after the bit below it falls. A capture that lands just after a carry reads the ring count exactly
2, 4 or 8 cycles low. With an ideal 7.12 GHz ring 1.8% of captures were wrong at 3 ps a stage and
6.2% at 10 ps, which gave a trim 3% off in the RTL's smoke test.

Cause
-----

Stage k toggles on the falling edge of ``s(k-1)``, so ``s3`` settles about three stage delays after
``s0``. A correction in the decode of an isolated stale capture (a rise of 3 or more between
neighbouring per-cycle deltas marks it, and the nearest power of two to half that rise is added
back) cut the wrong fraction to 0.15% at every delay, but it cannot correct a run of stale captures.
When the ring runs nearly a whole number of cycles per reference cycle, the capture phase stays
inside the ripple for many cycles and every capture there is stale by the same amount. The logic
bench at N = 32 with the ring one cycle per window fast read COUNT values of 3 and 5 where every one
must be 1, and the trim of a cold start at N = 24 on the nominal parameter set came out two codes
off.

Fix
---

The prescaler now brings out a copy of stages 1 to 3 (``sc1``, ``sc2``, ``sc3``). Copy k is a TSPC
flip-flop clocked on the rising edge of ``s(k-1)``, the edge on which stage k does not toggle, with
``q(k)`` as its data and the stage bit's inverter as its output buffer. After each rising edge of
``s(k-1)`` it therefore holds the complement of ``s(k)`` at that edge. Its data input last moved half
a period of ``s(k-1)`` before the edge. Every copy device is of minimum size, so each copy adds two
gates to ``q(k)`` and four to ``s(k-1)``.

The logic decodes the count from the captured bits as follows:

- b0 = ``s0``
- b(k) = ``s(k)`` when b(k-1) is 1, else ``sc(k)``, for k = 1 to 3
- count = b0 + 2·b1 + 4·b2 + 8·b3

When b(k-1) is 1 the stage bit last moved on the fall of ``s(k-1)`` before its rise, and when it is
0 the copy last moved on the rise of ``s(k-1)`` before its fall. Either way the bit used moved at
least half a period of ``s(k-1)`` before the capture, which covers the ripple as long as the stage
and copy delays after ``s0`` add up to less than that. A stale ``s0`` goes with equally stale higher bits,
because each stage moves after the one below it. The decoded count is therefore right to one ring
cycle at any capture instant.

Results
-------

The prescaler testbench decodes the count from its outputs at mid-supply over the whole transient
after settling and compares it with the ideal count of input cycles, timed from the first rise of
``s0`` with the offset that matches the most samples. It reports the largest error of the decoded
count and of the stage bits alone at every input from 3 to 20 GHz, and a point passes only with a
decode error of at most one cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - Divides by 16 (GHz)
     - Decode error (cycles)
     - Stage bits alone (cycles)
     - Power at 8 GHz (µW)
     - ``s3`` delay, rise and fall (ps)
   * - tt
     - 3 to 20
     - 1
     - 8
     - 18.6
     - 88, 95
   * - ss
     - 3 to 20
     - 1
     - 8
     - 16.3
     - 120, 130
   * - ff
     - 3 to 20
     - 1
     - 8
     - 21.9
     - 65, 70
   * - ss_cold
     - 3 to 20
     - 1
     - 8
     - 15.2
     - 103, 111
   * - ff_hot_low
     - 3 to 20
     - 1
     - 8
     - 19.0
     - 83, 90
   * - ss_passives_low
     - 3 to 20
     - 1
     - 8
     - 16.6
     - 118, 128
   * - ff_passives_high
     - 3 to 20
     - 1
     - 8
     - 21.6
     - 67, 72

At tt, 8 and 20 GHz the decoded count is wrong only within 4.5 ps of an ``s0`` edge, where the rise
and fall delays of ``s0`` differ, while the stage bits alone stay wrong for up to 66 ps after a carry.
The copies' delay from the rising edge of ``s(k-1)`` to ``sc(k)`` is the same for the three copies
within 0.5 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``sc(k)`` rising (ps)
     - ``sc(k)`` falling (ps)
   * - tt
     - 24
     - 31
   * - ss
     - 33
     - 44
   * - ff
     - 17
     - 23

Copy 1 must settle within one input period, so its falling delay sets the top of the decode. At ss
with doubled wire loads it is 59 ps, and the 20 GHz point (50 ps) then reads a decode error of 2
while it still divides by 16, so that run divides and decodes from 3 to 16 GHz. The ring's fastest
band stays far below 16 GHz at every corner.

Before the copies the testbench read 13.7 µW at 8 GHz and an ``s3`` delay of 82 and 90 ps at tt.
The decode check was also run at tt on two deliberate faults. With the copies clocked on the falling
edge of ``s(k-1)`` the decode error read 8 at 3, 8 and 14 GHz, and with stage bit and copy swapped
in the selection of b1 it read 2 at 8 GHz.

The figures come from ``benches/prescaler_tb.sp`` run on its own at tt, ss, ff and the four
crossings (ngspice 45, corner headers from ``benches/corner.sh`` with single wire loads) and at ss
with doubled wire loads, at about 82 s of CPU a corner against 45 s before the copies.

Open
----

The logic bench cases s2_walk, s2_walk_jitter, s2_walk_slow_stages and nominal_n24, which show the
effect on COUNT and on the trim, pass with the logic decoding the copies (logic bench in the .ci/run
on commit 38ff3a8, 62 of 62 cases). ``make logic-smoke`` on commit fed059b passed 131 of its 132
checks. At 40 ps a stage, 8 ``cycle_count`` values read more than one off 32, and the cause is not
found (pending row case-smoke-ripple).
