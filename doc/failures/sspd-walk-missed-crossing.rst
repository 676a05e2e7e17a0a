Sampler testbench printing a zero gain at ff and 8 GHz
======================================================

The sampler testbench (``benches/sspd_tb.sp``) at ff printed ``kpd_8g_v_per_rad = 0`` in the crossing
run of commit b3fa92b (``make crossings JOBS=2``), with ``k_lock = -1`` on the 8 GHz band. The crossing
table counted it as a miss of K_PD, and the droop, lock error, charge, phase-step and spur figures of
the same run were taken at a hold edge placed from ``k_lock = -1``, not at the lock phase.

Cause
-----

The sampling phase walks once over the ring cycle, and the search for the falling crossing of the held
voltage through ``vref`` looks only between the second and the last sample of the walk. On that band
at ff the walk began just past the falling crossing, so the search found none and kept its starting
values, a slope of 0 and ``k_lock = -1``, which the deck printed as a gain of zero.

Fix
---

A band whose walk finds no falling crossing now prints an error line, and its K_PD and switch gain
are printed as nan, as are the 8 GHz figures at the lock phase when that band has none. The crossing
table's reader and the detector-gain table's fit both refuse a figure that is not a finite number, so
the run reads as unread rather than as a gain of zero. The testbench was run again at tt and ff on the
working tree after this change (``CORNERS=tt DECKS=sspd benches/crossings.sh``, and the same at ff).
At tt every figure was as before, and at ff the 8 GHz gain and the lock-phase figures printed nan
beside the two error lines. The walk itself is unchanged, so K_PD at ff and 8 GHz stays unread.
Starting the walk earlier or wrapping the search round the cycle would read it.
