Output duty cycle fell at the slow corner
=========================================

Cause
-----

The first output buffer used equal fin counts for the n and p devices in every
stage after the self-biased input. The pmos devices are the weaker ones, and
more so at 125 C, so at ss the drivers rose in 29 ps and fell in 23 ps into the
20 fF load, and the restoring stage sliced the slow node ``b`` off centre. The
differential duty cycle at 8 GHz was 49.2% at tt but 47.4% at ss, and 39.7% at
13 GHz at ss, which left no room for the 15 mV mismatch.

Fix
---

The restoring stage, predriver and drivers now have p to n ratios of 1.2 to 1.3,
and the drivers were enlarged to 24 and 29 fins for 12 ps edges at tt. The
duty cycle at 8 GHz is 49.5% (ss), 50.8% (tt) and 51.5% (ff). Note that the
ratio of the restoring stage is the sensitive one, since one pmos fin there
moves the duty cycle by about 2.5%.

Shown by an early form of ``benches/outbuf_tb.sp`` at ss.
