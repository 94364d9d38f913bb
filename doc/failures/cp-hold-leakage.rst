cp: hold leakage 1.5 nA at ss
=============================

With hold high, 1.5 nA leaked into vctrl at ss.

Cause: Junction leakage of the PMOS switch drains on vctrl, which had 0.54 V across them.

Fix: Those switches sit in a well at the switch node, and the precharge PMOS is 1 um wide (0.36 nA).
