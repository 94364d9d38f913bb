cp: up/down mismatch 5.5 % at ss
================================

Up and down currents differed by 5.5 % near the rails at ss.

Cause: Plain cascoded mirrors droop in opposite directions near each rail, and the reference legs added 1.5 % of offset.

Fix: A replica of both stacks and an amplifier trim the PMOS bias so that the replica node equals vctrl (1.6 % at ss).
