pfd: reset from the flops' true outputs
=======================================

We tried a reset taken from the AND of the phase flops' true outputs qup and qdn, made by a NAND with 3 um
series NMOS and one inverter (3/6 um). qup and qdn are inverters of 2/4 um, the arm pull-down is
4 um and the qb pull-up 8 um, and the output stages stay on qb as before. The shortest up and dn
pulses are 158, 223 and 114 ps at tt, ss and ff, against 233, 329 and 165 ps with the NOR and two
inverters. The pump reaches 90 % of Icp 101, 139 and 74 ps after a lone up edge, so every pulse
outlasts the pump's turn-on (pfd bench, case 0, ``pump_on_ps``).

Cause: The reset straight from the NOR (see "pfd: reset straight from the NOR gives a charge gain
of 1.56") was short, but qb was still settling when the reset came. Most of that settling is a
slow tail below 0.2 V, set by the load on qb (the NOR's gates and the output stages). With the NOR
off qb, qb carries only its output stages and the qup inverter, and the NAND waits until qup has
crossed, so the later flop is down before its reset starts.

The shorter pulses move the static offset by about 0.08 ps for each picosecond of pulse, because
the pump gives relatively more up charge the shorter the overlap. With a 2 um NMOS in the dn
output stage, as in the up stage, the offset was -5.6, -9.4 and -7.3 ps at tt, ss and ff. That
NMOS is now 1.62 um, which lengthens dn by about 7 ps at tt. The trim is a gate delay, so it
scales with the corner as the pulse does.

Result: Not taken into the cell. Its shortest pulse at ff (114 ps) and at ff_hot_low (144 ps)
falls below the pfd bench's floor of 150 ps at every corner, and the loop at ss and ff and the
model, cold-start and logic benches have not been run with it. The cell of commit aa59585 holds
it. The figures below are from the schematic, with signoff sim spur at each corner and no
mismatch samples, the extracted ilfd_core in place.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Shortest up or dn pulse (ps), NOR reset
     - 233
     - 329
     - 165
   * - Shortest up or dn pulse (ps), now
     - 158
     - 223
     - 114
   * - Static offset (ps), NOR reset
     - 0.11
     - -1.42
     - -3.42
   * - Static offset (ps), now
     - -0.02
     - -0.50
     - -2.89
   * - Charge gain (of Icp), NOR reset
     - 1.04
     - 1.04
     - 1.02
   * - Charge gain (of Icp), now
     - 1.10
     - 1.08
     - 1.12
   * - Spur (dBc), NOR reset
     - -72.3
     - -67.9
     - -73.2
   * - Spur (dBc), now
     - -74.0
     - -69.2
     - -75.3

Over the ten mismatch samples at tt (signoff sim spur at tt) the static offset runs from -12.6 to
8.1 ps with one sample beyond 10 ps, the charge gain from 1.02 to 1.12 and the spur up to
-71.9 dBc. The guard still holds the pump 0.29, 0.41 and 0.21 ns after the second lone fb edge
(pfd bench, case 1). The loop at tt meets its rows (signoff sim loop at tt, 18.07 mW), and the
jitter estimate at tt falls to 0.213 ps with the pump's share at 0.128 ps (signoff sim noise at
tt).

The pfd bench's own floor of 150 ps at every corner is missed at ff (114 ps). A reset made of
gate delays that gives about 150 ps at tt gives about 110 ps at ff, so the two cannot both hold.

The present cell holds this loop again, with an rppd and cap_cmim section ahead of the reset
driver (see "pfd: reset pulse outside 160 to 200 ps over corners").
