ilfd_core layout: unequal wiring on the two sides of the primary
================================================================

The first extraction gave gn 6.7 fF to dn but 2.5 fF to dp, dn 8.2 fF to sp but dp 3.0 fF to sn, and
dn 2.4 fF more to ground than dp.

Cause: Full-width bars put a different neighbour beside each net of a pair, and the fixed capacitor
had its bottom plate on dn alone.

Fix: The drain, source and pair gate bars exchange heights at the axis, so each half of the core row
is the mirror of the other, and the gate bars are spread to gaps of 1.0 and 1.2 um. The fixed
capacitor is two halves with opposite plates. dp and dn now load within 0.1 fF of each other, and
sp and sn too. gn keeps about 2 fF more than gp (11.5 against 9.4 fF), mostly from its gate fingers
and stubs, which run beside the pair gates.
