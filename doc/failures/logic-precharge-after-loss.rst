logic: a loss during the manual-mode precharge leaves vctrl_pre on in lock
==========================================================================

With the logic of commit 4fca47e in the Icarus testbench, manual codes, and the reference removed
for 1 us during the 32-cycle LOCKING precharge, the part locked with vctrl_pre high, so the loop
ran against the precharge resistor.

Cause: The path that resumes LOCKING after a loss set the step to the closing and released the
pump hold, but left the precharge as the loss had found it, and nothing after that step clears
it.

Fix: The resume path clears the precharge with the hold. The logic bench's closed-loop case
ref_lost_precharge then shows vctrl_pre low 0.06 us after the return and through lock.

Commands: as in the note on short reference gaps, ``vvp -n tb.vvp +group=repairs`` (case
ref_lost_precharge), and ``signoff sim signoff/pictil.toml logic``.
