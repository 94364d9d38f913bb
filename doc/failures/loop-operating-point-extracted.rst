loop: the held run's operating point does not converge at tt on the extracted core
==================================================================================

With the extracted ilfd_core in the loop deck, the held run at tt spent over 21 CPU-minutes on a
12.5 ns transient and had not finished (``signoff sim signoff/pictil.toml loop --corner tt``).
Its log showed dynamic gmin stepping, true gmin stepping and source stepping all failing, with
singular-matrix warnings at the pump's replica node and at an internal node of a VCO bias
resistor, and ngspice then fell back to its transient operating point, which crawled. Array
codes 2 and 3 behaved alike, so the kept code was not the cause. At ss and ff gmin stepping
converged, and on the schematic core at tt source stepping had finished.

Cause: The operating point is marginal at tt. The capacitance-only extraction changes the
matrix enough that source stepping no longer finishes from the deck's initial conditions.

Fix: The loop deck sets ``rshunt=1e11``, 100 Gohm from every node to ground, which draws at
most 13 pA a node. With 1 Tohm the held run at tt converged and its ten-cycle loop counted 0
cycles wrong with correction_sign 1, but the held run at ff then crawled in the same way. With
10 Gohm tt failed again. With 100 Gohm, 1 ns copies of the held and closed decks of tt, ss and
ff each reached their operating point, by source stepping at tt and ff and by gmin stepping at
ss, in 10 to 20 s. The stepping is sensitive to such small changes, so a deck that crawls
again points here first.
