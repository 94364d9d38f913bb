vco: the enable run's final window came before a slow restart
==============================================================

CI on commit 332cd72 failed the bank bit 4 fault's check, because the vco bench stopped at ss in
the fault's copy with "the oscillation is not settled in the final window".

Cause: The enable run had been shortened to 35 ns after vco_en's rise to save CPU time, and
on_ns is measured against the last 10 ns of the run. In the fault's copy the search takes band 18
at ss, where the restart took 31.3 ns in the CI run before (commit 7d9155f, 50 ns on), so the
final window fell inside the restart. The healthy design's lock band at ss restarts in 20.8 ns.

Fix: The run is 50 ns on again, which leaves at least 9 ns of settled run after the slowest
restart seen, and keeps 10 ns off, which the off time (2.2 ns) and the off current's 5 ns mean
need (commit 16eea38).
