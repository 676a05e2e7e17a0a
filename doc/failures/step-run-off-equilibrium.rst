Small-step run started off the loop's equilibrium
=================================================

The loop bench's second transistor run first started with both filter nodes at the C1 voltage that
the first run ended on, and with its first reference edge on the phase error that the first run
ended on. The transistor responses to the 3 ps step then drifted away from the model's after the
fifth edge and had not turned at the fifteenth, which gave a step error of 15.3%, 35.7% and 4.8% at
tt, ss and ff.

The first run ends on the slow tail of the type-II loop. Its phase error still creeps towards the
equilibrium with the R·C1 time constant, and the pump still delivers a mean current that holds
``vtune`` about 1 mV under C1 at tt. Started with ``vtune`` equal to C1 at the end phase, the second
run carried that current with it, so C1 fell by about 38 µV a reference cycle before the step, and the
drift that followed was taken as the step's response.

The second run now starts at the equilibrium that the first run's tail approaches. A straight line
through C1's change per cycle against the phase error, over the first run's last 25 cycles, gives
the error at which C1 stops moving (residuals under 0.1 µV), and both filter nodes take the mean
``vtune`` of the last cycle. From the same first runs, the step error fell to 2.5%, 8.2% and 3.9%.

The fit also shows how far the end of the first run still lies from the equilibrium: 0.84 ps at tt,
2.25 ps at ss and 0.14 ps at ff. The loop bench prints it as ``equilibrium_offset_ps``.

Shown by the loop bench at each corner (``signoff sim signoff/lovsa.toml loop --corner tt`` and the
same at ss and ff), the second run remade from the first run's saved waveform with each start.
