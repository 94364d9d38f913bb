cp: the transistor loop's operating point at ff fails with the matched pump
===========================================================================

With the pump of commit d40a246 the loop bench meets its rows at tt and ss, but at ff its closed
run (the deck after the held run, with the reference phase and vctrl that the held run found)
stops before the transient starts. Gmin stepping, true gmin stepping and source stepping all
fail, and the transient operating point ends with "timestep too small" at the bandgap's npn in
the bias cell, after singular-matrix warnings inside the VCO's varactor bias resistor (signoff
sim signoff/pictil.toml loop --corner ff -j 1).

We reran that one deck's operating point with the pump and detector swapped between commits
4fca47e and d40a246, and with the width of the trimmed driver PMOS (xpouv) changed alone:

=============================================  ==============================================
Cells                                          Closed-run operating point at ff
=============================================  ==============================================
pfd and cp of 4fca47e                          converges (source stepping)
pfd of d40a246, cp of 4fca47e                  converges
pfd of 4fca47e, cp of d40a246                  fails
cp of d40a246 with xpouv at 6 or 15 um         converges
cp of d40a246 with xpouv at 9, 12, 13, 16 um   fails
cp of d40a246 with xpouv at 18 um              fails
=============================================  ==============================================

With xpouv at 15 um the whole loop bench meets its rows at ff and ss, and the held run at tt
then fails in the same way.

Cause: Not found. The outcome turns on a device that carries no current at the operating point
(the pump is held, so that PMOS only ties its switch gate to vdd), and both the 4fca47e cells and
these cells already needed source stepping after gmin stepping failed. The operating point of
the whole loop is close to failing whatever the pump holds, as seen before outside signoff at tt
(the design review, finding R37).

With 1 Gohm in place of 100 Gohm from every node to ground (the deck's rshunt, at most 1.3 nA
a node), dynamic gmin stepping, the first method, completes in the failing ff closed run with
xpouv at 12 um and in the failing tt held run with xpouv at 15 um. A top-level nodeset of rep,
dump and pbias, itl1 of 1000, and 100 gmin and source steps did not help. The whole loop bench
with rshunt=1e9 in a copy of commit 0addf31 meets every loop row at tt (count error 0, sign 1,
model agreement 2.45 %, 18.35 mW), ss (0, 1, 1.48 %, 14.36 mW) and ff (0, 1, 2.97 %, 22.53 mW),
and the deck as it stands gives none at ff
(signoff sim signoff/pictil.toml loop --corner CORNER -j 1).

Result: The cell keeps xpouv at 12 um, with which the spur, model and noise figures were taken.
The loop at ff stays open until the loop deck takes a smaller rshunt or another path to its
operating point.
