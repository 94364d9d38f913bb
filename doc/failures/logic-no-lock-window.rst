logic: no_lock reachable only in a 0.8 MHz window
=================================================

With the count error cleared when the loop closes, a VCO parked short of 6.4 GHz passes calibration
at 456 cycles and fails LOCKING by 968 cycles, whatever the start phase, only for a shortfall of
13.2 to 14.0 MHz. Outside it the part ends in cal_fail, or locks and then loses lock. These counts
were worked out from the sequencer's window lengths in the RTL.

Cause: Acquisition after the close was inside both windows, and the two checks ended 456 and 968
cycles after the same zero.

Fix: The count error is cleared at the end of the 200 closing cycles, so that calibration judges
256 cycles and LOCKING the 768 that follow. A shortfall of 16.7 to 25 MHz then always ends in
no_lock.
