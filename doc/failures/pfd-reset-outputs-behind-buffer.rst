pfd: outputs behind the flops' buffers move the static offset to 5.8 ps at ss
=============================================================================

We moved both the reset and the output stages of each phase flop behind an inverter on qb. qup
and qdn were widened to 3/6 um, the reset became a NAND of qup and qdn (3 um series NMOS) and one
inverter (3/6 um), and the arm pull-down and qb pull-up were raised to 3 and 6 um. qb then carried
one inverter and its own flop devices, so it fell and settled faster, and the shortest up and dn
pulses were 165, 232 and 121 ps at tt, ss and ff (pfd bench, case 0). The charge gain held at
1.10, 1.09 and 1.08 of Icp and the spur at -76.5, -73.8 and -76.1 dBc, but the static offset was
2.17, 5.77 and -4.86 ps at tt, ss and ff, against 0.11, -1.42 and -3.42 ps with the present reset
path (schematic, signoff sim spur at each corner with no mismatch samples).

Cause: Behind an inverter the polarities change places. upb then came from the transmission-gate
path and dn from the two-inverter path, the reverse of the present cell, so the pump's up vctrl
switches and its down vctrl switches swapped the kind of path that drives them. The two kinds of
path scale differently with the corner, and the pump's own trim was set for the present order.
The offsets at ss and ff then drift apart by 10.6 ps, against 2.0 ps before, which no single trim
at tt can take out.

Result: Not kept. The output stages must stay on qb, with upb on the two-inverter path and dn on
the transmission-gate path (see "pfd: reset from the flops' true outputs").
