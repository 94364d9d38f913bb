ilfd_core: oscillation died out
===============================

Nothing locked and the oscillation decayed.

Cause: 10 kohm bias resistors made each off array branch very lossy, and the 8u cross pair had too little gain.

Fix: 98 kohm resistors, and the cross pair at 24u, later 32u.
