Pump output offset from short mirrors
=====================================

With every mirror at l=20n the pump delivered 0.29 uA of sink current at vs = vref with pulse high, an input-referred offset of about 21 mV. The mirror diodes run in weak inversion at 0.2 V or less across drain and source, while the output transistors see about 0.35 V, and at minimum length the drain-induced barrier lowering makes the current of each copy depend on that difference. The sink path passes through one more mirror than the source path, so the errors do not cancel.

The diodes, the fold mirror and the output banks now use l=40n. The systematic offset dropped to about 0.14 uA (10 mV input-referred) at the typical corner and stays between 8 and 14 mV over the corners. Longer devices (80n) gained only a few millivolts more while doubling the gate capacitance on the mirror nodes, so 40n was kept.

The failure showed in benches/pump_tb.sp at the tt corner.
