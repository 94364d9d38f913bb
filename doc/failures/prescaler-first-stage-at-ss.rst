prescaler: first TSPC stage had no margin at ss
===============================================

The first cut toggled only to 3.6 GHz at ss, which is the requirement with no margin.

Cause: A 1/2 um biased inverter into a 2/4 um driver gave only 0.6 Vpp at 4 GHz, so the first stage got a weak clock.

Fix: A 2/4 um biased inverter, a 100 fF coupling capacitor, a 3/6 um driver and a 2/4 um first stage (about 4.4 GHz at ss).
