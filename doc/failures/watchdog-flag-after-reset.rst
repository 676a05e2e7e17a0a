Reference watchdog flagged after reset
======================================

The first watchdog counted f/16 edges from the moment the prescaler domain left reset. The reference
domain leaves reset two reference edges later, so its toggle had not yet started, and the watchdog
flagged a missing reference right after every reset. ``ref_lost`` was set, the pump gated, and the
first calibration held until the flag was released.

Each copy of the watchdog now counts only after it has seen a toggle. A reference that never
starts after reset is then not flagged, which the start-up does not need, because the sequence
itself runs on the reference clock.

Shown by the RTL's smoke test.
