Ring's device noise rising above its white level
================================================

Once the kick plan was fixed, the ring source at ss and 6 GHz stopped at the device noise with "the
noise density falls more than 2% below its white level at a lower frequency". The white level was read
at the top of the held nodes' ``.noise`` sweep (1 GHz). The ring source ran on its own at the model bench's
N = 24 state on the netlists of commit a9fe47a.

Cause
-----

The present ring couples its varactors to the nodes through 30 fF capacitors fed from ``vtune`` by
10 kΩ, and switches its bank capacitors with series transistors. Both reach the held nodes through
capacitors, so their noise current rises with frequency up to their RC corners. At one held point of
``n1`` the density was 7.7% lower at 60 MHz than at 1 GHz, almost all from the varactor feed resistor
of ``n1`` (corner near 400 MHz), and 22% higher at 10 GHz than at 1 GHz, from the bank switches. The
1 GHz point was therefore neither the floor of the density nor its level at the ring frequency.

Fix
---

The sweep now runs to 20 GHz, and each bias point's white density is read at the ring frequency, where
the ISF's first harmonic takes it. The flicker is the excess over the lowest point of the density below
the ring frequency, and a density that falls more than 2% towards the ring frequency still fails. This
counts the high-passed sources through Γdc as well, which overstates them by a few percent of their
small share. The model bench at ss then ran the ring source at both channels.
