ilfd_core layout: the drawn gate wiring narrowed the lock range
===============================================================

Once the codes ran free where they had on the schematic, the ilfd bench's band lock margin at tt
fell from 26.9 to 3.4 MHz, and array code 2 locked over 260 MHz of input against 299 MHz.

Cause: Each quad gate node carries 9 to 11 fF of drawn wiring, about 3 fF of it to dp and dn and
2 fF to the other gate node, against the 3 fF of estimated wire load. Ramp runs on the extracted
core showed 283 MHz for code 2 with this wiring and 328 MHz with the gate nodes' wiring left out,
so the gate wiring, not the tank, took the range. Moving the bottom plates of the injection
capacitors to the inputs and spreading the gate bars gained 2 MHz.

Fix: The injection capacitors go from 150 to 216 fF (12 um), which gives 307 MHz for code 2 against
310 MHz on the schematic with estimated wire loads.
