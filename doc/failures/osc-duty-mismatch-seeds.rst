Ring out of range under mismatch
================================

The oscillator bench measures the output duty at 8 GHz over ten seeds (1 to 10) with a 15 mV sigma
threshold offset on every transistor, retuning each seed to 8 GHz from the band table. In the runs
of ``signoff sim signoff/lovsa.toml osc --corner tt,ss,ff`` on commit 0f3975e, 4, 4 and 3 seeds at
tt, ss and ff reached 8 GHz in no band, at the point that gives 8 GHz without mismatch running
anywhere from 2.5 to 9.6 GHz at tt. The seeds that reached 8 GHz gave 47.3 to 52.2%, so the output
buffer itself holds the duty row.

Cause
-----

The bias core is a beta multiplier of small devices in weak inversion, and the ring's header mirrors
its current. A 15 mV offset on one device moves that current by tens of percent. In diagnosis runs
of the same deck outside the bench, with offsets in the bias block alone, seed 6 stalls and seed 10 runs at 3.2 GHz at tt, and for seed 6 the core runs
at 0.57 uA against 4.7 uA with the ring's rail at 0.29 V. Offsets on the header mirror pair alone
move seeds 6 and 10 by 13% and 5%.

Not fixed. The core and the header need devices repeated into several instances, whose offsets
average, or a rail that the core's current does not set. ``repair-bias-mismatch`` and the out_duty
row stay on the pending list.

In the design
-------------

The ring now runs from the bias block's regulated rail, and the pump's bias current is ``vstab``
over a resistor, so no seed can starve the ring. Every one of the ten seeds reaches 8 GHz at every
corner, and the lowest duty over the seeds is 45.9% at ss. The rail's offset over the seeds is 22.9,
21.6 and 23.4 mV sigma at tt, ss and ff, more than planned (oscillator bench in the .ci/run on commit
38ff3a8, pending row repair-rail-offset).
