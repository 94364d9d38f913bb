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
