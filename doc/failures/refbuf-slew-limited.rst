refbuf: input inverter slew-limited
===================================

The buffer's delay was 490 ps.

Cause: The first input inverter (L 0.3, 25 uA) was slew-limited.

Fix: 2u/7u at L 0.2 (300 ps at tt).
