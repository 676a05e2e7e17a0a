Rail noise run without an AC input
==================================

The rail source's ``.noise`` run named the supply as its input source, and the supply carried no AC
value. ngspice then prints "Noise input source vsupply has no AC value" and aborts the analysis, so the
run wrote no spectrum and every budget would have failed there. No budget had reached this run, because
the ring source failed first.

Fix
---

The supply in that deck carries ``ac 1``. The input only scales the input-referred noise, which the
budget does not use. The run now writes every per-device noise vector, and the rail's parts are summed
from them and checked against the total. Seen in a copy of the deck at ss on the blocks of commit
a9fe47a, and in the loop sources at N = 24 on the same blocks.
