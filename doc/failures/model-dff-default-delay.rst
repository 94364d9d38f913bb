stand-in loop: up and dn pulses of 1.15 ns
==========================================

The XSPICE PFD gave up and dn pulses of about 1.15 ns.

Cause: d_dff's rise_delay and fall_delay default to 1 ns and add to the clock, set and reset delays.

Fix: All five delays are set (1 ps each), and the up pulse in lock is 150 ps.
