Loop preset placed by a single move
===================================

The loop bench at ss stopped before its closed run with "the whole deck runs 0.214 MHz off 8 GHz at the
moved preset" in the run of ``.ci/run`` on a clean clone of commit d2fab1c, against a tolerance of
0.2 MHz (a tenth of the handover's 2 MHz).

Cause
-----

The preset comes from the reduced deck's tune sweep, and the whole deck's free run at it was 5.70 MHz
off 8 GHz at ss with the quiet bias block (0.9 to 2.3 MHz before). The bench moved the tune voltage
once, on the sweep's K_VCO of 0.700 GHz/V, and the 4% between that slope and the whole deck's left
0.214 MHz.

Fix
---

The preset is placed by up to three whole-deck free runs of 10 ns. Each run that is off by more than the
tolerance is followed by a move on the secant of the last two runs, or on the sweep's K_VCO where that
secant lies outside a factor of two of it, and a deck still off after two moves fails. A run already
within the tolerance costs nothing more. The tolerance is unchanged.
