ilfd: calibration keeps an array code that holds only part of the lock band at ff
==================================================================================

With the drawn ilfd_core returned to the loop, the transistor loop at ff counted 4 VCO cycles
wrong over its ten cycles and gave correction_sign -1. The phase error climbed from the 200 ps
step to 509 ps in steps of about 80 ps every second cycle
(``signoff sim signoff/pictil.toml loop --corner ff``, extracted core, the rest on the
schematic). The ILFD slipped while the VCO rose after the step.

Cause: The ilfd bench's row ilfd_band_locked asks that some code lock the whole band nearest
6.4 GHz, and at ff that code is 4 (6.212 to 6.522 GHz against band 21's 6.346 to 6.507 GHz).
Calibration maps band 21 to code 5 and keeps it, because it locks at 6.4 GHz. Code 5 locks only
6.084 to 6.448 GHz on the extraction, 59 MHz short of the band's top, so the rise of about 40 MHz
that a 200 ps step gives at a 4.8 MHz bandwidth takes the VCO past its edge. This is R12's case.
On the schematic code 5 ends at 6.482 GHz, 24 MHz short of the band's top, and the ten-cycle
loop held lock (clean-clone CI run of commit 22242cd). The layout's shift of every code 20 MHz
lower, made to hold ss, brought the edge within reach of the step.

Fix: Not made yet. Either calibration keeps the code that holds the whole band (it can try the
band's ends through the precharge, or take the mapped code less one where both lock), or the
array's map and step put the mapped code over the whole band at every corner. The drawn core
stays out of the loop's benches until one of them is in, and ilfd_core_layout and
ilfd_calibration_code stay in signoff/pending.
