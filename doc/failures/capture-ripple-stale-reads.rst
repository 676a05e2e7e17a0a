Stage bits read mid-ripple
==========================

The prescaler is a ripple counter, and each stage bit toggles a stage delay (about 20 ps at tt)
after the bit below it falls. A capture that lands just after a carry reads the ring count exactly
2, 4 or 8 cycles low. With an ideal 7.12 GHz ring 1.8% of captures were wrong at 3 ps a stage and
6.2% at 10 ps, which gave a trim 3% off in the RTL's smoke test.

The decode now corrects an isolated stale capture: it makes one per-cycle delta low by its error and
the next one high by the same amount, so a rise of 3 or more between neighbouring deltas marks it,
and the nearest power of two to half that rise is added back. That cut the corrected fraction to
0.15% at every delay. It cannot correct a run of stale captures. When the ring runs nearly a whole
number of cycles per reference cycle, the capture phase stays inside the ripple for many cycles and
every capture there is stale by the same amount. The logic bench at N = 32 with the ring one cycle
per window fast reads COUNT values of 3 and 5 where every one must be 1, and the trim of a cold start
at N = 24 on the nominal parameter set comes out two codes off.

This failure is open. A fix needs stage bits that do not ripple against each other, for example a
second copy of stages 1 to 3 clocked on the opposite edge of the stage below, chosen by that stage's
level as the dual-edge Gray counters are chosen by ``s3``, or stage outputs retimed to one edge. Both
change the prescaler and its interface, so they wait for a review of the architecture.

Shown by the logic bench (cases s2_walk, s2_walk_jitter and nominal_n24) and by ``make
logic-smoke``.
