Control logic
=============

The control logic ``lovsa_ctrl`` is not built yet. This page holds the rules that its RTL, its model
and its self-checking bench must follow, including those that came from reviewing the plan. Each rule
names the bench case that will show it, and each case stands on the pending list until it runs.

Clock domains
-------------

The register port, the sequencer, the lock detector and ``pump_en`` run on the reference clock
(``refclk``). The prescaler domain holds only the Gray counter of prescaler edges and the reference
watchdog.

Frequency count
---------------

Every reference cycle the logic captures the Gray count together with the four stage outputs
``s0`` to ``s3``. The difference of two captures is the number of ring cycles between them.

Stage bits and Gray count must agree. Because the Gray counter lags the stage outputs by its clock
tree and flip-flops, a capture that lands just after a stage rollover can read stage value 0 while the
Gray count has not yet advanced, an error of 16 ring cycles that neighbouring captures repeat when the
ring is nearly commensurate with the reference. The logic therefore keeps Gray counts on both edges of
the f/16 output and takes the one that has settled, chosen by the captured stage bits, and corrects the
ripple stages the same way. The logic bench puts real stage and counter delays in its prescaler model
and sweeps the capture phase over a whole ring cycle at N = 32, with the ring one cycle per 256 fast.

Trim
----

The trim forces two filter voltages, counts 256 cycles at each and sets the pump code so that
K_VCO·I_pump is constant. K_VCO is computed from the difference of the DAC codes actually applied,
never from the requested voltages. The force DAC covers 0.10 to 0.55 V, so the forced points of a
target half a band step either side of mid-range stay inside it. The logic bench runs trim with targets
half a step above and below mid-range.

Relock keeps the trim and rescales it by (N_trim/N)². It also rescales it by a stored curve of K_VCO
against the force code, because the new channel can settle at another tuning voltage in another band.
Bandwidth and peaking are judged on all nine channels, both after cold start and after a relock from
other channels.

Lock and loss of lock
---------------------

In lock each 256-cycle count is compared with 256·N. An error of more than one ring cycle in a window,
or of one in two windows in a row, declares loss of lock. Loss of lock clears ``lock`` and starts a
relock at once, and ``lock`` stays low until that relock completes. The logic bench includes a slow
supply droop from 0.735 to 0.665 V after lock at 6 GHz.

Reference loss
--------------

The watchdog in the prescaler domain flags a reference missing for two periods. Because every
register of the reference domain stops with the reference, the flag acts asynchronously: it clears the
``lock`` output, sets ``ref_lost`` and gates off the pump at once. All three are released
synchronously to the returned reference, which also starts the relock. The logic bench stops the
reference for good, once at each level, and checks that ``lock`` falls within a few reference periods.

Model agreement
---------------

The loop bench keeps a 20 ps phase step for the lock row, which drives the pump well past its linear
range. After the loop settles it applies a second step of about 3 ps, and the model agreement row is
computed from the response to that step, normalised to its size, so that a model with the right current
limit but the wrong small-signal gain is caught.
