bias: bandgap amplifier input pair in triode
============================================

The bandgap showed 5 to 12 mV of offset and vbg moved 5 % over temperature.

Cause: A strong-inversion core mirror (9u/6u) pulled the core gate below the amplifier's input range.

Fix: A moderate-inversion 36u/4u mirror.
