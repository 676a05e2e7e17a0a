Decks started from the operating point did not converge
=======================================================

The bias block's reference settles in a few hundred nanoseconds after the supply, so every deck other
than the bias testbench now starts from the DC operating point with the bias settled, and the ring is
started by a current pulse of 50 µA for 20 ps into ``n1``, a bench stimulus. The first decks built
this way (the oscillator bench's band sweep at tt, with the ring and bias of the revised plan) found
no operating point. Gmin stepping and source stepping both failed, and the transient operating point
stopped with a time step too small at ``n1``.

Cause
-----

Runs with one block added at a time to the ring, each on its ideal rail and reference, showed that
the ring, sampler and output buffer converge at once, while the prescaler alone is enough to fail.
Its four TSPC stages hold dynamic nodes that, with the clock at the self-biased mid-level, leave the
matrix singular. With that fixed, the detector decks of the model bench still failed source stepping
at tt after singular-matrix warnings on internal nodes of the bank's gate-capacitance devices.

Fix
---

Every loop deck holds the prescaler's clock node at 0 V by ``.ic`` until the transient starts, so its
stages sit in a defined logic state rather than at the self-biased mid-level, carries ``.option
rshunt=1e9``, 1 GΩ from every node to ground (0.5 nA at 0.5 V, which droops the 4 fF hold node by
0.25 mV over a hold phase, about 10 fs at 8 GHz), and has ``.nodeset`` guesses of 0.35 V on ``vstab``,
0.54 V on ``vring`` and half of that on the three ring nodes. The divider's state at the start is
arbitrary in any case, and its clock reaches its self-biased level within about 1 ns.

The shunts and guesses alone were not enough. With mismatch drawn, two seeds of the oscillator bench
found no operating point, while the same decks with the prescaler removed converged in under a second.
With the clock held, those decks, the band sweep and the model bench's detector deck converged by
dynamic gmin stepping in 0.6 to 6 s. Singular-matrix warnings and a failed stepping no longer fail a run
by themselves, because the kit's devices report them on internal nodes even where a later method finds
the operating point. An operating point that no method finds, a failed transient solution or a time
step too small still fails the run.

The operating point is that of a ring at its balanced point, which does not run. Once the ring
oscillates, the bias block's rail moves by about 0.2 mV within 10 ns and creeps by about 0.01 mV per
10 ns after that (a whole-deck run of 120 ns at tt from the operating point, with the rail's mean
taken every 10 ns), because the ring's current pulses reach the regulator and its reference. At the
ring's 30 MHz/mV that is a frequency drift that the closed loop follows, so the closed runs at tt and
ss settle more slowly than before, and the small-step run, which starts in lock, showed a 2.3 ps drift
across the edges of its baseline at tt.

A first fix led in for six reference edges and fitted the baseline as a straight line over the next
six, carried on over the step. In the sign-off run of commit eaa2a86 the step error was then 56.1% at
tt and 170.5% at ff, against 2.5% and 3.9% before the bias block. The run's own phase error without
any step rises by 3 to 4 ps over the first 20 ns and falls back over the next 50 ns (a type-II loop
following the rail's frequency step), so a line fitted on the falling part and carried on over fifteen
edges ran 3 to 5 ps away from where the run went.

The step run now has a twin without the step: the same deck with a reference step of nothing, so both
runs have the same source and the same time points up to the step. The response is the difference of
the two runs' phase errors at each edge, taken from the fourth edge after a two-edge lead-in. Both runs
are deterministic, so the twins agree to 0.000 ps ahead of the step; the twin itself moves by 3.35 ps
at tt and 4.39 ps at ff over its 21 edges. The step error fell to 6.7% at tt and 3.3% at ff (loop bench,
``signoff sim signoff/lovsa.toml loop --corner tt`` and the same at ff, commit b3f8184). The twin adds
about 400 s of CPU at each corner.
The twin and the separate step run have since been replaced: the whole-deck runs start their rail at its
running level, so the closed run settles and takes the step itself (failure note on the closed run
following the reference after the ring's start).

Second start for the operating point
------------------------------------

In the sign-off run of commit eaa2a86, the oscillator bench of the planted fault with bit 4 of the
bank halved found no operating point at one of its mismatch seeds at 8 GHz: the Newton iteration from
the guesses reported a singular matrix on an internal node of a bank device, and gmin stepping and
source stepping after it failed. The operating points of all 210 batch decks of the oscillator and
loop benches of that run, fault included, were run again with and without gmin stepping from the
start (``noopiter``): the first start failed on that one deck, and gmin stepping from the start found
it, while it failed on two other decks that the first start found. A batch deck whose operating point
is unfound now runs once more with ``noopiter``, says so in the bench's output, keeps the first log as
``NAME_first_start.log``, and fails if the second start is unfound too. The piped closed-loop decks
have no second start; none of them has failed on its operating point.

Shown by operating-point runs of the band sweep deck with blocks removed one at a time, of the
prescaler with 1, 10, 100 and 1000 GΩ shunts (it converges with 10 GΩ or less), of the model bench's
detector deck, and of the two failing mismatch seeds with each block removed in turn and with the
clock held.
