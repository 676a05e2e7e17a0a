Ring stuck at its balanced point
================================

Cause
-----

With identical stages and identical loads the ring has an exact equilibrium with
every node at the trip point. The transient begins on that operating point, and
in the first band bench the slowest band (code 0) had not left it after 4 ns,
because nothing breaks the symmetry except rounding error.

Fix
---

A 0.2 fF capacitor from ``n1`` to ``vring`` was added, and the bench ramps the
supply and the 20 uA bias from zero. The ramp couples into ``n1`` only, so the
ring leaves the balanced point at once. It now starts from power-up in every
band, and also from initial conditions (``.ic`` and ``uic``).

Shown by an early form of ``benches/ring_tb.sp`` at tt, code 0, with a DC supply.
