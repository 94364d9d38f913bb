Output buffer
=============

outbuf takes vcobuf's 6.4 GHz outputs to the mixer, which loads each of lo_p and lo_n with
200 fF to ground. It must give at least 0.8 Vpp differential there at every corner. A small
pre-driver keeps the buffer's load on vcobuf light, because vcobuf also injects the ILFD.

========  =========  ==============================
Port      Direction  Use
========  =========  ==============================
inp, inn  in         vcobuf's outputs, AC-coupled
lop, lon  out        LO to the mixer, 200 fF a side
ibias     in         50 uA from the bias cell
vdd, vss  supply     1.2 V
========  =========  ==============================

Design
------

The buffer has three stages, each AC-coupled to the next.

==========  =====================================  ==============  ==============
Stage       Devices                                Gate coupling   Current at tt
==========  =====================================  ==============  ==============
Pre-driver  NMOS pair 14 um, 600 ohm rppd loads    96 fF           1.7 mA tail
Middle      push-pull, NMOS 14 um, PMOS 24 um      296 fF, 436 fF  0.81 mA a side
Driver      push-pull, NMOS 22.5 um, PMOS 37.8 um  294 fF, 486 fF  1.27 mA a side
==========  =====================================  ==============  ==============

The signal devices are 0.13 um long. The pair's gates sit 0.18 V below vdd through 10 kohm. In the
push-pull stages the PMOS current is mirrored from ibias and each NMOS gate is held at its stage's
output level through 10 kohm, so the stage current holds over corners. The currents are the
design values with 50 uA in.

The bias cell gives 44.7 uA at ss, not 50 uA, because its current is the bandgap voltage over an
rppd. Fed that way in the bench below, the earlier buffer gave 0.771 Vpp at ss and 6.55 GHz. The
pre-driver was the narrowest stage, with a gain of 0.94 from its gates to its drains, so we raised
its tail from 1.3 to 1.7 mA, doubled the middle stage's couplings and made the driver 10 % smaller
to stay within the 8.4 mW that the power budget gives outbuf at tt. A 200 fF input capacitor would
have added another 0.05 Vpp at ss, but it loaded vcobuf and took 2.5 % from the ILFD's injection,
so the input stays at 96 fF. These figures come from runs of the outbuf bench at ss with the
extracted ILFD core, made for commit 35de8ac and described in the failure note "outbuf: 0.77 Vpp
at ss from the bias cell's current".

Testbench
---------

The outbuf bench (``bench.py outbuf``, python/pictil/outbuf_bench.py with the deck
benches/outbuf_load.sp) feeds vcobuf, the ILFD core and outbuf from the bias cell, as the loop
does. It runs in three steps:

- An operating point gives the bias cell's output currents.
- The VCO deck, with the bias cell's VCO current, finds the band nearest each of 6.25, 6.4 and
  6.55 GHz at vctrl vdd/2 and gives its swing.
- One transient drives vcobuf from a sine about vdd behind 100 ohm of kit rppd a side, at 6.4 GHz
  for 8 ns, then 6.25 GHz for 3 ns and 6.55 GHz for 3 ns. The frequency steps keep the phase, and
  the amplitude steps to the VCO swing of each point within 50 ps. vcobuf carries the ILFD core
  with its transformer and the prescaler, and the core's array code follows the band map of the
  logic (band / 4).

The mixer load is a kit cap_cmim of 11.5 um by 11.5 um on each output, the same as in the loop
deck. It is 200 fF at tt and follows the capacitor corner to 220 fF at ss and 180 fF at ff, so
the heaviest load meets the weakest drive. The kit's cparasitic scales in the same way, and the
same device in both decks keeps their loads equal.

Each point is measured over its last 12 input cycles. The swing is the least peak-to-peak value
of lo_p less lo_n in any one cycle, and the bench fails if the two halves of the window differ by
more than 1 %. The common mode is the mean of lo_p and lo_n, and the current is the mean drawn
from outbuf's own supply, which leaves out its 50 uA reference. The stress is the worst peak
\|VGS\|, \|VGD\| or \|VDS\| of outbuf's devices from 5 ns on.

=============  ====================  ==============  =======
Row            Figure                Limit           Corners
=============  ====================  ==============  =======
outbuf_swing   outbuf.swing_min_vpp  at least 0.8 V  all
outbuf_power   outbuf.power_max_mw   at most 8.4 mW  tt
outbuf_stress  outbuf.stress_v       at most 1.65 V  all
=============  ====================  ==============  =======

The power row holds the buffer to its share of the power budget, which is set at tt. The common
mode is printed but has no row, since the mixer's input level is not specified.

Results
-------

The table below is written by ``make records`` from the signoff run that it names. The blocks
other than the ILFD core are transistors with junction areas and estimated wire loads, and the
power row is judged at tt only.

.. outbuf results table: written by python/pictil/records.py from a signoff run

The figures below come from the clean-clone CI run of commit e8edfa6 (``signoff run
signoff/pictil.toml``, the outbuf bench at each corner), on the schematic, the ILFD core
included. They have not been written from a later run yet.

================================  =========  ========  ==========
Figure                            tt         ss        ff
================================  =========  ========  ==========
Swing at 6.25 GHz (Vpp)           1.836      0.918     2.442
Swing at 6.4 GHz (Vpp)            1.796      0.907     2.417
Swing at 6.55 GHz (Vpp)           1.730      0.882     2.383
Common mode at 6.25 GHz (V)       0.658      0.688     0.649
Common mode at 6.4 GHz (V)        0.660      0.688     0.651
Common mode at 6.55 GHz (V)       0.664      0.686     0.653
Supply at 6.25 GHz (mA)           6.80       5.29      7.99
Supply at 6.4 GHz (mA)            6.83       5.31      8.09
Supply at 6.55 GHz (mA)           6.79       5.30      8.12
Highest power (mW)                8.20       6.06      10.24
Stress (V)                        1.113      0.964     1.250
VCO swing a side at 6.25 GHz (V)  0.341      0.249     0.417
VCO swing a side at 6.4 GHz (V)   0.365      0.268     0.433
VCO swing a side at 6.55 GHz (V)  0.378      0.285     0.442
vcobuf output at 6.25 GHz (Vpp)   0.932      0.676     1.062
vcobuf output at 6.4 GHz (Vpp)    0.944      0.706     1.064
vcobuf output at 6.55 GHz (Vpp)   0.947      0.727     1.063
Bands for 6.25, 6.4, 6.55 GHz     18, 13, 9  11, 7, 3  27, 21, 16
Array codes, same order           4, 3, 2    2, 1, 0   6, 5, 4
Bias cell to outbuf (uA)          50.0       44.7      56.0
Elapsed minutes                   0.66       0.59      0.64
================================  =========  ========  ==========

The least swing is at 6.55 GHz at every corner, and at ss it is 10 % above the limit. Every outbuf
row is met in that run. With the drawn ILFD core's extraction, which every bench that holds the
divider now simulates, the same bench gave 0.836 Vpp at ss and 6.55 GHz (``python3
python/pictil/bench.py outbuf --corner ss`` with the extracted netlist, in the corner-crossing
record), 4.5 % above the limit, because the extraction loads vcobuf more.

.. end of outbuf results table

What was not run
----------------

- The loop, VCO, ILFD, spur, noise, model and cold-start benches, which hang outbuf on vcobuf,
  ran with this circuit in the same signoff run. The state of each of their rows in that run is
  in the datasheet's Performance section.
- The block deck benches/outbuf.sp and this bench ran at the six corner crossings on commit
  0d4ac40, with the drawn core's extraction in this bench, and both are met at all nine corners
  (Corner crossings, Output buffer).
