logic: a short reference gap restarts the whole search
======================================================

With the logic of commit 4fca47e in the Icarus testbench around its ideal loop, a reference gap
of 3 to 10 clk cycles in LOCKED dropped lock and started a full band search with ref_lost low,
and a gap of 14 did so once in the sweep below. In LOCKING gaps of 2 to 10 cycles left no lock
15 us later, and in the search and calibration they did not restart the search. Three
one-cycle gaps 10, 84 and 88 us into LOCKED also restarted the search. Gaps of 20 and 32 cycles
took the detector's path and resumed as they should.

Cause: The detector waits 16 fbclk cycles after the last toggle it saw, so it misses a shorter
gap. The Gray count still carries every fbclk edge of the gap, so each missed clk cycle adds one
count to the cumulative error. From 3 missed cycles the LOCKED test (beyond +-2) fails, and the
error was never cleared while the loop stayed closed, so one-cycle gaps, each tolerated alone,
added up to the same loss at any spacing.

Fix: A count delta of 3 or more in one clk cycle, which two running 100 MHz clocks cannot give,
is taken as a loss of the reference and goes through the detector's loss path, including the
sticky ref_lost bit. LOCKED clears the error on entry and at the end of every 8192-cycle window,
so only more than 2 counts in one window (2.3 MHz) drop lock. The same testbench then passes
every gap of 1 to 32 cycles in the four states, and the logic bench's closed-loop gap cases pass
(pictil_ctrl, section Results).

Commands: ``iverilog -g2012 -o tb.vvp OLD.sv tests/logic/tb_pictil_ctrl.sv`` with the RTL of
4fca47e as OLD.sv, then ``vvp -n tb.vvp +group=sweep`` and ``vvp -n tb.vvp +group=repairs``
(cases gap_sweep_* and tolerated_gaps_locked).
