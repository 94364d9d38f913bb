ilfd: calibration keeps an array code that holds only part of the lock band at ff
==================================================================================

With the drawn ilfd_core returned to the loop, the transistor loop at ff counted 4 VCO cycles
wrong over its ten cycles and gave correction_sign -1. The phase error climbed from the 200 ps
step to 509 ps in steps of about 80 ps every second cycle
(``signoff sim signoff/pictil.toml loop --corner ff``, extracted core, the rest on the
schematic). The ILFD slipped while the VCO rose after the step.

We measured the codes about the mapped one (band / 4) against the lock band at the VCO's least
swing, with ``python3 python/pictil/ilfd_codes.py --band B --codes ...`` run on the netlists that
``signoff sim signoff/pictil.toml ilfd`` had extracted (lock edges by the ilfd bench's ramp and
decision runs). "Starts" means that the code acquires lock within 14 ns of a start at the band's
vmid frequency, which is what calibration's count needs. Frequencies are of the VCO in GHz.

====== ==== ======================= ==== ============== ====== ============
Corner Band Band at 0 V, vmid, vdd  Code Lock range     Starts Margin (MHz)
====== ==== ======================= ==== ============== ====== ============
tt     13   6.332, 6.410, 6.495     1    6.477 to 6.736 no     -144.7
tt     13   6.332, 6.410, 6.495     2    6.296 to 6.576 yes    36.7
tt     13   6.332, 6.410, 6.495     3    6.147 to 6.443 yes    -52.2
tt     13   6.332, 6.410, 6.495     4    5.987 to 6.289 no     -206.2
ss     7    6.308, 6.392, 6.467     0    6.469 to 6.657 no     -161.5
ss     7    6.308, 6.392, 6.467     1    6.299 to 6.501 yes    8.6
ss     7    6.308, 6.392, 6.467     2    6.119 to 6.336 no     -131.0
ff     21   6.346, 6.409, 6.507     3    6.393 to 6.677 no     -47.7
ff     21   6.346, 6.409, 6.507     4    6.212 to 6.522 yes    15.3
ff     21   6.346, 6.409, 6.507     5    6.089 to 6.404 yes    -103.2
ff     21   6.346, 6.409, 6.507     6    5.969 to 6.288 no     -218.9
====== ==== ======================= ==== ============== ====== ============

Code 5 at ff was measured from 6.28 GHz, since from vmid, which lies at its upper edge, the
decisions read that edge as 6.409 GHz. Code 3 at ff holds lock down to 6.393 GHz but does not
acquire it at 6.409 GHz.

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

Fix: Calibration now tries the code below the mapped one first, then the mapped code, then the
one above (rtl/pictil_ctrl.sv, and the same order in the model's fit and the loop bench). It keeps
codes 2, 1 and 4 at tt, ss and ff, which hold their bands by 36.7, 8.6 and 15.3 MHz on the
extraction. At ss code 0 fails its count first, which costs one try. The model's probe now starts
its ramps 5 MHz either side of 6.4 GHz, and on the extraction it gives code 4 at ff 6.218 to
6.522 GHz (``signoff sim signoff/pictil.toml model --corner ff``). With both in, the ten-cycle
transistor loop on the extracted core counted 0 cycles wrong with correction_sign 1 at ss and ff
(``signoff sim signoff/pictil.toml loop --corner ss`` and ``--corner ff``), and the model's cold
start locked within 39.9 us at tt, ss and ff with the reference leading and lagging.

The check is still made at 6.4 GHz alone. Which code it keeps depends on where the codes' ranges
lie against the band at each corner, and a code whose range ends inside the band would still be
kept if it came first. Checking lock at both ends of the band before a code is kept (a precharge
to either rail and two more counts a try, about 56 us cold start at worst) is the complete fix,
and it is not built.
