ilfd_core bench: time must rise strictly
========================================

On the extracted core the ilfd_core bench stopped with "time must rise strictly" in the walk run
at tt.

Cause: At an array code change ngspice cut the step below 1e-13 s and wrote the breakpoint's time
four times over. The six digits of wrdata printed eleven equal times, and twelve digits still
printed four.

Fix: The ILFD decks write twelve digits, and the bench script keeps the last row at a repeated time.
Time that falls back still fails.
