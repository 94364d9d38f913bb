spur testbench: whole deck run again when its last cycles missed the zero
=========================================================================

At ff the spur bench ran its deck twice (three times in a CI run), because the last measured
cycles of the first run lay more than 1 ps from the zero-charge skew. Six of the ten mismatch
samples needed a third skew within their run.

Cause: The deck summed each cycle's charge with meas integ, which switches to Simpson's rule on
runs of equal time steps and was up to 0.35 fC a cycle away from the trapezoid integral that the
bench takes (about 1 ps of skew at the pump's gain). The deck's own check then passed or moved
once where the bench's check failed, and a failed check cost a whole new run. The second skew
was also placed with the reference buffer's drift rate since the hold carried over, which falls
too fast in those cycles and put the skew 1.0 to 1.6 ps above the one asked for. Where that
brought it within 1.5 ps of the zero, the line was too short and the deck moved away and back.

Fix: The deck takes the trapezoid integral over the bench's window, checks the last cycles
against the least-squares line through every measured cycle as the bench does, and moves on to
that line's zero up to three more times within the run. The second skew is placed once more
after its first cycle, and the search starts from 0.33 fC/ps. All three corners and all ten
samples now finish in one run with two skews (schematic, signoff sim spur at tt, ss and ff and
at tt with ten samples).
