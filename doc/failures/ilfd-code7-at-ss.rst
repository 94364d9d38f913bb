ilfd_core: code 7 did not oscillate at ss
=========================================

With every array capacitor on at 125 C the divider had a loop gain below 1.

Cause: The cross pair was too small for the loaded tank.

Fix: Cross pair from 24u to 32u, at the cost of about 15 % of the lock range.
