ilfd_core layout: extraction pulled every array code down
=========================================================

On the first extracted core the free-running input frequency fell by 186 to 323 MHz across the array
codes at tt, and the ilfd_core bench's cover margin fell from 378 to 34 MHz.

Cause: The drawn wiring adds far more than the 5 fF a side of estimated wire load: the dp and dn
bars, the drain strips that climb past them, the TopMetal1 columns and the bottom plates add about
45 fF to each end of the primary, much of it to the other end and to the secondary.

Fix: The fixed capacitor halves go from 10.08 to 9.55 um and the array capacitors from 6.14, 8.68
and 12.27 um to 6.1, 8.7 and 12.42 um. Every code then runs free within 4 MHz of where the
schematic with estimated wire loads ran at tt. The halves later went to 9.6 um (see the note on
the band lock margin at ss).
