ilfd_core layout: tail current 13 percent high with wide fingers
================================================================

After the tail went from 38 fingers of 1 um to 8 of 4.75 um, it carried 2.06 mA at tt against
1.82 mA.

Cause: The 1 um reference finger has a higher threshold than the wide tail fingers (narrow-width
effect), so the mirror no longer copies by width alone.

Fix: The tail is 34 um in 8 fingers of 4.25 um, which gives 1.82, 1.76 and 1.85 mA at tt, ss and
ff against 1.82, 1.78 and 1.84 mA before (at 0.5 V on the tail).
