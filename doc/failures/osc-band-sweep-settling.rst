Oscillator bench: band points read before the rail settled, and time steps that collapse at ff
=============================================================================================

The oscillator bench's band sweep stepped the tune voltage three times inside every band and measured
the first point after a band change 0.35 ns after it. After a change that clears several bits the rail
rings by 20 to 80 MHz of the ring for about 1.5 ns, so those points read off, and they set the lowest
overlap: 59.1 % at tt, where a sweep with long settling reads 64.0 % at band 47, and 53.0 % at ss,
where it reads 58.1 %. The sweep also took about 11 CPU-minutes a corner.

Fix
---

The sweep makes one pass upward through the 64 codes at each tune voltage and waits after each band
change for a time set by the number of bits the change clears (0.2 ns for none, up to 1.8 ns for four
or more), and measures two ceiling periods. The overlap now reads 63.6 / 55.0 / 66.8 % at tt / ss / ff,
nearer the long-settled sweep. Its runs take 4 ps steps where the whole bench at 2 and at 4 ps gave the
same figures at tt (overlap 65.6 and 63.6 %, span 1.671 to 1.716 and 1.666 to 1.722 steps, duty 46.60
and 46.64 %, the same K_VCO and pushing). The 7 GHz tune sweep, which sets K_VCO and the pushing point,
stays at 2 ps, because at 4 ps it moved the pushing from −0.110 to −0.074 MHz/mV.

At ff most runs stop at 4 ps with a time step too small on the ring's fastest edges (8 of 10 decks
tried), so a run that stops moves the rest of the bench to 3 ps and then 2 ps, and the bench prints the
step it ended at. Sources that drive only gates in the band and tune sweeps are written as a current
into 1 Ω, because a voltage source there made the time step collapse even at 2 ps.

One figure moved the wrong way. At tt the widest span reads 1.722 steps at band 29, where the
long-settled sweep reads 1.687 and the old bench read 1.691. The passes at 0.15 and 0.50 V are about
60 ns apart, and the points of one band differ by 1 to 2 MHz between passes with no cause found; the
bias block's slow recovery after the ring's start (failure note on the closed run following the
reference after the ring's start) is a candidate that was not tested here. Band 29's step is about
88 MHz, so that is enough to move its span by about 0.03. The span row's limit of 2.0 steps leaves
0.28 steps of margin.

Shown by the oscillator bench at tt, ss and ff before and after the change, the whole bench at 2 ps at
tt, and sweeps with long settling at bands 29, 47 and 48, on the working tree of the commit that holds
this note.
