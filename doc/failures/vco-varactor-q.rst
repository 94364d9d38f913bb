vco: varactor Q of about 3.5
============================

The tank swing collapsed.

Cause: The rfmode=1 model puts a fixed gate resistance on each instance, and it does not fall with ng.

Fix: The varactor is 36 single-finger devices (m on the kit device) at L 0.13, with Q of 38 or more at 6.4 GHz.
