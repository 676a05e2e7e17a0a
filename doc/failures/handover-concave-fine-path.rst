Handover stalled on the concave fine path
=========================================

The first handover followed the plan: the linear estimate between the two trim points, then one
correction on the secant to the nearer trim point, and at most four counts. Run in the model on the
blocks measured at tt, a cold start at N = 32 reached band 46 with trim 109 and ended unreachable.
The fine path is strongly concave. At band 46, 0.178 V gives 7.868 GHz and 0.469 V gives 8.025 GHz,
and the slope falls from about 1.4 GHz/V at the bottom of the range to almost nothing at the top. The
linear estimate put code 372 at 8.024 GHz, the secant to the nearer trim point (code 426, where the
curve is flat) threw the next code to the bottom of the range (7.845 GHz), and the following
corrections crept back (codes 332 and 305) until the count limit.

The handover now keeps a bracket of the nearest points measured below and above the target and
places each next code by regula falsi with the Illinois rule, strictly inside the bracket, for at
most eight counts. The same cold start locks after 3 counts at N = 32, 4 at N = 28 and 5 at N = 24
(codes 374, 330, 284 at N = 32), at 7.6 to 9.9 µs. That misses the 7 µs of the cold start row until
the fine path is linearised, which is a repair of the ring.

Shown by the model runner on the tt parameter set written by the model bench, and by ``make
logic-smoke`` with a concave stand-in ring.
