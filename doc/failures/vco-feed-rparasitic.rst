vco: signoff refused the kit's Rparasitic
=========================================

Every bench that holds the VCO gave no value under signoff.

Cause: The feed lines from the tank to the coil ports used the kit's Rparasitic, which signoff does not take as a kit subcircuit.

Fix: A kit rsil strap (w 40 um, l 0.5 um, about 0.31 ohm) stands for the route resistance.
