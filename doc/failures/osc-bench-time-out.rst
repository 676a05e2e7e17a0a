Oscillator bench stopped by its time-out
========================================

In the sign-off run of ``.ci/run`` on a clean clone of commit b3f8184, the oscillator bench at ff had
not finished after its 20 minutes of wall time, at its ninth mismatch seed, so the band, overlap,
span and duty rows had no value at ff and the run failed. The machine ran a second sign-off, with
doubled wire loads, at the same time: sixteen processes on eight cores.

Cause
-----

The bench had grown with the ring and bias of the revised plan: three tune sweeps instead of one, and
a top run before the duty runs of each of its ten seeds. It takes 11.6 to 13.2 CPU-minutes a corner
on an idle core (CI of commit cf30ace), so 20 minutes of wall time left too little room on a shared
machine. The time-out guards against a hung run and is not a limit of the specification.

Fix
---

The bench's time-out in ``signoff/lovsa.toml`` is 40 minutes. In the CI of commit cf30ace the bench
finished at every corner, and the bank fault's copy of it caught its fault.
