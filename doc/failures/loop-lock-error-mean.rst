Lock error measured against the mean of a drifting tail
=======================================================

The first loop bench took the lock point as the mean phase error over the last 25 reference cycles and
reported the largest deviation from it. With every block on transistors the phase error overshoots to
about −3 ps while the pump slews, and the integrating path then pulls it back slowly, so the settled
part still drifts by about 1 ps. Measured against its own mean, a drift shows only half of itself: the
full transistor run at tt read 0.62 ps where the drift covered 1.04 ps.

The lock point is now the mean of the last four errors, the end of the run, and the lock error is the
largest deviation from it over the settled part, so the whole of a drift counts. The measurement test
``test_settled_error_sees_the_whole_of_a_drift`` holds this. The run is not lengthened to let the tail
decay further, because the closed transistor run would then pass 30 minutes a corner.

Shown by ``make bringup BEH=none`` (step 8 of the bring-up) at tt.
