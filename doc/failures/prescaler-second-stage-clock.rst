prescaler: second stage failed at 4.6 GHz at ss
===============================================

Stage 2 stopped dividing at 4.6 GHz at ss.

Cause: Stage 1's output rises slower than it falls (duty 0.40) and sags to about 0.9 V near the limit.

Fix: A 1/2 um restoring inverter before stage 2 (4.8 GHz at ss).
