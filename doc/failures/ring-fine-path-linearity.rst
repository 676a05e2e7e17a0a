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

The attempts ran on the ring with its rail held at 0.50 V by a source and the next stages' loads on
each node, with a vtune sweep in 25 mV steps at the bands nearest 6, 7 and 8 GHz. Linearity is the
largest deviation of the local slope from the secant over 0.175 to 0.475 V.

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

Cause
-----

The followers' offsets are weak-inversion gate-source voltages, which do not follow the varactors'
C-V thresholds over temperature. At 125 °C the upper groups act early and the top of the curve
flattens at ss, and at −40 °C they act late and leave a bump at ff. The group AC-coupled to
``vring`` holds its place over the corners but cannot reach the top of the range.

Not fixed. The varactor of the previous version stays, since attempt 7 would fail the span and
overlap rows at ff that the present ring meets, and ``repair-ring-fine-path`` stays on the pending
list. The next step is a second fixed level near 0.6 V from the bias block's stable reference,
without DC load, to bias AC-coupled gate groups so that the upper groups hold their place like the
``vring``-coupled one. The attempts ran on a testbench deck that is not kept in the repository.
