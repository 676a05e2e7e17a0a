Model bench stopped by its time-out
===================================

In the sign-off run of ``.ci/run`` on a clean clone of commit 0becda4, the model bench at ss had not
finished after its 30 minutes of wall time, so the calibration, bandwidth, peaking and jitter rows had
no value at ss, and the pump fault, whose clean reference is that run, could catch nothing. The same
bench had finished in 28 minutes in the CI run of commit 38ff3a8 on the same code.

Cause
-----

The noise budget at ss added about 16 CPU-minutes to the bench (the ring's impulse sensitivity and the
loop's sources at N = 24 and 32), and every simulation of the bench ran one after another: the block
measurements 9.3 minutes (the ring table alone 4), the rail's pushing at two channels 2, the model's
cases 1, and the two channels' noise runs 8 each. The 30 minutes were a guard against a hung run, and
the bench had come within two minutes of it on an idle machine.

Fix
---

The bench's independent simulations run side by side, each in its own folder and its own process
(``benches/lovsa/workers.py``, four processes at most): the ring table beside the reference timing,
the pump table and the filter, force and DAC runs; then the supply pushing, the detector sweeps and the
stage delays at the table's points; the rail's pushing at both channels; and the ring's and the loop's
noise runs of both channels. Each process reads the CPU of its own runs, and every figure is the same
as before (the bench's output at ss on commit 38ff3a8 and after the change differ only in the CPU
lines). At ss it took 15.5 minutes of wall time beside four other simulations, and the guard in
``signoff/lovsa.toml`` is now 45 minutes. The loop bench measures its blocks the same way.
