Force DAC stalled the solver at the force edge
==============================================

With force low, every leg of the force DAC ladder sits at vss through its nmos switch and no current flows, so the large leg switches (up to 640 and 868 fins) rest at zero drain-source voltage. When force rises, the bit gates fall together and these switches leave that state at once. At the ff corner (-40 C) the Newton iteration then failed even as the time step shrank, and the run stopped with "timestep too small" on ``force_b``, ``vforce`` or ``top`` a few picoseconds into the edge. The same happened at tt with 30 ps logic edges and a 50 ps step limit, and at ff on the all-bit code step from 57 to 454. The first gating used two-input NAND gates whose stack node floats at -40 C. Removing that node (the bit gates now pull down through ``force_b``) was needed but not enough. A per-code operating-point sweep suffered from the same weakness: every point needed gmin stepping, and a few landed on wrong values, which looked like a 128 LSB INL error.

The block was kept and the testbench was changed. Logic inputs get 100 ps edges, the transient step is held to 20 ps, and the force source rises through 5 ps breakpoints, which holds the solver to small steps across the edge. The code sweep runs in the same transient as a counter of pulse sources, 1 ns a code, instead of 512 operating points. A loop deck that runs at 1 ps steps passes the force edge, and a deck with longer steps needs the same breakpoints on ``force``.

The failure showed in benches/bias_tb.sp at the ff corner, and at tt with 30 ps edges.
