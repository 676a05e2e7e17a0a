Supply pushing above 2 MHz/mV
=============================

Cause
-----

The ring runs from a PMOS header that mirrors the 20 uA bias and drops about
0.14 V at tt. The frequency of a starved ring follows the header current, and
at that drop the header is barely saturated, so its current rises by about
2.8% for 20 mV of supply. K_push is 7.8 MHz/mV at tt, 8.7 MHz/mV at ss and
3.6 MHz/mV at ff (code 36, vtune 0.325 V, supply stepped by 10 mV each way),
against a target of 2 MHz/mV.

Neither a longer header (80 nm and 160 nm) nor a lower current density (down
to 0.3 uA a fin) brought it below 5.5 MHz/mV, since the ASAP7 cards give the
header almost the same output conductance at any length. The body terminal of
the ring's PMOS has no measurable effect. Taking the bank switches from
``vdd`` instead of ``vring`` halves K_push at code 36, but the correction then
follows the band code. A header drop of 0.19 V gives 4.6 MHz/mV.

Fix
---

Not fixed in the ring. The block keeps the 0.14 V drop so that the swing and
the sampler gain stay as planned. Meeting 2 MHz/mV needs a rail whose current
does not follow the supply, for example a regulated ``vring`` or a header
cascode with a larger drop.

Shown by ``benches/ring_tb.sp`` (``kpush_mhz_per_mv``) at tt, ss and ff.
