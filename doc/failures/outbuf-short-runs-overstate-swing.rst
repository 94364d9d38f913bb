outbuf testbench: short runs overstated the swing
=================================================

Runs of 12 cycles read the swing about 13 % high.

Cause: The 10 kohm bias resistors with 0.2 to 0.5 pF coupling capacitors take about 5 ns to settle.

Fix: The testbench runs 64 cycles and fails when the output level moves more than 2 mV between its last two windows.
