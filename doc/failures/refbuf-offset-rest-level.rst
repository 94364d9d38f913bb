refbuf: a weak offset would cost duty
=====================================

A weak pull-down at the input was the first idea for the rest level.

Cause: Its divider also scales the fed-back average output, which shifts the bias about 70 mV and costs about 11 % of duty at 0.4 Vpp (from the divider's ratio, and asin(0.07 / 0.2) / pi for the duty of a 0.4 Vpp sine, not simulated).

Fix: DC-only hysteresis from the second stage through 200 kohm, which gives no toggles and 49.5 to 49.8 % duty.
