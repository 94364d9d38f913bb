noise testbench: the tail's mean sensitivity from eight kicks did not repeat
============================================================================

Two runs that differed in the ILFD's start and the time of the first kick gave the tail ISF a mean of 0.0145 and -0.0011 (normalised to the tank's peak charge), and the bias's share through the VCO 0.081 and 0.007 ps.

Cause: The bias and the tail's own mirror are slow noise, which reaches the phase through the tail ISF's mean alone. That mean is a few percent of the ISF's swing over the cycle (about 0.09), within the error of eight kicks at a 1.5 ps step.

Fix: After the kicks, a step of 50 uA out of the tail of the kicked copy leaves a phase ramp against the unkicked copy, and its slope from the 10th cycle on gives the mean (frequency pushing, -2.65 MHz per mA of pair current at tt). The kicks keep the ISF's shape about its mean. The bias's share through the VCO is 0.040 ps.
