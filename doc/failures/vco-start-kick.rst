vco testbench: frequency drifted 7 MHz after 2 ns
=================================================

The measured frequency still moved by 7 MHz after 2 ns.

Cause: A 200 uA start-up kick let the tank grow slowly.

Fix: A 3 mA, 40 ps kick, and counting from 1.6 ns over 20 periods (drift below 0.3 MHz).
