Sampler track bandwidth limited the detector gain
=================================================

The first sampling switch was an lvt transmission gate of two fins per side into a 4 fF hold capacitor. Near the sampling point both devices have little more than 0.1 V of overdrive, so the gate resistance with the hold capacitor filtered the 8 GHz waveform. The isolation inverter output slewed at 39 to 45 mV/ps through vref, but the hold node reached only 11 to 13 mV/ps, which is a detector gain of 0.24 V/rad against the 0.5 V/rad that the loop is built on.

The switch and its dummy now use slvt devices of four fins per side, and the hold capacitor is 3 fF. The hold node then follows the inverter within its own edge rate, and the measured gain at the sampling point is 0.46 V/rad on the rising crossing and 0.56 V/rad on the falling one at the typical corner. Making the switch wider did not help further, since the inverter (fixed at four fins to match the bias replica) then sets the edge.

The failure showed in an early version of benches/sspd_tb.sp at the tt corner.
