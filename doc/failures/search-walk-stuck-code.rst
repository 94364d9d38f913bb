search: the walk kept reading on a code that did not lock
==========================================================

In a scratch Icarus testbench of the first cut of the new search, with each array code's
free-running frequency and lock range from the ilfd_codes survey at ss and the divider moved
100 MHz against the VCO, every walk read after read 2 judged its band fast, down to band 11,
146 MHz slow, with the same array code.

Cause: Read 2 was taken on code 1, which did not lock band 7 there, so its count lay between the
band and code 1's own rate. The walk took each next read's estimate from the read before, which
was pulled towards code 1, so the nearest code stayed code 1 and every read was pulled the same
way.

Fix: The walk moves its estimate by one band step (2.5 units) a read instead of taking it from
the read, so the estimate leaves a code that does not lock, and the calibration reference is the
average of the last pair (one moved by a band step), held within half a step of 6.4 GHz. With the
fix the walk took code 2 on band 8 and ended on band 7, the band nearest 6.4 GHz. These were made
before the RTL was first committed (commit 2db1f17). The logic bench's case search_code_unlocked
now holds reads on codes that do not lock.
