benches: the bias cell made the block decks up to 2.6 times slower
===================================================================

Once the vco, ilfd and ilfd_core decks fed their blocks from the bias cell in place of 50 uA
sources, the ilfd_core bench at ss took 9.8 minutes (bench_minutes), against 4.0 in the CI run of
commit 407fea8. One free-running run of its deck (the bench's own ``ilfd_free`` deck, 35 ns)
took 35.1 s against 13.4 s for the same deck with the sources put back, at the same 4,431 time
points and within 1 % of the same Newton iterations.

Cause: The cell does not start or settle in the transient. The operating point finds it running,
and its output current is steady from the first step. The cost is per iteration, in three parts:

- The cell's own devices: 36 npn13G2, each with its self-heating node, about 40 MOS devices and
  10 rppd. The cell alone in a 3.2 ns transient at 3 ps took 0.45 ms an iteration, and half of
  that went when the HBTs were replaced by resistors (a diagnostic copy, not a design change).
- Sparse's factorisation: with the cell in the deck but its ILFD output sunk into a diode, the
  same run took 21.6 s. Tied to the core's reference it took 35.1 s, with the same steps.
- The operating point: 2.5 s with gmin stepping against 0.6 s, and the ilfd_core deck found it
  twice a run, once for its resistor probe and once for the transient.

Fix: The vco and ilfd_core decks and the noise bench's sensitivity transient use KLU, and the
ilfd_core deck reads its probe at the transient's operating point. The free-running run then
takes 21.8 s, and a single point of the vco deck at ss 3.6 s against 3.8 s with the sources and
4.4 s with the cell under Sparse. The ilfd deck stays on Sparse: KLU took 26.5 s against 28.6 s
for its free-running run at tt (17.0 s with the sources), but 134 s against 127 s for an array
walk. The rest is the cell's own devices, which a bench that holds the cell must evaluate.

Side by side on the same machine the benches now take, at tt: vco 2.30 minutes against 1.87 on
the 50 uA sources (commit 4fca47e), ilfd_core 4.59 against 3.47 and ilfd 6.18 against 4.10
(bench_minutes of ``python3 python/pictil/bench.py BENCH --corner tt`` with ``SIGNOFF_NETLIST``
set to the cells file of the outbuf bench's signoff run, old and new one after the other or at
the same time). Scaled to the CI run of commit 407fea8, which took 128.6 CPU-minutes, these
ratios add about 16 CPU-minutes (3.3 for vco and its fault, 9.5 for ilfd, 3.3 for ilfd_core),
and the model fits of the model, coldstart and noise benches, which run the same decks, add a
few more. That estimate was not run, and it leaves little of the budget of 150.

The deck figures come from ``ngspice -b`` on the decks that ``signoff sim signoff/ilfd.toml
ilfd_core --corner ss`` and ``signoff sim signoff/pictil.toml ilfd --corner tt`` left in their run
folders, with ``rusage`` after the transient, each variant run one after the other on a machine
that ran other simulations beside them, so the seconds compare only within a pair.
