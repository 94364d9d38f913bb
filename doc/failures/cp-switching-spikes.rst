cp: current spikes and 40 to 60 ps of static offset
===================================================

The pump showed spikes of -470 and +200 uA and a static phase offset of 40 to 60 ps.

Cause: NAND against NOR gate skew, and moments where both switches of a side were off.

Fix: Make-before-break steering, INV_4 drivers and a trimmed NOR, which bring the offset near 0 ps at tt.
