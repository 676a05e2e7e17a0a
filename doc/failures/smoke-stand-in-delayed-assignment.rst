Smoke test's stand-in prescaler one ring period ahead
=====================================================

``make logic-smoke`` runs the logic in Verilator around an ideal ring and a stand-in prescaler whose
stage bit k settles k + 1 stage delays after each ring edge. At 40 ps a stage, 8 of the
``cycle_count`` values in the ripple sweep read more than one off 32, so 131 of the 132 checks passed.
At 0 to 20 ps a stage every check passed.

Cause
-----

The stand-in set each stage bit with a delayed nonblocking assignment (``stage3 <= #(4.0 *
stage_delay_ps) ring_cycles[3]``) in an always block on the ring edge. At 40 ps a stage the delay of
stage 3 (160 ps) is longer than the ring period at N = 32 (125 ps), so the next edge comes while the
assignment is pending. Verilator 5.046 then lands the value of the latest edge, not of the edge that
scheduled it, where Icarus Verilog lands the scheduled value. A ten-line module with a counter
stepped every 50 ps and copied with a 160 ps delayed assignment shows it: Icarus reads the count of
three events before, Verilator the present count. Stage 3 therefore moved a ring period early, and
the decode read counts off by up to 8. The logic was not at fault.

Fix
---

Each ring edge now forks a process that keeps its own copy of the count and sets the stage and copy
bits in turn, one stage delay apart. ``make logic-smoke`` on commit faa043b passed all 132 checks, with 0 cycle counts
off 32 by more than one at every stage delay from 0 to 40 ps (27.5% of captures stale at 40 ps). The
same run without the fix, on the same commit, failed the 40 ps check with 8 counts off.
