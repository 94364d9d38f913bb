coldstart: no run closed the loop on the other side at tt and ff once the fits held the bias cell
==================================================================================================

With the vco and ilfd decks fed from the bias cell, the coldstart bench failed at tt and ff. At
tt its four power-on runs of the model closed the loop with the reference leading by 1.27 to
2.35 ns, and at ff all four with it lagging, by 0.34 to 1.91 ns, so the bench gave no lock time.
Every run locked at 36.58 us, as before. At ss it passed, with lock times of 39.69 and 39.38 us.

Cause: The model is fitted at the corner from the block decks, and the bias cell moves the VCO
and ILFD fits a little even at tt, where it gives 49.9 to 50.0 uA. From the same start angle
(1.7593 rad) the first run closed with the reference lagging by 1.543 ns on the 50 uA sources and
leading by 1.434 ns with the cell. The bench then aims its next runs at the other side from the
first run's closing error, and all three (start angles 5.1327, 3.9546 and 3.7582 rad) closed
leading, by 1.271, 2.196 and 2.350 ns. As the bench's own comment says, the start angle also
moves the band search's count windows against the feedback edges, so a run can take another
search path and close away from where the angle aims it.

Fix: Not mended here. The decks are not at fault, and the search for the second side belongs
to the cold start bench and the model's determinism.

Runs: ``signoff sim signoff/pictil.toml coldstart --corner CORNER`` at tt, ss and ff with the
decks and scripts of commit c15fe02, and ``python3 python/pictil/bench.py coldstart --corner
CORNER`` with ``SIGNOFF_NETLIST`` set to that run's cells file, at tt on c15fe02 (the same four
runs and closing errors) and at tt and ff on 4fca47e, before the bias cell entered the decks (tt: lead 1.222 ns, lag 1.543 ns;
ff: lead 1.184 ns, lag 1.242 ns; lock time 36.58 us at both).
