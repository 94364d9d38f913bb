noise testbench: the pump read 0.53 ps with the overlap's share of its noise
============================================================================

With the pump's on-state noise scaled by the share of the period in which up and dn overlap (231.5 ps, 4.6 % at tt), the pump's share of the jitter estimate was 0.53 ps, above the 0.5 ps at which R19 shortens the detector's reset path.

Cause: From 1 to 30 MHz about three quarters of the pump's on-state noise is the thermal noise of the code-select transmission gates on the gates of the binary sources, limited to about 30 MHz by those gates' capacitance. Such noise is nearly constant over one 232 ps window, so the window keeps the square of its share, not the share. Scaling its PSD by the share counts it about 22 times over.

Fix: The budget passes the on-state noise through a rectangular window of the measured overlap, which keeps the share of white noise and its square of slow noise. The pump's share is 0.17 ps, and the share alone stays printed as pump_fraction_ps. The reset path stays as it is. Doubling the phase flops' qb pull-ups (xpuq and xpdq to 8 um) shortened the overlap to 197, 279 and 140 ps at tt, ss and ff (pfd bench at zero skew), but the pulse at ff then falls under the pfd bench's 150 ps, and the largest change that keeps 150 ps at ff would give about 211 ps at tt and still 0.51 ps by the share alone. Wider code-select gates would lower the pump's noise itself, which has not been tried.
