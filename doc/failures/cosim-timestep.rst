Transistor deck with the logic stopped at a reference edge
==========================================================

The first loop deck with ``lovsa_ctrl`` in d_cosim stopped with "timestep too small" at the first
falling edge of the regular reference, 9 ns into the run, on the branch of a logic output bridge or of
the bias enable source. The XSPICE elements first cut the truncation error tolerance to 1 for the whole
deck, the failure already met in the bring-up, and ``set xtrtol=7`` restored the default. The deck
still stopped at the same edge. It ran through with a maximum step of 0.5 ps, at twice the CPU, and
with the d_cosim output delay cut from 30 ps to 1 ps at the 1 ps step. The deck without the logic but
with a bridge present ran through, so the long output delay of the co-simulated registers, landing
beside the reference's breakpoint, is taken as the cause. It was not traced further in ngspice.

The logic's outputs switch 1 ps after their inputs, and the output bridges' 10 ps edges give the
drivers' slope. The deck keeps its 1 ps step.

Shown by ten-nanosecond runs of the loop deck at tt with each setting changed alone.
