ilfd: calibration keeps an array code that holds only part of the lock band at ff
==================================================================================

With the drawn ilfd_core returned to the loop, the transistor loop at ff counted 4 VCO cycles
wrong over its ten cycles and gave correction_sign -1. The phase error climbed from the 200 ps
step to 509 ps in steps of about 80 ps every second cycle
(``signoff sim signoff/pictil.toml loop --corner ff``, extracted core, the rest on the
schematic). The ILFD slipped while the VCO rose after the step.

Cause: The ilfd bench's row ilfd_band_locked asks that some code lock the whole band nearest
6.4 GHz, and at ff that code is 4 (6.212 to 6.522 GHz against band 21's 6.346 to 6.507 GHz).
Calibration maps band 21 to code 5 and keeps it, because it locks at 6.4 GHz. On the extraction
the ilfd bench's dwell tests put code 5's upper edge at 6.404 GHz, 103 MHz short of the band's
top, so the rise of about 40 MHz that a 200 ps step gives at a 4.8 MHz bandwidth takes the VCO
past its edge. This is R12's case. At tt calibration keeps code 3, whose edge lies 52 MHz below
band 13's top, while code 2 holds the band. The model's probe read code 5's edge as 6.448 GHz,
because its upward ramp starts 40 MHz above 6.4 GHz, beyond the edge. On the schematic that probe
puts the edge 24 MHz below the band's top, and the ten-cycle loop held lock (clean-clone CI run of
commit 22242cd).

Fix: Not made yet. Trying the mapped code less one first keeps codes 2, 1 and 4 at tt, ss and
ff, which hold their bands by 36.7, 8.6 and 15.3 MHz on the extraction, in at most two tries, but
it still keeps the first code that locks at 6.4 GHz. Checking lock at both ends of the band
before a code is kept needs a precharge to either rail and two more counts a try. A wider lock
range alone would need about 1.65 times the injection. The model's probe must also start its
ramps inside the code's range. The drawn core
stays out of the loop's benches until one of them is in, and ilfd_core_layout and
ilfd_calibration_code stay in signoff/pending.
