Fine path not linear
====================

The fine path is one nmos_slvt varactor of 22 fins on each ring node, gate on the node and channel
on ``vtune``. Its capacitance falls off as ``vtune`` rises towards the rail less a threshold, so the
tuning curve is concave: the oscillator bench measures a local K_VCO of 0.80 GHz/V at 0.175 V and
0.02 GHz/V at 0.475 V at tt near 7 GHz, against a secant of 0.42 GHz/V between the trim points
(``signoff sim signoff/lovsa.toml osc --corner tt`` on commit 0f3975e). The
target is a local K_VCO within 4% of that secant wherever handover can land, with the span still
1.25 to 2.0 band steps.

Attempts
--------

Attempts 1 to 7 ran on the ring with its rail held at 0.50 V by a source and the next stages' loads on
each node, with a vtune sweep in 25 mV steps at the bands nearest 6, 7 and 8 GHz. Linearity is the
largest deviation of the local slope from the secant over 0.175 to 0.475 V. Attempts 8 to 11 ran
the same way on the regulated ring with its rail at 0.54 V, starting from the operating point, and
give the figure of the oscillator bench (parabola slopes at 0.175, 0.25, 0.325, 0.40 and 0.475 V)
on that sweep.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 1
     - The varactor as it is, on the 0.50 V rail
     - Flat above about 0.4 V, code 63 reaches only 7.03 GHz at ss. The other nmos flavours turn
       off earlier, since their C-V midpoints lie 60 to 200 mV higher.
   * - 2
     - Ring stages of 44 fins, groups of slvt, lvt and rvt varactors on ``vtune`` and groups
       AC-coupled to a ``vring`` bias
     - Range met, best fit ±35% at tt. Nothing gives slope near 0.5 V.
   * - 3
     - Gate groups AC-coupled to a ``vdd`` bias
     - Top of the range covered, best fit over corners ±9.5% (13.5% at ff), because the bias
       follows the supply.
   * - 4
     - Channel groups shifted by lvt, rvt and sram source followers from ``vtune``, with direct
       and ``vring``-coupled groups
     - Fits from the measured C-V curves of ±7.2%, ±5.7% and ±5.1%.
   * - 5
     - Attempt 4 scaled to 1.6 steps (direct 5, coupled 6, lvt follower 4, sram follower 12 fins)
     - tt: 5.0% at 7 GHz and 6.0% at 8 GHz, span 1.34 to 1.46.
   * - 6
     - Direct 6, coupled 8, lvt follower 5, sram follower 11
     - tt: 3.5, 4.0 and 4.9% at 6, 7 and 8 GHz, span 1.83 to 1.93.
   * - 7
     - Direct 5, coupled 7, lvt follower 4, sram follower 12
     - 3.3 to 4.2% at tt, 4.7 to 5.7% at ss, 6.5 to 6.8% at ff. Span 1.16 to 1.36 and overlap 18%
       at ff, which would miss the span and overlap rows.
   * - 8
     - Regulated rail at 0.54 V from a source, bank and varactors 80 nm long, one gate group of 10
       fins AC-coupled to each node and held at ``vring``
     - Range met (code 63 at ss on a 0.51 V rail 9.05 GHz). The group alone bows by 18% at tt,
       because its slope falls above 0.45 V. Cancelling groups on ``vss`` and divided levels gave
       ±4.8% in a fit of the measured shapes, with most of the capacitance wasted.
   * - 9
     - Channel of each varactor AC-coupled to the node that drives its own node and held at
       ``vtune`` through 10 kohm, gate coupled to its own node and held at ``vring`` (two groups,
       3 and 2 fins), and a correction group with its gate on ``vtune`` and its channel coupled
       to the node at ``vss``
     - 2.4 to 4.4% at tt, 2.6 to 7.3% at ss, 2.4 to 5.0% at ff (three bands at each)
   * - 10
     - One such differential group of 5 fins and a correction group of 2 fins (1.2 fF coupling)
     - 0.6 to 1.9% at tt, 3.2 to 4.9% at ss, 0.7 to 1.9% at ff. Span 1.53 to 1.70 steps
   * - 11
     - Attempt 10 with the correction 96 nm long on 1.0 fF and a 1-fin varactor directly on each
       node for the bottom of the range at ss
     - 1.4 to 2.7% at tt, 1.2 to 3.2% at ss, 1.2 to 2.7% at ff. Span 1.54 to 1.71 steps. The
       ring testbench reads 3.1, 2.8 and 0.9% at tt, 5.4, 2.9 and 4.3% at ss and 3.1, 3.6 and
       4.5% at ff for its bands nearest 6, 7 and 8 GHz
   * - 12
     - Attempt 11 with the gate bias resistors cut to 10 kohm and the correction's to 200 kohm,
       so that no node of the fine path settles slower than 0.3 ns
     - On the ring testbench 1.0, 1.3 and 4.0% at tt, 4.4 and 5.6% at ss (6 and 7 GHz), with the
       ss curve convex, because the resistors load the nodes. Not kept.
   * - 13
     - Attempt 11 with the gate bias resistors at 100 kohm (3 ns) and the correction's at 1 Mohm
       (1 ns), after the closed loop at tt on attempt 11 wandered by 2 to 3 ps over 300 ns
     - On the ring testbench 1.7, 2.8 and 4.7% at tt, 4.4, 6.7 and 4.1% at ss, 3.5, 2.3 and 2.8% at
       ff. The closed loop at tt settles without the slow wander. Kept.

Cause
-----

A varactor whose gate swings with one node can only act while the node is within a threshold of
``vtune``. With the gate on the node, or AC-coupled and held at a level no higher than ``vring``,
the upper end of every C-V transition lies near 0.45 V, so the slope falls towards the top of the
range, and the followers of attempts 4 to 7 shifted the upper groups with temperature.

Fix
---

The main varactor of each node now sees the difference of two nodes. Its gate is AC-coupled to its
own node and held at ``vring`` through 100 kohm, and its channel is AC-coupled to the node that
drives that node's inverter and held at ``vtune`` through 10 kohm. The difference of two nodes a
third of a cycle apart swings about 1.7 times as far as one node, so the transition spreads over
the whole tune range, centred near ``vring`` less the slvt threshold (about 0.32 V). The remaining
bow is taken out by a small varactor with its gate on ``vtune`` and its channel AC-coupled to the
node at ground, whose capacitance rises in the middle of the range, and by a 1-fin varactor
directly on each node for the bottom of the range at ss. Bank and varactors are 80 nm long, which
doubles the ratio of channel to overlap capacitance, so the range is met on the rail window of
0.51 to 0.57 V. No level above ``vring`` is needed.

The 10 kohm channel resistors put a 0.3 ns lag into the tuning path and carry ring-frequency
current into ``vtune`` (about 27 uA a phase, cancelling at the fundamental), so the oscillator bench
and the model bench's ring table let each tune step settle for 1.2 ns. A step of ``vtune`` also moves
the gate bias nodes through the varactors, by about 3% of the step, and the correction's channel
nodes by more. With 3.3 Mohm and 10 Mohm those offsets decayed over 100 ns and 10 ns, a doublet in
the tuning gain near the loop's zero, and the closed transistor loop at tt wandered by 2 to 3 ps for
hundreds of nanoseconds instead of settling. Attempt 13 moves both decays to 3 ns and 1 ns, far
above the loop's bandwidth, where 100 kohm and 1 Mohm still load the 30 fF and 1 fF couplings by
under 1% and about 2% at the ring frequency. Attempt 12 shows that cutting the bias resistors
further changes the curve itself. The slow corner stays the worst, at 6.7% on the ring testbench, and 8.6%
at the slow-cold crossing. The oscillator bench, which waits 1.2 ns after each tune step, reads
19.8 to 20.5%, 24.8 to 30.4% and 11.6 to 15.7% at tt, ss and ff in the sign-off run of commit eaa2a86.

The settling is not what the oscillator bench reads wrong. Its tune sweep of the whole deck at tt in
band 39 (the 7 GHz band), run again with 1.2, 4 and 12 ns of settling after each tune step, read 19.8,
26.9 and 29.5%: the settled fine path is the less linear one. Settled, its segments from 0.175 to
0.475 V lie within −1.5% and +1.8% of the secant (0.577 to 0.596 GHz/V against 0.586), and so does
0.475 to 0.50 V, but from 0.15 to 0.175 V the slope is 0.356 GHz/V, 39% under it, and the parabola
through 0.15, 0.175 and 0.25 V carries that knee into the slope at the lower trim point. Bands 32 and
40 read 21.5 and 20.5% with 1.2 ns. The ring testbench's 1.7 to 4.7% at tt comes from 2.5 ns steps, and
attempt 11's 3.1 to 6.9% from a 100 ns gate bias that stayed frozen over the sweep, so neither is the
settled curve. The fine path's main varactors saturate at the bottom of the range once their gate bias
has settled to ``vring``, and the 1-fin direct varactors do not lift it enough there at tt. A fine path
whose settled curve holds its slope down to 0.15 V was not built, so ``repair-ring-fine-path`` stays on
the pending list.

Scratch sweeps of the same deck at tt in band 39 with 6 ns of settling, with the 1-fin direct varactors
widened (not in the design, so not counted as attempts), show the trade: 1, 2, 3, 6 and 10 fins at
40 nm and 4 fins at 80 nm read 28.7, 25.6, 22.6, 14.1, 13.0 and 9.9%, the bottom segment rising from
0.62 to 0.89 of the secant while the top segments fall from 1.02 to 0.87, because the direct varactors
act over the whole range once they are large. Lifting the bottom alone needs the groups sized again
together, at every corner.

Shown by ``benches/ring_tb.sp`` and by scratch sweeps of the same ring in 25 mV steps at tt, ss and ff
with the rail at 0.54 V, which are not kept in the repository, by the loop bench at tt outside
sign-off on attempts 11 and 13 with the bias block in the deck, and by the oscillator bench's tune sweep
(``tune_sweep`` of ``benches/osc.py``) rerun on the header and netlist of the tt oscillator run of the
sign-off run of commit b3f8184 with its settling time set to 1.2, 4 and 12 ns, a scratch run not kept.
