Loop bench stops with doubled wire loads
========================================

In ``signoff run signoff/lovsa.toml -D wires=2x`` on a clean clone of commit 5470eb3, the loop bench
gave no figure at any corner. At tt and ss the blocks, the model's cold start, the tune sweep and
the free run went through, and the closed transistor run aborted at 9.0 ns with a time step too
small, ngspice naming the branch of the bias enable source (``ven#branch``). At ff the bench stopped
in its block measurements, because the ring table is not monotonic in vtune: code 8 gives 5.3813 and
5.3812 GHz at 0.43 and 0.50 V, since the concave fine path goes flat at the top of the range with
the doubled load. The model bench stopped at ff for the same table.

Cause
-----

The flat top at ff was the first fine path's concavity. The abort at 9.0 ns was not traced then.

Second run with the bias block and ring of the revised plan
-----------------------------------------------------------

In ``signoff run signoff/lovsa.toml -D wires=2x --only spec`` on a clean clone of commit b3f8184, the
closed transistor run at tt stopped again, at 8.02 ns, with a time step of 1.25e-24 s at the branch of
the co-simulated logic's first output bridge. The deck, driven through ngspice's pipe by hand with its
first pause moved from 8.02 to 12 ns, stopped at 9.02 ns instead, the first falling edge of the regular
reference, so the pause is not the cause, and at a 0.5 ps step it ran through both. This is the failure
of the first loop deck with the logic (failure note on the transistor deck with the logic stopped at a
reference edge), brought back by the doubled loads.

Fix
---

A loop bench deck with the logic that stops with a time step too small runs again at a 0.5 ps step, at
about twice the CPU, and every later deck with the logic keeps that step, so that the small step and its
twin run alike. The bench prints ``logic_step_ps = 0.5`` when this happens, and keeps the first log of
the closed run as ``closed_loop_first_step.log``. A deck that stops at 0.5 ps still fails the bench.

With the fix, the loop bench with doubled loads (``signoff sim signoff/lovsa.toml loop --corner tt -D
wires=2x`` on commit adf7a2f, and the same at ss) ran through at tt and ss at the finer step: the
closed run at tt from its start, the one at ss from its small step on. It printed a lock error of
0.908 and 0.717 ps, a count error of 0, a reference spur of −65.67 and −62.14 dBc, a power of 1.234
and 1.034 mW and a step error of 6.1 and 3.9% at tt and ss, and took 78 and 55 CPU-minutes. The
sign-off read neither run: the bench's progress line for the finer step quoted ngspice's message, time
step too small, and the sign-off takes that text in a bench's output as a failed bench. The line now
leaves ngspice's words out, and the first log keeps them (``NAME_first_step.log``).

At ff the doubled-load loop bench on commit adf7a2f needed no finer step, and the sign-off read a lock
error of 1.02 ps, a count error of 0, a reference spur of −60.09 dBc and a step error of 4.2%. The
doubled wire loads report gives every row (``make wires2x``).
