coldstart: no run closed the loop with the reference lagging at tt and ss
==========================================================================

Once the drawn ILFD core was in the loop, the coldstart bench stopped at tt and ss with "no run
closed the loop with the reference on the other side". Every run locked at 36.58 µs with one
calibration try, and no run raised cal_fail or no_lock. At tt the first run (start angle 1.7593)
closed with the reference leading by 1231 ps, the run aimed a quarter period on the other side
(4.8770) led by 1176 ps, and the run aimed again from that one (1.6428) led by 1321 ps. At ss the
runs closed at +437, -860, -1636 and -863 ps, so no aimed run landed on the side it was aimed at.

Cause: The start angle moves the feedback edges against the count windows of the band search as well
as at closing. At tt bands 13 and 14 are near a tie in the bracket count, and from an angle between
3.93 and 4.09 the search keeps band 14 instead of 13. A scan of 24 angles on the model fitted at tt
(runs to 30 µs) gave closure errors from +2405 to -460 ps on the band 13 path (angles 0.26 to 3.93)
and from +1719 to +287 ps on the band 14 path (4.19 to 6.02). Near angle 0 the band 13 path closes
about half a period out (-2336 ps at 0), and no angle gives a quarter-period lag. At ss every run
kept band 7 and array code 1, but the runs took band 6 or band 8 as the bracketing band, which
changes the phase that builds up before the loop closes. The bench aimed each run as if the angle
moved the closing edge alone.

Fix: A second run that misses its side is aimed again from the first run, a sixteenth and then a
thirty-second of a period past zero, where the search more often takes the first run's path, and a
run already made on the other side serves as the second. At tt the run aimed a sixteenth past zero
(3.6989) closed with the reference lagging by 277 ps, and at ss the rerun of the first run lagged by
860 ps next to the first run's 437 ps lead. Lock time, lock and settling rules are unchanged, and
the bench still fails when no run reaches the other side or a run does not lock.
