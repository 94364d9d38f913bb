ilfd_core: coverage marginal at ss and ff
=========================================

The union of array codes barely covered 6.25 to 6.55 GHz at ss and ff.

Cause: The tank moves about 4 % either way over corners.

Fix: Array capacitors 1.25 times larger and less fixed capacitance, for 18 % of tuning at tt.
