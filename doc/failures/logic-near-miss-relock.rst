logic: a VCO a little short of 6.4 GHz locks and loses lock for ever
=====================================================================

With the logic of commit 4fca47e in the Icarus testbench, and the fastest band parked 12 MHz
short of 6.4 GHz, lock rose nine times in 400 us and no_lock never came.

Cause: The lock test judges 768 cycles from the end of the closing, about 16 MHz of resolution,
so a loop 8 to 16 MHz short passes it and only the LOCKED watch sees the drift. Each lock cleared
the restart count, and a loss of lock in LOCKED was not counted as a restart, so the count of
LOCKING time-outs never reached three.

Fix: A loss of lock counts as a restart, and the count clears only after 65,536 cycles of
LOCKED (655 us). In the logic bench's closed loop (case vco_near_miss, VCO 11.5 MHz short) lock
then rose three times and no_lock came 149.1 us after reset. The Icarus case restart_count_hold
shows that a long hold still clears the count.

Commands: as in the note on short reference gaps, ``vvp -n tb.vvp +group=repairs`` (case
vco_near_miss) for the logic before the fix, and ``signoff sim signoff/pictil.toml logic`` for
the closed loop after it.
