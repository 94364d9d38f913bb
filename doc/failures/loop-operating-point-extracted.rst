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

With the matched pump and the RC reset of the detector the closed run at ff failed its operating
point again with 100 Gohm (see "cp: the transistor loop's operating point at ff fails with the
matched pump"). The deck now sets ``rshunt=1e9``, 1 Gohm a node and at most 1.3 nA. On vctrl that
is 75 uV/us across C1, and as a pump offset 0.02 ps, both far below what the benches resolve.
In a copy of the tree with that value the loop bench met every row at tt, ss and ff (count_error
0 and correction_sign 1 at each, model agreement 2.45, 1.48 and 2.97 %). The operating point
stays sensitive to small changes of the deck, so a deck that fails to start points here first,
and a start from the held run's own solution is the lasting fix that is not built.
