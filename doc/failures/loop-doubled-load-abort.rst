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

The flat top at ff is the fine path's concavity, a repair of the ring. The abort at 9.0 ns was not
traced further. The same deck runs through at single loads.

Not fixed. The lock, count, spur, power and model agreement rows stand on the pending list under
``wires2x-`` keys, and the doubled wire loads report lists their causes.
