Detector gain spread over corners
=================================

The sampler AC-couples ring node ``n1`` into a self-biased isolation inverter on ``vdd`` and samples
its output. The inverter slews into its own load at a rate set by the corner, not by the ring, so the
detector gain is 0.27, 0.48 and 0.83 V/rad at ss, tt and ff at 8 GHz, and falls as 1/f from channel
to channel. The trim sees only K_VCO, so the loop gain follows the sampler, and the bandwidth row
misses at every corner. The target is a detector gain within 4% of its typical value at every corner
from 6 to 8 GHz.

Attempts
--------

Both attempts sample ``n1`` itself through the switch, with the dummy on ``samp_b`` and ``vref``
from a self-biased inverter on the ring's rail (the ring stage's p/n ratio, 2 fins each, l = 40 nm).
They were run on the ring of the previous version with its rail held at 0.50 V by a source, and with
the prescaler, the output buffer and the pump as loads, at 6, 7 and 8 GHz where the ring reached
them. The gain is the held voltage's slope against sampling phase where it crosses ``vref``.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Change
     - Detector gain (V/rad)
   * - 1
     - Slvt transmission gate of 4 fins a side on ``n1``, 3 fF hold capacitor, dummy in antiphase
     - tt 0.59, 0.55, 0.49 at 5.85, 6.81, 7.88 GHz. The pump's gate sat on ``n1`` in track only, so
       the ring ran 0.2% slower while tracking, enough for a spur near −33 dBc.
   * - 2
     - 8 fins a side, two-inverter drivers on ``samp`` and ``samp_b`` for sharp switch edges, and a
       copy of the pump's input device on the dummy's hold node, so the ring sees the same load in
       track and hold (65 to 165 ppm)
     - tt 0.55 to 0.49, ss 0.43 to 0.42, ff 0.69 to 0.61 over the channels: 0.42 to 0.69, or −17% to
       +37% of the tt value, against 0.27 to 0.83 before.

Cause
-----

Most of the remaining spread is in the ring's own waveform. At a 0.50 V rail the lvt devices run
near threshold and the edge shape changes with the corner: the falling edge's own slope over ω is
0.36 at ss and 0.54 at ff. The switch adds a gain of 1.12 to 1.28 on the falling edge, because its
turn-off instant moves with the ring voltage and the track bandwidth cuts the slope more at higher
frequency. The rising edge of ``n1`` spreads less (0.24 to 0.32 V/rad, about ±14%), but the loop
would then need its polarity inverted and about twice the gain elsewhere.

Not fixed. The sampler of the previous version stays in the design, and ``repair-sspd-kpd`` stays
on the pending list. The next steps are a slew-limited replica stage loaded as a ring stage, or a
trim that measures the detector and pump gain as well as K_VCO. Attempt 2 also loads ``n1`` with
about 3.9 fF more than ``n2`` and ``n3``, which the ring would have to balance.

The attempts ran on a sampler testbench deck that is not kept in the repository, since neither
attempt is in the design.
