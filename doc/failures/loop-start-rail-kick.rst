Closed run following the reference after the ring's start
=========================================================

The closed transistor run started from the operating point crept towards its rest point for its whole
length: at tt its phase error rose by about 0.06 ps a reference cycle after the 20th cycle, and at ss the
run reached its 100-cycle cap without settling (sign-off run of commit b3f8184, and the loop bench at
tt on commit 34f7d9d). The run then needed a second run for the small step, and a twin of that run for
its baseline, and the three took about 35 CPU-minutes a corner.

Cause
-----

The operating point is that of a ring resting at its balanced point. There the regulated rail sits at
546.4 mV at tt, while the running ring holds it at 543.6 mV, because the ring's 8 GHz current pulses
shift the regulator's operating point. The ring's start therefore steps the rail down by about 3 mV
within a nanosecond, and the step couples through the error amplifiers' input devices into ``vstab``,
which drops by about 0.09 mV. ``vstab`` recovers through its low-pass, whose resistance includes the gap
divider's and whose capacitance includes the input devices' gates, with a time constant of about 57 ns
rather than the 16 ns of the filter's own parts. The rail follows at 1.55 times the reference, so the ring
ran 2.3 MHz slow 10 ns after its start and reached its running frequency only after some 300 ns.

A whole-deck free run of 400 ns at tt (band 39, ``vtune`` held at 0.33 V, 2 ps steps) showed the creep on
``vstab``, the gap output and the rail, all with the same time constant. The same deck with ``.ic`` on the
gap output alone, or on ``vstab`` alone, at their running levels crept the same way, since both sit at
their running levels at the operating point already and the kick comes later. A bias testbench with an
8 GHz square current of the ring's mean on the rail, and one with a 0.4 nA current step into ``vstab``,
settled with the same 57 ns whatever the gap loop's compensating capacitor (1 pF or 0.25 pF).

Fix
---

The whole-deck runs with the logic start the rail and the rail regulator's pass gate (``vring`` and
``xbias.rgate``) at their running levels by ``.ic``, taken from the reduced deck's tune sweep at the
preset's tune voltage, so the ring's start no longer steps the rail. In the free run above, started so,
the ring held 7003.53 MHz within 0.005 MHz from 20 ns on, where it had crept by 2.3 MHz. The bench
checks that each run's rail starts at the level it was set to, so a deck whose ``.ic`` did not take
fails. The loop bench at tt then settled after 38 reference cycles where it had needed 78, and took its
small step inside the same run (``signoff sim signoff/lovsa.toml loop --corner tt`` on the working tree
of the commit that holds this note).

The slow recovery is the bias block's own. The same path would act in the product wherever the rail steps
quickly, for example at a band change during calibration; that case was not simulated. Its size in the
start-up case, about 0.1 mV on the rail or 3 MHz of the ring, is recorded here for the bias block's next
revision, together with the rail noise that the same low-pass shapes.
