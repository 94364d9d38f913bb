bias: bandgap core latched high
===============================

The core settled at vbg 1.17 V and 3.9 mA.

Cause: The amplifier tails were mirrored from the core, so a high start drove both amplifiers into triode and held them there.

Fix: The amplifier tails run from their own rppd-biased diode (10 uA).
