Slow band switch on the large bits
==================================

Cause
-----

Every band switch was first a single-fin inverter. The gate net of bit 5 holds
576 fins of the bank and 14 fF of wire, so after a change from code 31 to 32
it took about 1 ns to move and the frequency took about 1.7 ns to settle. The
band bench measures 0.55 ns after each change, so code 32 at 0.15 V read
higher than code 32 at 0.325 V.

Fix
---

The switches are scaled with their load (1, 1, 2, 4, 8 and 16 fins for bits 0
to 5). The frequency now settles within 0.25 ns of a band change, and the ripple
that the bank returns to each gate net is smaller.

Shown by ``benches/ring_tb.sp`` at tt with single-fin switches.
