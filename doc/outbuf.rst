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
so the input stays at 96 fF.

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
  the amplitude steps to the VCO swing of each point within 50 ps. vcobuf carries the extracted
  ILFD core with its transformer and the prescaler, and the core's array code follows the band
  map of the logic (band / 4).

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

The figures below come from ``signoff sim signoff/pictil.toml outbuf --corner CORNER -j 1 --out
build/sim/outbuf`` on commit 35de8ac, one run at each corner. They are schematic figures: outbuf,
vcobuf, the VCO, the bias cell and the prescaler are transistors with estimated wire loads, and
the ILFD core is its extracted layout (capacitance only). Every row is met.

================================  =========  ========  ==========
Figure                            tt         ss        ff
================================  =========  ========  ==========
Swing at 6.25 GHz (Vpp)           1.795      0.875     2.422
Swing at 6.4 GHz (Vpp)            1.749      0.862     2.394
Swing at 6.55 GHz (Vpp)           1.680      0.836     2.354
Common mode at 6.25 GHz (V)       0.661      0.691     0.651
Common mode at 6.4 GHz (V)        0.663      0.690     0.652
Common mode at 6.55 GHz (V)       0.667      0.687     0.655
Supply at 6.25 GHz (mA)           6.75       5.26      7.98
Supply at 6.4 GHz (mA)            6.78       5.28      8.07
Supply at 6.55 GHz (mA)           6.74       5.27      8.10
Highest power (mW)                8.14       6.02      10.21
Stress (V)                        1.106      0.964     1.247
VCO swing a side at 6.25 GHz (V)  0.341      0.249     0.417
VCO swing a side at 6.4 GHz (V)   0.365      0.268     0.433
VCO swing a side at 6.55 GHz (V)  0.378      0.285     0.442
vcobuf output at 6.25 GHz (Vpp)   0.884      0.635     1.018
vcobuf output at 6.4 GHz (Vpp)    0.896      0.661     1.020
vcobuf output at 6.55 GHz (Vpp)   0.898      0.679     1.016
Bands for 6.25, 6.4, 6.55 GHz     18, 13, 9  11, 7, 3  27, 21, 16
Array codes, same order           4, 3, 2    2, 1, 0   6, 5, 4
Bias cell to outbuf (uA)          50.0       44.7      56.0
CPU minutes                       1.10       1.16      1.24
================================  =========  ========  ==========

The least swing is at 6.55 GHz at every corner, and at ss it is 4.5 % above the limit. The power
row is judged at tt only. CPU minutes are user plus system time of the whole command.

What was not run
----------------

- The loop, VCO, ILFD, spur, noise, model and cold-start benches hang outbuf on vcobuf and were
  not rerun with this circuit. A run of this bench at ss with the earlier circuit gave a vcobuf
  output 0.5 % higher at each point.
- The block deck benches/outbuf.sp and the output buffer table of the corner crossing record were
  made on the earlier circuit and were not rerun.
