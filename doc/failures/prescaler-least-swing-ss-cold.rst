prescaler: no division from the least ILFD swing at the top frequency, ss_cold
===============================================================================

At ss_cold (ss, 1.14 V, -40 C, wcs passives) the prescaler did not divide by 16 at 3.36 GHz from
0.22 V a side. That point pairs the highest output frequency of the ILFD (array code 0, free
running, plus 50 MHz for its upper lock edge) with the least swing that it gives (array code 7).
At 3.36 GHz it divided from 0.26 V and above, and from 0.22 V it divided at 3.0 GHz but not at
3.1 GHz. It divided at its own hardest point at every other corner and crossing. Each array
code's own pair of frequency and swing divides at ss_cold, for example 3.36 GHz from 0.44 V
(code 0) and 2.8 GHz from 0.23 V (code 7). All runs are ``python3 -m pictil.spice
benches/prescaler.sp --corner ss_cold --param fin=FIN --param vin=VIN`` on the schematic.

Cause: The three inverters ahead of the first TSPC stage sit near their trip point, where at ss,
1.14 V and -40 C the devices have little overdrive. From 0.23 V their output, the clock of stage
1, swung only 0.14 to 1.09 V at 3.2 GHz, and stage 1 divided by 3 on some cycles.

Fix: Not mended. A fourth inverter in the clock path gave division at 3.2 GHz from 0.23 V but
still none at 3.36 GHz from 0.23 V, where the clock of stage 1 had a duty of 63 % and stage 1
still miscounted, so it was not kept. The miss stood in the crossing record and as
prescaler_ss_cold in signoff/pending while the ILFD core was schematic.

On the drawn core: The drawn and resized ilfd_core swings 0.269 V a side at ss_cold in its
weakest code (code 7, free running, capacitance-only extraction, commit 0d4ac40), so the hardest
point is now 3.36 GHz from 0.26 V, and the prescaler divides there. It does not divide at
3.36 GHz from 0.25, 0.24, 0.23 or 0.22 V, so the case is met with less than 20 mV of swing to
spare. The prescaler itself is unchanged, so an ILFD output weaker by 20 mV would miss again.
