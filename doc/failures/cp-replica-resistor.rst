cp: pump 50 % high in the DC testbench
======================================

The pump delivered 50 % above its code in the DC testbench.

Cause: The first replica was loaded by a resistor to the dump node, which collapses when one side is held on.

Fix: No resistor. The amplifier feeds the diode-connected PMOS reference, and 0.2 pF on the replica node sets the dominant pole.
