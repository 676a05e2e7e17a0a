Tied-off gate loads in the guard line made the operating point singular
=======================================================================

Cause
-----

The first guard delay line loaded each weak stage with a pair of gate-capacitance
devices whose drain, source and bulk were all tied to one rail. When such a
device is off, the internal nodes of the BSIM-CMG model (``#di`` and ``#t``) have
almost no conductance to the rest of the circuit, so the first Newton solve of
the operating point failed with ``singular matrix: check node
n.xdut.nd4_cp#t`` and ngspice fell back to gmin stepping. The run finished, but
the same warning would appear in every deck that includes the block.

Fix
---

Each weak stage now drives the gate of a heavy inverter (23 fins per side) that
in turn drives the next weak stage, so the guard load is a working gate and
every device has ordinary connections. The operating point now solves directly.
Only the pull-downs of the weak stages set the pump window, and these spread
less over corners than the tied-off loads did (pulse share 0.441 to 0.457
against 0.438 to 0.459).

Shown by an early form of ``benches/refbuf_tb.sp`` at ss, tt and ff.
