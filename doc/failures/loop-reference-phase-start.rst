loop testbench: phase step landed at 1.06 ns
============================================

The first transistor loop run at tt counted right but started with 1.06 ns of phase error, not 200 ps, and the error grew for three cycles before it fell.

Cause: The reference sine was moved by its phase, so it started away from 0 V. The AC-coupled refbuf then started off its bias and its edges drifted by up to 100 ps a cycle for about 100 ns.

Fix: The reference is moved by a delay, so it starts from 0 V and refbuf starts at its own bias.
