pfd: reset pulse outside 160 to 200 ps over corners
===================================================

The shortest up and dn pulses must be 160 to 200 ps at tt, ss and ff and outlast the pump's
turn-on there. With the NOR and two inverters in the reset they were 233, 329 and 165 ps (pfd
bench, case 0), a spread of 2.0 from ss to ff against the window's 1.25.

We timed the reset loop of that cell at tt, ss and ff. From the later qb edge the NOR took 58,
82 and 41 ps, the two inverters 83, 118 and 59 ps, the arm pull-down 34, 47 and 25 ps and the
rise of qb 54, 77 and 38 ps. The loop without its delay inverters is therefore already 146, 206
and 104 ps.

Cause: Every part of the loop is a gate delay. A delay element that moves less than a gate
chain narrows the spread only in proportion to its share of the pulse, and the part of the loop
that must remain (the later flop settling, the reset reaching both flops and their qb rising)
is itself above 200 ps at ss.

Attempts that attack the cause:

- Reset from the flops' true outputs, which shortens the gate part of the loop (see "pfd: reset
  from the flops' true outputs"): 158, 223 and 114 ps.
- The same loop with an rppd of 1.3 kohm into a cap_cmim of 13.5 fF and the input of the reset
  driver in place of the inverters: 220, 302 and 162 ps with the pump and outputs of commit
  4fca47e, and 242, 332 and 179 ps with the wider outputs and the pump of commit d40a246. The
  pump reaches 90 % of Icp 115, 158 and 84 ps after a lone up edge in the latter, so every pulse
  outlasts it.
- A short rhigh into a pmos gate, which alone is faster at ss than at ff, with a wider reset
  path (see "Third attempt: a delay that falls with heat" below): 239, 305 and 185 ps.

The rppd and cap_cmim were measured alone at each corner (1 um by 10 um rppd, 10 um by 10 um
cap_cmim): R times C is 400 ps at tt, 491 ps at ss and 323 ps at ff, a spread of 1.52. The bias
cell's pump current is 75.0, 67.1 and 84.0 uA (cp bench), a spread of 1.25, so a stage starved
from it already uses the whole window before any capacitance or gate delay is counted.

Result: Not met at tt and ss. No element whose delay is longer at ss than at ff can give 160 to
200 ps at both, and the loop's gate part alone exceeds 200 ps at ss. The window needs a delay
that is shorter at ss (hot) than at ff (cold), such as a stage starved from a current that rises
with temperature, which the bias cell does not bring out to the detector, or a detector loop
with half the present gate delay. The cell keeps the RC reset, which narrows the spread from 2.0
to 1.85 and meets the window at ff. The figures above are from the schematic, ``python3 -m
pictil.spice benches/pfd.sp --corner CORNER`` with the pump fed from the bias cell.

The cell of commit d40a246 at the crossings, with the same command and ``--corner`` set to each
(schematic, case 0 for the pulse and the turn-on, case 1 for the missing-reference guard):

=================================  ====  ====  ====  =======  ==========  ======  ======  ======  ======
Figure                             tt    ss    ff    ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
=================================  ====  ====  ====  =======  ==========  ======  ======  ======  ======
Shortest pulse (ps)                242   332   179   324      216         250     234     313     193
Pump turn-on (ps)                  115   158   84    152      106         116     115     156     86
=================================  ====  ====  ====  =======  ==========  ======  ======  ======  ======

The guard held the pump 0.21 to 0.42 ns after the second lone fb edge at every one of the nine
corners, leaked 0.27 to 0.35 uA while holding, and let go 0.31 to 0.59 ns after the reference
returned.

Third attempt: a delay that falls with heat
-------------------------------------------

Both earlier delays are slower at ss (125 C, slow devices, wcs resistors and capacitors) than at
ff (-40 C, fast devices, bcs), as a gate is. We therefore looked for a delay that is faster at ss.
The kit's rhigh falls with heat (a first-order coefficient of -2300 ppm/K), and in a short one
about a sixth of the resistance is contact, which has no process corner. A MOS gate used as the
capacitor is smaller at ss than at ff, where cap_cmim moves by 1.1 and 0.9 with the cap corner.

We first measured the elements alone, each driven by a 3/6 um inverter and read by a 3/6 um
inverter, with the delay taken from the driver's output to the element's node at 0.6 V (scratch
decks under the tt, ss and ff headers of the run folders).

.. list-table::
   :header-rows: 1

   * - Element
     - tt
     - ss
     - ff
     - ss/ff
   * - rppd, 1 by 5 um (ohm)
     - 1355
     - 1506
     - 1220
     - 1.23
   * - rhigh, 0.5 by 0.5 um (ohm)
     - 1942
     - 1865
     - 1787
     - 1.04
   * - That rhigh into a 4 by 1 um pmos gate (ps)
     - 90.7
     - 85.8
     - 95.9
     - 0.89
   * - That rhigh into a 4 by 1 um nmos gate (ps)
     - 121.6
     - 114.2
     - 122.5
     - 0.93
   * - Two such rhigh in parallel into a 4.2 by 4.2 um cap_cmim (ps)
     - 48.4
     - 46.6
     - 43.0
     - 1.08

A long rhigh is set by its sheet resistance (1360, 1700 and 1020 ohm at typ, wcs and bcs), which
with the temperature coefficient still moves by 1.14 from ss to ff. Only the short rhigh into a
MOS gate is faster at ss than at ff, and by 11 % at most.

The cell of commit 5de9553 takes that pair in place of the rppd and cap_cmim (rhigh of 0.5 by
0.5 um into the gate of a 1 by 0.9 um pmos). To shorten the gate part of the loop it also widens
the reset path: the NAND's series nmos from 3 to 4.5 um, the reset driver from 3/6 to 4.5/9 um,
the arm pull-downs from 4 to 6 um and the qup and qdn inverters from 2/4 to 3/6 um. The gate
part was timed by replacing the delay element with a 2 by 0.5 um rsil and no capacitor.

.. list-table::
   :header-rows: 1

   * - Shortest up or dn pulse (ps)
     - tt
     - ss
     - ff
     - ss/ff
   * - Cell of commit f397a4b (rppd into cap_cmim)
     - 242
     - 332
     - 179
     - 1.86
   * - Same, gate part alone
     - 185
     - 259
     - 133
     - 1.95
   * - Same with rhigh into a 2 by 1 um pmos gate
     - 267
     - 346
     - 207
     - 1.67
   * - Cell of commit 5de9553
     - 239
     - 305
     - 185
     - 1.65
   * - Same, gate part alone
     - 168
     - 235
     - 120
     - 1.96
   * - Pump turn-on to 90 % of Icp
     - 115
     - 158
     - 84
     -

In the loop the new pair adds 72, 70 and 66 ps, a spread of 1.06 against 1.59 for the rppd
section (57, 73 and 46 ps). The fall seen alone is lost because the pair is driven by the NAND's
series pull-down and read by the reset driver, and both are gates. The wider reset path shortens
the gate part by 9 % and leaves its spread at 1.40 and 0.72 of tt.

The window cannot be reached by choosing the element's size. With a gate part of g at tt that
moves by 1.40 at ss and 0.72 at ff, and an element of e at tt that moves by a and b, the window
needs a e at most 200 - 1.40 g and b e at least 160 - 0.72 g. Both hold only for g at most
(200 b - 160 a) / (1.40 b - 0.72 a):

- a flat element (a = b = 1) needs g of at most 58 ps,
- the pair alone (a = 0.95, b = 1.06) at most 75 ps,
- the pair as it behaves in the loop (a = 0.97, b = 0.91) at most 44 ps, and
- the rppd section (a = 1.23, b = 0.81) has no g that works.

The gate part of the loop is 168 to 185 ps at tt, and at ss alone it is 235 to 259 ps, above
200 ps before any delay is added. The figure of 146, 206 and 104 ps in the earlier part of this
note is the NOR cell's loop without its inverters, not the gate part of the present loop.

The crossings show the same from the other side.

.. list-table::
   :header-rows: 1

   * - Shortest up or dn pulse (ps)
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - Cell of commit f397a4b
     - 324
     - 216
     - 313
     - 193
   * - Cell of commit 5de9553
     - 338
     - 196
     - 280
     - 218
   * - Pump turn-on, commit 5de9553
     - 155
     - 106
     - 156
     - 85

The gate part of commit 5de9553 is 223 ps at ss_cold against 235 ps at ss, so it follows the
process and the supply far more than the temperature. The rhigh pair, which follows the
temperature, adds 115 ps at ss_cold against 70 ps at ss, and the longest pulse moves to ss_cold.
A delay that falls with heat cannot cancel a spread that comes from the process corner.

Result: Not kept. The cell is back to that of commit f397a4b, and neither spur nor loop was run
with the attempt because the pfd bench missed at tt and ss. The window needs both a reset loop
whose gate part is at most about 140 ps at tt, so that ss stays under 200 ps, and a delay that
is at least a third shorter at ss than at ff. For a gate part of 100 ps at tt and an element of
80 ps, a must be at most 0.75 and b at least 1.11. No resistor and capacitor pair of the kit
does that. Nor does a stage starved in weak inversion. A 10 um nmos with its gate held at a fixed
0.35, 0.45 or 0.55 V, discharging about 10 fF of cap_cmim from the supply to 0.6 V, takes 2013,
1458 and 2013 ps, 336, 283 and 295 ps, or 97, 97 and 82 ps at tt, ss and ff (scratch deck). Only
the deepest bias is shorter at ss than at tt by enough, and it is no longer at ff. Such a stage
would also need a bias near threshold that the detector does not have.

The figures come from the schematic. The loop figures are from the pfd bench, case 0, with the
pump fed from the bias cell, by ``make bench-pfd CORNER=C`` at commit 5de9553 and by
``PYTHONPATH=python python3 -m pictil.spice benches/pfd.sp --corner C --cells NETLIST`` for
the other rows, with NETLIST the leaf cells of commit f397a4b as the row describes.
