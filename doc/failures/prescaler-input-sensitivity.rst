prescaler: input sensitivity above 0.45 V at ss
===============================================

The smallest input that still divided at ss was above 0.45 V.

Cause: With two inverters a 0.2 V input gave only 0.15 to 0.85 V at the first stage's clock.

Fix: A third inverter in the clock path gives full edges down to 0.1 V at ss.
