Pump trim bits left floating nodes
==================================

The first pump switched each trim bit with a device in series with the source of its output transistor. With a bit off, the node between the switch and the output transistor was held only by the leakage of two off devices. At the fast corner (-40 C) that leakage is so small that the node has almost no conductance, and the operating point failed to converge for most values of vs - vref, in both the DC sweep and the transient start. The least significant bit, drawn as a stack of two devices, had the same kind of node between them.

The bits now switch the mirror gates instead. A pass device connects the gate of each output transistor to its mirror node when the bit is set, and a pull device ties the gate to its own rail when it is clear, so every node has a DC path in both states. The output transistors sit directly on the rails, which also removes the switch drop from the output headroom. The least significant bit of that 6-bit pump became one device at twice the bank length (80n), which gave 0.51 to 0.56 of a 40n unit over the corners.

The failure showed in benches/pump_tb.sp at the ff corner.
