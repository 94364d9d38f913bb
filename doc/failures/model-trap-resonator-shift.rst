stand-in loop: trap shifts the resonator frequency
==================================================

The Verilog-A resonator ran 0.88 MHz low at a 1 ps step.

Cause: Trapezoidal integration shortens the simulated period of a resonator by about (w h)^2/12.

Fix: The stand-in runs at a 0.5 ps step (0.22 MHz).
