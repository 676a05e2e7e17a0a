Band bits wrong through d_cosim
===============================

The first d_cosim wrapper had one 34-bit output vector. In the ngspice check of the library the band
bits 5 and 4 read wrong, while the Verilator model itself was right. The d_cosim shim tests each
output bit with a shift of an int, so it misreads a port wider than 32 bits.

The wrapper now has two 17-bit output halves of one C type, which vlnggen keeps in order, and the
deck lists all 34 bits most significant first. ``make cosim`` checks the port order of the built
library and fails if it changes.

Shown by a deck of the d_cosim library alone, with stage bits from pulse sources.
