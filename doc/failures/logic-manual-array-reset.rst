logic: a manual array code reset to 3 broke the precharge-loss case
===================================================================

CI on commit 7d9155f failed one logic bench case, ref_lost_precharge ("no lock after the
return, states [3]"), and with it the calibration fault's check, since the case failed without
the fault too.

Cause: The case sets CTRL.manual without writing BAND or ARRAY, so the loop runs on the manual
codes' reset values, band 16 and array code 4, on the model at its nominal values. Commit 6fab282
had moved the manual array code's reset to 3 to match the code in use after reset. Array code 3
does not lock band 16 at 6.4 GHz in that model, so LOCKING timed out.

Fix: The manual code resets to 4 again, and the sequence's own code still starts at 3 (commits
005ef48 and 2665582). The register tables give the read-back value after reset (3) and
say that the manual code resets to 4. The logic bench passed all 30 cases on the fixed tree
(``signoff sim signoff/pictil.toml logic --corner tt -j 2``).
