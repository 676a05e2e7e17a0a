Supply pushing above 2 MHz/mV
=============================

Cause
-----

The ring runs from a PMOS header that mirrors the 20 uA bias and drops about 0.14 V at tt. The
frequency of a starved ring follows the header current, and at that drop the header is barely
saturated, so its current rises by about 2.8% for 20 mV of supply. The ring testbench measures
K_push of 7.8, 8.7 and 3.6 MHz/mV at tt, ss and ff (code 36, vtune 0.325 V, supply stepped by 10 mV
each way, header fed from an ideal 20 uA sink), and the oscillator bench, with the bias block in the
deck, 9.6, 12.1 and 6.6 MHz/mV near 7 GHz (its tt, ss and ff runs on commit 0f3975e), against a
target of 2 MHz/mV.

Neither a longer header (80 nm and 160 nm) nor a lower current density (down to 0.3 uA a fin)
brought it below 5.5 MHz/mV, since the ASAP7 cards give the header almost the same output
conductance at any length. The body terminal of the ring's PMOS has no measurable effect. Taking the
bank switches from ``vdd`` instead of ``vring`` halves K_push at code 36, but the correction then
follows the band code. A header drop of 0.19 V gives 4.6 MHz/mV.

Regulated rail
--------------

A rail regulator replaces the header in a candidate ring: a 128-fin lvt PMOS pass device, a
five-transistor error amplifier with a 96-fin slvt input pair on a 240 uA tail, and a feedback
divider with capacitors of the same time constants. It compares the divided rail with ``vstab``,
a 0.35 V reference of the bias block, and the mirror load makes the pass device's gate follow
``vdd``. Each attempt ran on the ring testbench with ``vstab`` from a source.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result (tt, ss, ff)
   * - 1
     - 64-fin pass device, 40 uA tail, 2 pF and 240 ohm on the rail, rail at 0.50 V
     - K_push 0.16, 0.36, 0.11 MHz/mV. Phase margin 49, 64, 45 degrees.
   * - 2
     - 3 pF and 120 ohm
     - Phase margin 69, 86, 64 degrees. Regulates at ss with the supply 10 mV low (0.158 V drop).
   * - 3
     - 128-fin pass device
     - K_push 0.05, 0.12, 0.05 MHz/mV. The divider's resistors put 37 nV/rtHz on the rail, about 4
       to 5 ps rms of jitter.
   * - 4
     - Amplifier six times wider (240 uA tail), divider capacitors, 60 fF from the gate to
       ``vdd``, 3 pF and 80 ohm
     - K_push 0.00, 0.15, 0.00 MHz/mV. Phase margin 56, 61, 54 degrees. Amplifier noise about
       7 nV/rtHz, 0.8 to 1.2 ps rms.
   * - 5
     - Rail raised to 0.56 V (code 63 reached only 7.07 GHz at ss on 0.50 V)
     - K_push 0.08, 0.82, 0.04 MHz/mV. Code 63 at 0.50 V gives 10.64, 8.55 and 13.50 GHz. At ss with
       the supply at 0.655 V the rail holds 0.559 V at a 0.096 V drop.

Attempt 5 was then tried in the whole deck with the candidate bias block's ``vstab``. The ring
did not oscillate in the first 2 ns of any deck of the model and oscillator benches, because every
deck started from a 200 ps supply ramp and the reference settles 0.2 to 0.3 us after it. Started
from the operating point instead (ring node ``n2`` held low through it, 1 Gohm from every node to
ground so that the floating hold nodes converge), the decks ran, but with two new faults. At ff the
fine path went flat at the top (code 0 gave 5.257 GHz at both 0.43 and 0.50 V), because the rail
now sits at 0.56 V where the header had left it at 0.538 V, and the ring table is no longer
monotonic. At tt and ss the operating point converged only by source stepping after singular
matrices in the bank devices. The slow corner needs the rail at 0.55 V or more to reach 8 GHz, and
the fast corner a lower one for its fine path, so a fixed rail needs the fine path redesigned with
it. Two further risks stand with the rail: each 15 mV offset of an input device moves the rail by
about 20 mV, about 36 mV sigma over the amplifier, and the amplifier's noise reaches the jitter
budget.

Not fixed. The header stays in the design, and ``repair-ring-rail`` stays on the pending list.

The attempts ran on a copy of the ring testbench with a ``vstab`` source and the rail's figures
printed, and the whole-deck trial on the model and oscillator benches of a copy of the repository
with the candidate blocks. Neither is kept while the rail is not in the design.

In the design
-------------

The bias block of the revised plan now regulates the ring's rail from its threshold-gap reference,
with a pass device of 384 slvt fins and an error amplifier of repeated units, and the ring was resized
for that rail and its fine path redesigned with it (failure notes 'Bias block with a threshold-gap
reference and regulated rails' and 'Fine path not linear'). Every deck starts from the operating
point with the bias settled (failure note 'Decks started from the operating point did not
converge'). The oscillator bench's K_push with the bias block in the deck is given in the datasheet,
under 0.3 MHz/mV at every corner.
