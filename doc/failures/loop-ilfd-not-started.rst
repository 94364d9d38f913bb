loop testbench: fb never toggled
================================

In the first whole-loop run the prescaler output stayed low.

Cause: The ILFD never started, for the reason in the ilfd_core note, because the loop deck gave it no imbalance.

Fix: The loop deck starts the ILFD primary with a 20 mV imbalance, as it does the VCO tank.
