Mixed loop deck stopped on a collapsed time step
================================================

The first mixed deck of the bring-up ran the transistor ring with every other block behavioural. It
stopped after 8 to 10 ns with "timestep too small" on the branch of a band-code source, whether the
band code moved or not. The same deck without the XSPICE bridges of the behavioural prescaler and
reference buffer ran through, so the cause was the bridges, whose presence forces the truncation
error tolerance down to 1 for the whole circuit, together with the ring's fast edges. A second fault
hid behind it: started from its operating point, the transistor ring sat at its balanced point, and
the initial time point failed on ``n1``.

The bring-up order was changed so that the prescaler and the reference buffer went to transistors
first, which removed the last XSPICE element before the ring was swapped. The behavioural reference
buffer now uses ideal delay lines and no bridges. Every loop deck ramps the supply from zero in
200 ps and starts with ``uic``, as a power-up does, which also starts the ring.

Shown by ``benches/bringup.sh`` with only the ring on transistors, at tt.
