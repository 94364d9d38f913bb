model: the settling residual moved between runs of the same tree
=================================================================

Two runs of the model bench at tt on the same tree gave a settling residual of 0.151 ps and
0.111 ps.

What was run: four runs of ``signoff sim signoff/pictil.toml model --corner tt -j 1`` on
commit 4fca47e, each with its own ``--out`` folder. Two ran at the same time, one with
``OPENBLAS_NUM_THREADS=1`` and one with ``OPENBLAS_CORETYPE=Haswell`` (another of the kernels
that OpenBLAS picks at run time). All four printed the same figures, settle_residual_ps
0.15083 among them, and every deck, log, wrdata file and the fitted include matched byte for
byte. The binary raw files differed only in their date line. On one machine nothing in the
bench varies, so neither file order, a worker's order, a seed, an uninitialised state nor a
time limit is the cause. We could not make the 0.111 ps run again, so which value differed in
it is not known.

Cause: the settling run turns the least change of its deck into another residual. The detector
takes each feedback edge at the first time point past the resonator's crossing, so every pump
pulse carries part of a time step of error. The solver places its points by truncation error,
so the points, and with them the pulses, follow every value in the deck. Over 200 cycles this
leaves 0.1 to 0.3 ps of wander in the last 20 cycles, which is as large as the figure. The
settling deck of the first run, rerun with one value changed:

.. list-table::
   :header-rows: 1

   * - Change
     - settle_residual_ps
     - Largest change of a cycle's error (ps)
   * - none
     - 0.151
     - 0
   * - R1 up by 1e-7 of itself (twelve units of the include's last digit)
     - 0.312
     - 0.18
   * - R1 up by 1e-5
     - 0.186
     - 0.14
   * - start vctrl up by 1 uV
     - 0.199
     - 0.12

The include held every fitted value to nine significant digits, several hundred numbers with the
band tables. A least-squares fit or an ngspice run on another CPU can differ in its last bits
(OpenBLAS and the C library choose their kernels by CPU), and at nine digits such a change
reaches one of those numbers with a fair chance, which moves the residual by as much as the two
runs differed.

Fix: the model's decks take every fitted value, start value and loop-gain parameter to six
significant digits (10 kHz at 6.4 GHz, 1 fs on a 200 ps delay, far below what the model
resolves). A fit that moves by less than about 1e-7 of a value then writes the same deck, and
the test ``test_last_bits_of_a_fit_do_not_reach_the_deck`` checks that a fit moved by 1e-10
of every value writes the same include (it fails with nine digits). Two runs of the model bench
at tt at commit 23a5b6d, one after the other, printed the same figures and wrote the same files,
the raw files again but for their date line. Their settle_residual_ps is 0.125 (0.151 with nine
digits), and every figure but the two settling ones is unchanged.

A fitted value that really changes above its sixth digit still moves the residual by up to
about 0.3 ps, far inside its 10 ps row, so a residual under about 0.3 ps says that the loop has
settled and not by how much. At a 5 ps maximum step the points depended less on the values (R1
up by 1e-5 moved the residual by 0.0001 ps) but at 4 ps they did again (0.01 to 0.02 ps), so the
step stays at 10 ps.
