Ring source's kick plan extrapolated from a probe run
=====================================================

The model bench at ss made no noise budget on commit a9fe47a (``signoff sim signoff/lovsa.toml model
--corner ss``). The ring source's sampled ISF left a gap of 0.282 of a cycle at N = 24 and 0.228 at
N = 32, where the check allows 0.125 (two steps of the 16 kicks a node).

Cause
-----

The kicks were placed on the period and the last rising crossings of a 1.6 ns probe run, extrapolated
over the 156 periods of the kicks. The ring now starts from the operating point with a short current
pulse, and its period is still settling when the probe ends. At ss and 6 GHz (band 36, ``vtune`` held at
0.348 V) the probe gave 166.36 ps, while the free-running ring settled at 166.64 ps. An error of 1.7e-3
over 156 periods moves the last kicks by about a quarter of a cycle, so the phases bunched and left the
gaps. In the free run the period was 1.7e-3 short of its final value over its first 2.7 ns, 5e-4 short
at 3 ns and 1.3e-4 at 8 ns.

Fix
---

The ring source now runs the ring without kicks (the free run) and places each kick at its target
phase from its node's own rising crossing in that run, on the cycle before it. The plan's phases are
checked before any kicked run, and a gap wider than 2/16 of a cycle on any node fails with the node,
the gap and the limit. The free run's period over every stretch of 16 periods from 3 ns to the last
kick must lie within 1e-3 of their mean. The kicked run's phases are taken on the cycle before each
kick as well, and the run reports the largest departure of a phase from its target.

Three variants were measured at ss and 6 GHz and not kept, each a run of the ring source on its own at
the model bench's N = 24 state on the netlists of commit a9fe47a.

- Starting the rail and its pass gate at their running levels by ``.ic``, as the loop bench does, did
  not shorten the settling. The period was 6.6e-4 short at 3 ns and 2.0e-4 at 8 ns, against 5e-4 and
  1.3e-4 from the operating point.
- A free run at half the kicked runs' time step (64 steps a period) placed the kicks up to 0.106 of a
  cycle away from where the kicked run found them, so the free run takes the same step.
- Kicked runs at 64 steps a period failed the shift-noise check (0.0175 of the rms shift, limit 0.01),
  while 128 steps gave 0.0053.

The free run adds 105 to 134 s of CPU a channel to the ring source. In the model bench at ss on commit
20dce3b the ring source ran at both channels: the kicked runs found every kick within 0.007 of a cycle
of its target, the period drifted by 3.7e-4 and 3.8e-4 over the kicks, and linearity, shift noise and
settling were 1.6%, 0.56% and 0.90% of the shifts at N = 24 and 1.2%, 0.62% and 0.69% at N = 32.
