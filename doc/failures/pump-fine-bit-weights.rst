Pump low trim bits too heavy on scaled mirrors
==============================================

The first 8-bit pump took bits 0 to 2 from a second set of mirrors that ran at an eighth of the bank's current per fin, so that each of those bits could be built from whole 40n fins. On the sink side a one-fin fold from ``d2`` fed an eight-fin diode, and on the source side a one-fin copy of ``d1`` went through an NMOS pair into an eight-fin PMOS diode. At the lower current density the diodes sit 40 to 70 mV nearer their rail than the main mirror nodes, so every copy in the chain sees a larger drain voltage than its diode, and drain-induced barrier lowering adds current at each step. The source chain came out 35% heavy at tt and 47% at ss (its NMOS copy alone 13% to 23%), the sink chain 4% to 7%. Together the three bits weighed about 16% too much at tt and ff, and code 72 gave less transconductance than code 71 (a step of -0.09 of a code at tt and -0.13 at ff).

Bits 0 to 2 are now single one-fin devices on the main mirror gates (``d1`` and ``n3``), lengthened to 86n, 182n and 374n so that they carry half, a quarter and an eighth of a 40n unit. Against bit 3 their weights stay within -1.6% and +3.0% over the three corners and over outputs from 0.15 to 0.50 V, and the largest step at codes 64 and above, computed from those weights, is 1.57% at tt, 1.60% at ss and 1.57% at ff. Series stacks of 40n units were also simulated on their own, and they came out 2% to 16% off their nominal fraction because the stacked devices lose the drain-induced barrier lowering of a single unit.

The failure showed in benches/pump_tb.sp at the tt and ff corners.
