spur testbench: static phase offset up to 16.3 ps under mismatch
=================================================================

The static phase offset must stay within 10 ps in every one of the ten fixed-seed mismatch
samples at tt. The pump and detector of commit 4fca47e gave -10.0 to 16.3 ps, two samples beyond
10 ps, with a charge gain of 0.98 to 1.07 of Icp (schematic, ``signoff sim signoff/pictil.toml
spur --corner tt --samples 10 -j 3``). Sample 1 gave 16.30 ps.

Earlier designs
---------------

Three designs were run over the same ten samples before the split below. None of them changed
the area or length of the sources or the size of the replica.

- kit flip-flops, per-bit cascodes and gate-matched drivers: 2.3 to 59.0 ps, seven above 10 ps;
- own detector flops, short common cascodes and four identical drivers: -4.9 to 21.3 ps, five
  above 10 ps, gain 1.05 to 1.11;
- the same with the drivers three times wider, a two-unit replica and the up vctrl driver trimmed
  so the nominal offset is 0.1 ps: -10.1 to 16.3 ps, two above 10 ps, gain 1.01 to 1.06.

Split by device group
---------------------

We ran the ten samples again with mismatch on one device group at a time. The kit skips the
random draw of a device whose mm_ok is 0, which hands every later device the numbers of another
device, so the split uses copies of the kit's mismatch libraries in which mm_ok=0 still draws and
only drops the deviation. Each group then keeps exactly the deviations that it has in signoff's
sample of the same seed. With every group on, sample 1 gives 16.30 ps, as signoff does, and with
every group off the offset is the nominal 0.11 ps. The group runs take the nominal lock point
(vctrl 0.557 V), and the ten signed offsets of the groups add up to the all-on figure of each
sample within 1 ps.

The command was ``PYTHONPATH=python python3 python/pictil/mismatch_split.py --netlist CELLS
--samples 10 -j 2``, with CELLS the cells file that signoff wrote for the run above (extracted
ilfd_core, schematic of the rest), at tt on commit 4fca47e.

================  =================================================  =========  =========  ==========  =============
Group             Devices                                            Least      Greatest   Sigma       Charge gain
                                                                     (ps)       (ps)       (ps)
================  =================================================  =========  =========  ==========  =============
all               every device of the bench                          -10.08     16.38      7.97        0.989..1.060
sources           pump up and down sources and their cascodes        -3.41      2.77       2.43        1.033..1.065
replica           replica sources, cascodes, switches and capacitor  -5.27      7.14       4.42        1.023..1.046
amplifier         replica amplifier                                  -0.01      0.28       0.10        1.024..1.050
drivers           switch drivers, switches and hold gates            -3.68      2.33       1.82        1.028..1.056
flops             detector phase flops, keepers and reset            -2.20      5.25       2.57        1.028..1.055
outputs           detector output stages                             -4.16      4.14       2.57        1.028..1.061
other             rest of pfd and cp (references, cascode bias,      -2.48      2.15       1.27        1.035..1.057
                  code select, dump buffer, guard)
outside           every other cell and the bench's own devices       -0.84      0.87       0.50        1.018..1.047
================  =================================================  =========  =========  ==========  =============

Sample 1 is replica +6.5, outputs +4.0, flops +2.3, other +2.1 and sources +1.1 ps.

Cause: The replica that the amplifier trims against had two units in one instance each side, so
its own random current (about 0.9 % sigma) went whole into the up and down difference, and the
sources added about 0.5 %. The detector's flops and output stages and the pump's drivers add
random delays of 2 to 2.6 ps sigma each, mostly from devices of 1 to 3 um at the kit's minimum
length, where 2 nm of length is 1.5 % of drive. The dump buffer's offset moves the switch nodes
at each handover, which is most of the "other" group.

Changes
-------

- Sources at twice W and L (NMOS units 48u/2u, PMOS units 96u/1u, the same W/L and headroom),
  and every mirror of ibias and pbias likewise.
- A replica of four units in slices of one, one and two units, with the four cascode slices and
  the switches of the pump at code 3, so its current density matches the pump's. Its capacitor
  is 1.6 pF, so the trim loop stays well below the pole of pbias, which now carries four times
  the gate area.
- Detector output stages of at least 2 um (inv table 2/4 in the first stage, 3/6 in the second),
  without the 0.4/0.8 um skew keepers, and the flops' clocked pairs at 4.5 um.
- The dump buffer's input pairs and mirrors at twice W and L.
- The up vctrl driver's output PMOS at 12 um in place of 6 um, which with the reset below puts
  the nominal offset at 0.3 ps at tt.

The detector's reset changed at the same time (see "pfd: reset pulse outside 160 to 200 ps over
corners"), and the benches now feed the pump from the bias cell.

Results
-------

Schematic with the extracted ilfd_core, commit d40a246, ``signoff sim signoff/pictil.toml spur
--corner CORNER`` (``--samples 10 -j 3`` at tt).

=====================================  ==========  ==========  ==========
Figure                                 tt          ss          ff
=====================================  ==========  ==========  ==========
Static offset (ps)                     0.33        2.25        1.34
Charge gain (of Icp)                   1.000       0.993       0.963
Spur (dBc)                             -72.1       -66.6       -73.5
Icp (uA)                               303.0       273.7       338.7
=====================================  ==========  ==========  ==========

Over the ten samples at tt the signed offset runs from -5.08 to 5.19 ps (sigma 3.18 ps, worst
5.19 ps at sample 3), the charge gain from 0.971 to 1.024 and the spur from -74.7 to -71.1 dBc.
Before the last two changes (dump buffer and trim) the same samples gave -5.22 to 7.34 ps about a
nominal 1.99 ps.

The split of the changed cells (same command with the cells file of the run above, commit
d40a246, at the nominal lock point) shows what is left. The switch drivers now set the spread,
ahead of the detector's outputs and flops, so a single-stage driver (one inverter pair fewer in
the edge path) is the next step if the row needs more margin.

================  =========  =========  ==========  =============
Group             Least      Greatest   Sigma       Charge gain
                  (ps)       (ps)       (ps)
================  =========  =========  ==========  =============
sources           -2.25      2.28       1.42        0.976..1.038
replica           -2.01      3.25       1.65        0.981..1.011
drivers           -5.41      2.43       2.54        0.987..1.020
flops             -1.80      3.70       1.81        0.977..1.018
outputs           -2.72      3.76       1.88        0.982..1.010
other             -0.62      1.90       0.64        0.983..1.011
================  =========  =========  ==========  =============

The group figures include the nominal offset of 0.3 ps.
