pfd: 25 ps between the phase flops' clocks
==========================================

The two phase flops were clocked about 25 ps apart.

Cause: fb carried three flop clock pins against one on ref.

Fix: The guard flops are clocked through a buffer, and ref carries a matching dummy buffer (8 ps at tt, 1.7 ps at ff).
