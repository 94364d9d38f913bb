logic: a manual-mode restart after a loss in the survey left the VCO off
========================================================================

The logic bench's Icarus case manual_survey_loss (manual mode set during SURVEY, then the
reference taken away and returned) reached LOCKING with vco_en low, so the loop could never lock.

Cause: SURVEY and the calibration recount clear vco_on, and a restart in manual mode goes
straight to LOCKING, which never set it again. Only the path into SURVEY touched vco_on.

Fix: the restart sets vco_on whenever it goes to LOCKING (commit 8b78f1f). The case now locks with
vco_en high and the parked codes, and it stays in the bench.

Run: ``signoff sim signoff/pictil.toml logic --corner tt -j 1`` before and after the commit (30
cases, 0 failures after it).
