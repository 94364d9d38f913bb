vco: swing of 0.15 V at ss in band 31
=====================================

Band 31 at ss swung only 0.15 V a side.

Cause: The bank switches' on-resistance at 125 C loaded the tank.

Fix: Switches 3.75 times wider, with the capacitors and the fixed capacitor rescaled to keep the bands in place.
