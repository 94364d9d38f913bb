Corner crossings
================

CI runs every bench at tt, ss and ff, which pair slow devices with a hot, low supply and wcs
passives and fast devices with a cold, high supply and bcs passives. Six crossings break those
pairings. We ran the shortest bench of each analog block once at each crossing, and at tt, ss and
ff beside them, to find the blocks that work only where the pairings hold. Every deck feeds its
blocks from the bias cell, as the top level does, so each block's current follows the cell's
bandgap over an rppd: 50.0 uA at tt, 44.7 uA at ss, 56.0 uA at ff, 45.8 to 46.2 uA at the wcs
crossings and 53.9 to 55.3 uA at the bcs ones (the outbuf bench's reading). The benches that hold
the ILFD core (vco, vcobuf, ilfd, ilfd loads and the outbuf load bench) ran on the
capacitance-only extraction of the drawn ilfd_core, with every other cell from the schematic.
Every other figure in this note is from the schematic.

One block stops working at a crossing. At ss_cold the prescaler no longer divides the ILFD's
fastest, weakest output, because the bias cell feeds the ILFD core 45.8 uA there and the core's
weakest array code swings 0.237 V a side instead of 0.269 V. The ILFD's miss at ff_wcs on 50 uA
sources is gone, since the ilfd bench's band search now takes band 6 there, which code 1 holds
by 20.0 MHz, and at ss_bcs code 4 holds the lock band by 17.5 MHz instead of 2.5 MHz. Every other
block meets its own criterion at all nine corners, the VCO after one mend. The miss and the closed
cases are described at the end.

Corners
-------

The corners are those of ``CORNERS`` in python/pictil/spice.py. The passive corner applies to
the resistors, the capacitors and the HBT library together.

==========  =======  =======  ===============  ========
Corner      Process  vdd (V)  Temperature (C)  Passives
==========  =======  =======  ===============  ========
tt          tt       1.20     27               typ
ss          ss       1.14     125              wcs
ff          ff       1.26     -40              bcs
ss_cold     ss       1.14     -40              wcs
ff_hot_low  ff       1.14     125              bcs
tt_wcs      tt       1.20     27               wcs
tt_bcs      tt       1.20     27               bcs
ss_bcs      ss       1.14     125              bcs
ff_wcs      ff       1.26     -40              wcs
==========  =======  =======  ===============  ========

Runs
----

Every run was started from the top of the tree with ``PYTHONPATH=python``, at most two at a
time, each with its own ``--out`` folder. ``CORNER`` stands for the corner's name and
``EXTRACTED`` for the netlist with the extracted core described below.

===========  ==========================================================================
Block        Command
===========  ==========================================================================
refbuf       ``python3 -m pictil.spice benches/refbuf.sp --corner CORNER --param vpp=0.4``,
             the same with ``--param vpp=1.2``, and with ``--param removed=1``
pfd          ``python3 -m pictil.spice benches/pfd.sp --corner CORNER``, and the same with
             ``--param case=1``
cp           ``python3 -m pictil.spice benches/cp.sp --corner CORNER --param sweep=1``
bias         ``python3 -m pictil.spice benches/bias.sp --corner CORNER``
vco          ``python3 python/pictil/bench.py vco --corner CORNER``
vcobuf       ``python3 -m pictil.spice benches/vcobuf.sp --corner CORNER --cells EXTRACTED``
ilfd         ``python3 python/pictil/bench.py ilfd --corner CORNER``
ilfd loads   ``python3 -m pictil.ilfd_bench --corner CORNER --code CODE --swing SWING``
outbuf       ``python3 -m pictil.spice benches/outbuf.sp --corner CORNER --param sweep=1``
outbuf load  ``python3 python/pictil/bench.py outbuf --corner CORNER``
prescaler    ``python3 -m pictil.spice benches/prescaler.sp --corner CORNER --param fin=FIN
             --param vin=VIN``
div2         ``python3 -m pictil.spice benches/div2.sp --corner CORNER``
===========  ==========================================================================

The vco, ilfd, ilfd loads and outbuf load commands ran with ``SIGNOFF_NETLIST=EXTRACTED`` and
SIGNOFF_HEADER unset. With ``--corner`` the benches' runner then writes the corner's own model
lines and copies the cells from that netlist. SIGNOFF_HEADER must stay unset, because it would
replace the corner's model lines while the bench still takes vdd and the temperature from
``--corner``. The vcobuf command takes the same netlist through ``--cells``, which replaces the
cells of circuits/ in the run folder. EXTRACTED is the cells file that signoff wrote for ``signoff sim
signoff/pictil.toml outbuf --corner tt -j 1 --samples 0`` after ``make layout``. Its ilfd_core
is Magic's capacitance-only extraction of the drawn cell, the same subcircuit that signoff
writes for the loop bench, and its vco, vcobuf, prescaler, bias and outbuf are the schematic
cells. The extracted capacitances are plain capacitors that follow no corner, so one netlist
serves all nine. The outbuf bench at tt gave the same figures through signoff and through the
standalone command.

The vco, vcobuf, ilfd, outbuf and outbuf load runs feed every block from the bias cell, and
so do the ilfd free runs that set the prescaler's input. The vcobuf, outbuf, ilfd free and
prescaler runs were made on commit f649cef, and the vco, ilfd and outbuf load runs at the six
crossings on c15fe02. Their tt, ss and ff columns come from ``signoff sim signoff/pictil.toml
BENCH --corner CORNER``, which simulates the same extraction and schematic cells: vco on
c15fe02, ilfd on ebe09e6 (tt), fc9b501 (ss) and f649cef (ff), and outbuf load on ebe09e6 (tt)
and f649cef (ss and ff). Between these commits the files that these runs read changed only in
the vco deck's linear solver and in a path that the outbuf bench resolves. Neither moved a
figure, and the vco bench at tt gave the same figures on ebe09e6 and on c15fe02. The ilfd loads
runs (Real cells against copies) were not repeated and stay from commit 0d4ac40, which holds the
drawn and resized ilfd_core and the widened outbuf pre-driver and fed the blocks from 50 uA
sources.

The runs of refbuf, cp and pfd at all nine corners were made on commit 44c6c4f, which holds the
reworked pump and detector, the runs of div2 on commit 71cb3cd and those of bias on the tree of
d41025e. Of the files in circuits/ and benches/ that these runs read, two have changed since
(``git log COMMIT..407fea8 -- circuits benches``, COMMIT being the commit of the run):

- benches/cp.sp, after 44c6c4f, only in its model-fit mode (``fiton``, commit 074a9a1), which
  the cp command does not run.
- benches/pfd.sp, after 44c6c4f, in its model-fit case (``case=2``, commits 074a9a1 and ecb401f),
  which is not run here, and in its skew case (commit 970a329), which since then prints the pump's
  turn-on (pump_on_ps) and requires the reset pulse to outlast it. The pfd runs below were made
  before 970a329, so their skew case was judged without that check.

circuits/pfd.spice was changed in commit aa59585 and restored in 407fea8, so the detector in the
cell is the one that was run. The other files changed since these commits (the loop deck after
0d4ac40, and the pump, detector, VCO, ILFD core, outbuf and the decks of other benches after
44c6c4f, 71cb3cd or d41025e) belong to cells and benches that the runs made on those commits do
not hold. Of the other block benches only refbuf's loads its block with the detector, so refbuf
ran again on 44c6c4f at all nine corners after the pump and detector rework.

The pump and detector were changed again after these runs, in commit d40a246 (sources at twice W
and L, a four-unit replica, the reset through an rppd and cap_cmim section, and the bias cell in
the cp and pfd decks). The pfd and cp tables below are of the earlier cells. The new cells' pfd
and cp decks were run at all nine corners on d40a246, and those figures are in the failure note
"pfd: reset pulse outside 160 to 200 ps over corners" (shortest pulses of 179 to 332 ps, each
longer than the pump's turn-on, and the missing-reference guard met at every corner) and in
signoff/pending (the cp bench's current bound missed by 0.3 % at ff_hot_low). refbuf was not run
again with the new detector.

CPU minutes are user plus system time of the whole command, the signoff sim command for the tt,
ss and ff columns of vco, ilfd and outbuf load. The machine was shared with other simulations,
so they read high against a quiet core. The runs with the bias cell shared it with seven others
most of the time, and the cell itself slows every run that holds it (failure note "benches: the
bias cell made the block decks up to 2.6 times slower"). The ilfd free run is the run that gives
the prescaler its input (Prescaler below).

==============  ====  =====  ====  =======  ==========  ======  ======  ======  ======
Run             tt    ss     ff    ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
==============  ====  =====  ====  =======  ==========  ======  ======  ======  ======
refbuf 0.4 Vpp  0.86  0.95   0.97  0.86     0.91        1.02    1.10    1.05    0.97
refbuf 1.2 Vpp  0.85  0.94   0.96  0.83     1.00        0.97    0.86    0.99    0.96
refbuf rest     0.80  0.80   0.79  0.83     0.86        0.78    0.83    0.85    0.74
pfd skew        2.85  2.95   2.93  2.96     2.77        2.88    2.69    2.79    2.60
pfd hold        1.21  1.31   1.27  1.30     1.31        1.33    1.30    1.23    1.28
cp              0.19  0.17   0.17  0.21     0.15        0.17    0.17    0.15    0.20
bias            0.13  0.18   0.17  0.20     0.18        0.16    0.15    0.19    0.15
vco             2.63  2.55   2.30  2.39     2.64        2.47    2.53    2.21    2.29
vcobuf          0.22  0.35   0.32  0.25     0.25        0.21    0.23    0.25    0.28
ilfd            9.26  13.20  9.68  9.74     6.74        5.98    6.94    8.22    5.73
ilfd loads      4.67  5.44   4.48  5.15     3.92        5.12    5.59    2.76    5.66
outbuf          0.62  1.00   0.59  0.64     0.73        0.64    0.51    0.78    0.76
outbuf load     1.34  1.15   1.28  0.78     0.73        0.71    0.77    0.85    0.72
ilfd free run   0.39  0.35   0.36  0.37     0.34        0.33    0.46    0.34    0.38
prescaler       0.20  0.15   0.17  0.15     0.17        0.17    0.21    0.20    0.26
div2            0.05  0.03   0.04  0.04     0.04        0.05    0.04    0.04    0.03
==============  ====  =====  ====  =======  ==========  ======  ======  ======  ======

Beyond the table, the signoff run that wrote EXTRACTED is the outbuf load run at tt, the band 5
runs at ff_wcs (ILFD) took 6.52 CPU minutes for codes 0 and 1, which stopped, and 3.26 for code 1
alone, and the two prescaler runs at code 7's own point at ss_cold 0.17 and 0.73.

Reference buffer
----------------

The buffer must give a duty cycle of 45 to 55 % from a 0.4 Vpp and a 1.2 Vpp reference, and
with the reference removed it must rest within 10 % of a rail without toggling.

=============================  ====  ====  ====  =======  ==========  ======  ======  ======  ======
Figure                         tt    ss    ff    ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
=============================  ====  ====  ====  =======  ==========  ======  ======  ======  ======
Duty at 0.4 Vpp (%)            49.6  49.7  49.8  49.7     50.0        49.6    49.6    49.7    49.7
Delay at 0.4 Vpp (ps)          369   523   234   571      311         387     345     482     277
Supply at 0.4 Vpp (uA)         50.1  39.3  77.3  25.3     76.5        49.4    50.9    40.4    75.0
Duty at 1.2 Vpp (%)            49.7  49.7  49.9  49.8     50.1        49.7    49.7    49.8    49.8
Delay at 1.2 Vpp (ps)          285   398   192   409      250         296     271     373     217
Rest level, input removed (V)  1.20  1.14  1.26  1.14     1.14        1.20    1.20    1.14    1.26
Toggles at rest                0     0     0     0        0           0       0       0       0
Met at 0.4 Vpp                 yes   yes   yes   yes      yes         yes     yes     yes     yes
Met at 1.2 Vpp                 yes   yes   yes   yes      yes         yes     yes     yes     yes
Met at rest                    yes   yes   yes   yes      yes         yes     yes     yes     yes
=============================  ====  ====  ====  =======  ==========  ======  ======  ======  ======

Detector
--------

The skew case (``case=0``) needs a reset pulse of at least 150 ps and an up less dn width within
20 % of the applied skew. The hold case (``case=1``) needs the pump held within 1 ns of the
second lone fb edge with less than 1 uA flowing, the hold node above 90 % of vdd, and the pump
released within 1 ns of the reference's return.

============================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Figure                        tt     ss     ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
============================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
up width (ps)                 419    510    355    498      395         420     417     505     357
dn width (ps)                 217    308    152    298      190         219     215     303     155
Reset pulse (ps)              233    329    165    315      209         234     231     324     167
Power (uW)                    178.2  157.9  202.4  155.8    165.4       179.4   177.0   155.7   205.1
Met, skew case                yes    yes    yes    yes      yes         yes     yes     yes     yes
Hold after lone fb edge (ns)  0.29   0.41   0.21   0.41     0.25        0.29    0.29    0.40    0.21
Pump current held (uA)        -0.24  -0.21  -0.22  -0.19    -0.24       -0.24   -0.24   -0.22   -0.22
Release after reference (ns)  0.46   0.63   0.36   0.60     0.43        0.47    0.46    0.62    0.37
Met, hold case                yes    yes    yes    yes      yes         yes     yes     yes     yes
============================  =====  =====  =====  =======  ==========  ======  ======  ======  ======

Charge pump
-----------

Over the vctrl sweep the least and the largest pump current must lie between 3.8 and 4.2 times
the bench's bias current.

============================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Figure                        tt     ss     ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
============================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Bias current (uA)             78.0   77.0   79.7   76.6     78.7        78.0    78.0    77.0    79.7
up current (uA)               314.5  310.1  321.6  305.5    325.3       314.2   314.9   310.6   321.5
dn current (uA)               314.4  310.2  321.3  305.6    326.8       314.1   314.7   310.4   321.3
Least up over the sweep (uA)  310.5  304.0  319.1  303.4    321.5       310.7   310.3   303.4   319.1
Least dn over the sweep (uA)  308.4  298.5  316.9  302.9    312.8       308.8   307.8   296.5   316.7
Largest over the sweep (uA)   315.1  311.3  322.2  305.8    328.6       314.8   315.6   311.9   322.2
Worst mismatch (%)            0.68   1.84   0.68   0.35     2.75        0.62    0.80    2.31    0.77
Leakage (nA)                  0.008  0.358  0.019  0.001    0.311       0.008   0.008   0.360   0.019
Met                           yes    yes    yes    yes      yes         yes     yes     yes     yes
============================  =====  =====  =====  =======  ==========  ======  ======  ======  ======

Bias
----

Icp R1 must lie within 5 % of 0.926 V, the product of 75 uA and the filter's 12.35 kohm.

=============  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Figure         tt      ss      ff      ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
=============  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Bandgap (V)    0.604   0.606   0.604   0.606    0.602       0.608   0.602   0.598   0.608
Icp (uA)       75.0    67.1    84.0    69.0     81.6        68.7    83.0    80.8    69.4
R1 (kohm)      12.35   13.85   11.02   13.45    11.34       13.58   11.12   11.34   13.45
Icp R1 (V)     0.927   0.930   0.926   0.928    0.925       0.932   0.923   0.917   0.933
vmid / vdd     0.4987  0.4984  0.4990  0.4986   0.4987      0.4988  0.4986  0.4981  0.4992
Start-up (us)  0.83    0.89    0.79    0.94     0.92        0.83    0.84    0.89    0.78
Power (mW)     0.518   0.437   0.617   0.445    0.537       0.475   0.573   0.525   0.511
Met            yes     yes     yes     yes      yes         yes     yes     yes     yes
=============  ======  ======  ======  =======  ==========  ======  ======  ======  ======

VCO
---

The VCO is judged against the specification's VCO rows (covered span, band overlap, reach below
and above mid-vctrl, drift reserve and stress), and every row is met at every corner. The
thinnest figures are a drift reserve of 3.5 MHz at ss_cold and a reach below of 43.7 MHz at
ff_hot_low. Against the 50 uA sources the bias cell moves no reach or drift reserve by more than
2.0 MHz and no lock band, and it raises the worst stress, at ff, from 1.587 to 1.610 V.

=======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Figure                   tt     ss     ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
=======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Lowest frequency (GHz)   5.865  5.640  6.106  5.659    6.107       5.629   6.132   6.148   5.613
Highest frequency (GHz)  6.922  6.705  7.142  6.718    7.124       6.701   7.166   7.179   6.685
Overlap (steps)          2.43   1.86   3.10   1.81     2.40        2.24    2.68    2.21    2.52
Reach below (MHz)        51.5   45.8   49.6   44.8     43.7        50.3    53.0    50.5    46.0
Reach above (MHz)        55.6   46.0   69.5   44.8     57.5        53.4    57.4    48.8    63.8
Lock band                13     7      21     7        21          6       22      23      5
Lock band from (GHz)     6.332  6.298  6.344  6.309    6.342       6.329   6.338   6.325   6.347
Lock band to (GHz)       6.495  6.466  6.504  6.473    6.495       6.500   6.491   6.470   6.528
KVCO at lock (MHz/V)     231    212    220    237      220         244     215     201     238
Drift reserve (MHz)      23.0   10.3   29.3   3.5      14.0        23.9    21.4    11.9    30.1
Stress (V)               1.506  1.370  1.610  1.423    1.428       1.475   1.533   1.439   1.560
Met                      yes    yes    yes    yes      yes         yes     yes     yes     yes
=======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======

VCO buffer
----------

The buffer must give at least 0.2 V a side into the ILFD, outbuf and the prescaler, with no node
above 1.65 V. The bias cell sets the buffer's tail, so against a 50 uA source the swing falls at
the wcs passive corners and rises at the bcs ones. The least, 0.230 V at ss, is 30 mV above the
criterion. The supply no longer counts the buffer's 50 uA reference, which the bias cell draws.

=====================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Figure                 tt     ss     ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
=====================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Swing a side (V)       0.263  0.230  0.267  0.252    0.239       0.247   0.257   0.235   0.255
Peak node voltage (V)  1.235  1.231  1.254  1.231    1.225       1.216   1.259   1.265   1.210
Supply (mA)            1.68   1.41   1.94   1.50     1.75        1.55    1.83    1.60    1.63
Met                    yes    yes    yes    yes      yes         yes     yes     yes     yes
=====================  =====  =====  =====  =======  ==========  ======  ======  ======  ======

ILFD
----

The ilfd bench drives vcobuf and the core from the VCO's least swing on the lock band, with the
real outbuf and prescaler as loads, and is judged against the specification's ILFD rows (the
lock band's margin, the covered span and stress). With the bias cell one array code holds the
lock band at every corner and crossing, and the thinnest margin is 7.9 MHz at ss.

Each edge is the outermost locked frequency of a bracket of at most 6.25 MHz, so a margin can be
up to 6.25 MHz better than the table gives but never worse. The margins are the bench's own and
set the verdict.

The bench now keeps the array code in the calibration's order, nearest the VCO's frequency at
vdd/2 by each code's free-running frequency less 37.5 MHz of pull, the first that acquires lock
at 6.4 GHz (commit c38070a). Run again on that commit at all nine corners (tt, ss and ff through
signoff, the crossings with ``python3 python/pictil/bench.py ilfd --corner CORNER`` and the same
netlist as below), it kept the code of the table below on its first try at every corner, with the
same margins, cover and stress.

======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Figure                  tt     ss     ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Lock band               13     7      21     7        21          6       22      23      6
Band from (GHz)         6.332  6.308  6.344  6.310    6.342       6.330   6.338   6.325   6.313
Band to (GHz)           6.495  6.467  6.503  6.474    6.495       6.500   6.491   6.471   6.490
VCO swing (V)           0.356  0.266  0.421  0.339    0.327       0.330   0.385   0.319   0.365
Array code              2      1      4      1        4           1       4       4       1
Code locks from (GHz)   6.293  6.300  6.196  6.270    6.270       6.238   6.243   6.308   6.195
Code locks to (GHz)     6.576  6.491  6.529  6.512    6.514       6.516   6.535   6.520   6.510
Band lock margin (MHz)  39.8   7.9    26.0   37.5     18.4        15.9    44.6    17.5    20.0
Covered from (GHz)      5.637  5.484  5.846  5.418    5.921       5.428   5.889   5.956   5.395
Covered to (GHz)        6.895  6.661  7.133  6.674    7.119       6.677   7.139   6.972   6.671
Stress (V)              1.263  1.195  1.313  1.209    1.186       1.274   1.249   1.184   1.329
Met                     yes    yes    yes    yes      yes         yes     yes     yes     yes
======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======

Against the 50 uA sources the margin fell at ss (13.2 to 7.9 MHz), ss_cold (42.3 to 37.5) and
tt_wcs (19.7 to 15.9), where the cell gives 44.7 to 45.9 uA. At ss both edges of code 1 move
inward, from 6.295 to 6.300 GHz and from 6.501 to 6.491 GHz, because the VCO's least swing on
the lock band falls from 0.294 to 0.266 V and vcobuf's tail follows the cell. The margin grew at
ff (14.9 to 26.0), ff_hot_low (9.9 to 18.4), ss_bcs (2.5 to 17.5) and ff_wcs (-6.9 to 20.0), held
at tt (38.5 to 39.8) and fell at tt_bcs (57.1 to 44.6), where the band search now takes band 22.

At tt_bcs the ilfd bench's band search takes band 22, the VCO bench's choice, where on 50 uA
sources it took band 23. At ff_wcs it takes band 6, which runs from 6.313 to 6.490 GHz, while
the VCO bench takes band 5 (6.347 to 6.528 GHz) as the band nearest 6.4 GHz at mid-vctrl. No code
was shown to hold band 5: at its swing (0.369 V) code 1 locks from 6.194 to 6.511 GHz and misses
its top by 16.6 MHz, and the run for code 0 did not bracket that code's upper edge within its six
decision runs, so it gave no figure (``python3 python/pictil/ilfd_codes.py --corner ff_wcs --band
5 --codes 1``, and the same with ``--codes 0,1``, with ``SIGNOFF_NETLIST=EXTRACTED``).
At ss_bcs the array walk stopped between codes 1 and 0, which did not both hold at their
midpoint, so the covered span there ends at code 1's upper edge. The span holds 6.25 to 6.55 GHz
at every corner.

Output buffer
-------------

The buffer must give at least 0.8 Vpp differential at every point of its sweep. The block deck
(benches/outbuf.sp) drives the buffer alone from a source, and the outbuf bench drives it from
vcobuf, with the drawn ILFD core and the prescaler on vcobuf, into the mixer load (Output buffer,
Testbench). Both feed outbuf from the bias cell, and both are met at every corner.

======================  ====  ====  =====  =======  ==========  ======  ======  ======  ======
Block deck              tt    ss    ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
======================  ====  ====  =====  =======  ==========  ======  ======  ======  ======
Swing at 6.4 GHz (Vpp)  1.87  1.17  2.42   1.46     1.75        1.73    2.01    1.39    2.22
Least swing (Vpp)       1.53  0.90  2.15   1.20     1.40        1.39    1.67    1.08    1.86
Power (mW)              8.31  6.36  10.20  6.46     8.40        8.03    8.58    6.93    9.88
Met                     yes   yes   yes    yes      yes         yes     yes     yes     yes
======================  ====  ====  =====  =======  ==========  ======  ======  ======  ======

========================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
outbuf bench              tt     ss     ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
========================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Swing at 6.4 GHz (Vpp)    1.751  0.873  2.394  1.343    1.512       1.557   1.931   1.144   2.103
Least swing (Vpp)         1.682  0.846  2.354  1.278    1.469       1.486   1.866   1.107   2.027
Highest power (mW)        8.14   6.03   10.21  6.23     8.30        7.75    8.51    6.79    9.65
Stress (V)                1.106  0.964  1.247  1.107    1.003       1.064   1.142   1.002   1.185
Bias cell to outbuf (uA)  50.0   44.7   56.0   45.9     54.4        45.8    55.3    53.9    46.2
Band and code at 6.4 GHz  13, 3  7, 1   21, 5  7, 1     21, 5       6, 1    22, 5   23, 5   6, 1
Met                       yes    yes    yes    yes      yes         yes     yes     yes     yes
========================  =====  =====  =====  =======  ==========  ======  ======  ======  ======

The least swing of the outbuf bench is 0.846 Vpp at ss, 5.8 % above the limit, and every
crossing lies above it. The block deck, which took its current from a 50 uA mirror before, gives
0.90 Vpp at ss against 0.94 Vpp. The power row is judged at tt alone, where outbuf takes
8.14 mW of its 8.4 mW share. The same figure is 8.51 mW at tt_bcs and 9.7 to 10.2 mW at ff and
ff_wcs, where the power budget sets no figure.

Prescaler
---------

Each corner runs the prescaler at its hardest point, the ILFD's fastest output with its weakest
swing. The input frequency is the free-running output of array code 0 plus 50 MHz for its upper
lock edge, rounded up to 10 MHz. The swing is the least side amplitude over the eight codes
(code 7 at every corner), rounded down to 10 mV. Both come from one free-running run of the ilfd
deck on EXTRACTED with its real loads (``free_running`` in python/pictil/ilfd_bench.py, with half
the peak-to-peak of dp and of dn over the last 2 ns of each code, the lesser of the two). At every
corner but ss_bcs, where the walk ended at code 1, half the top of the ilfd bench's covered span
lies 3 to 33 MHz below this input frequency. Every period of the output must lie within 1 % of 16
input periods. At ss_cold the prescaler does not divide (Misses).

================  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Figure            tt      ss      ff      ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
================  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Input (GHz)       3.47    3.35    3.57    3.37     3.57        3.36    3.58    3.58    3.35
Swing a side (V)  0.25    0.12    0.37    0.23     0.22        0.18    0.34    0.25    0.21
Output (MHz)      216.9   209.3   223.1   --       223.1       210.0   223.8   223.8   209.4
Ratio             16.000  16.006  16.000  --       16.000      16.000  16.000  16.000  16.000
Supply (mA)       0.607   0.383   0.736   --       0.687       0.567   0.648   0.489   0.701
Met               yes     yes     yes     no       yes         yes     yes     yes     yes
================  ======  ======  ======  =======  ==========  ======  ======  ======  ======

Divide-by-2
-----------

The divider must divide by 2 within 1 %, and it does at every corner.

============  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Figure        tt      ss      ff      ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
============  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Output (MHz)  100.00  100.00  100.00  100.00   100.00      100.00  100.00  100.00  100.00
Duty          0.495   0.494   0.497   0.494    0.496       0.495   0.495   0.494   0.498
Delay (ps)    181     259     135     247      181         182     181     254     134
Supply (uA)   4.14    4.13    4.45    4.04     4.28        4.20    4.07    4.03    4.58
Met           yes     yes     yes     yes      yes         yes     yes     yes     yes
============  ======  ======  ======  =======  ==========  ======  ======  ======  ======

Real cells against copies
-------------------------

The ilfd deck can load vcobuf and the core with copies of the input stages of outbuf and the
prescaler (``loads=0``) instead of the cells (``loads=1``). For each corner we ran the lock edges
of the lock band's array code both ways on EXTRACTED, with the code and the VCO swing of the ilfd
table (the swing as the ilfd bench prints it, to six digits). The shift is the edge with copies
less the edge with cells.

=======================  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Figure                   tt      ss      ff      ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
=======================  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Cells, low edge (GHz)    6.2942  6.2954  6.2153  6.2641   6.2794      6.2265  6.2577  6.3181  6.3533
Cells, high edge (GHz)   6.5742  6.4922  6.5221  6.5172   6.5076      6.5189  6.5293  6.5142  6.6745
Copies, low edge (GHz)   6.3002  6.3076  6.2494  6.2436   6.2945      6.2290  6.2677  6.3317  6.4012
Copies, high edge (GHz)  6.6025  6.5242  6.5578  6.5449   6.5383      6.5489  6.5550  6.5350  6.7158
Low edge shift (MHz)     6.0     12.2    34.1    -20.6    15.1        2.5     10.1    13.7    47.8
High edge shift (MHz)    28.4    32.0    35.7    27.7     30.7        30.0    25.7    20.8    41.3
=======================  ======  ======  ======  =======  ==========  ======  ======  ======  ======

The copies raise the upper edge by 20.8 to 41.3 MHz at every corner, so they overstate the lock
range at the top. The lower edge moves by 2.5 to 47.8 MHz upward, except at ss_cold, where it
falls by 20.6 MHz. The ilfd bench therefore keeps the real cells (``LOADS = 1`` in
python/pictil/ilfd_bench.py), which every ILFD figure in this note already used, and the copies
stay in the deck for this comparison only.

These runs search the one code's edges alone, where the ilfd bench closes them together with
the edges of its array walk. On commit 0d4ac40 the cells' edges agreed with that commit's ilfd
bench within 1.5 MHz, except the upper edge at ss (8.7 MHz lower here) and the lower edge at
ss_bcs (3.7 MHz lower here). These runs were not repeated with the bias cell, so the table above
holds the 50 uA sources, the codes and swings of that commit.

Array codes against the VCO
---------------------------

The band search reads band 16 first on array code 3, so the search depends on where band 16 falls
in code 3's lock range. We ran the vco bench and the array code survey of ilfd_codes at every
corner on commit cd67bcf, before the survey entered the logic, with the drawn core::

   SIGNOFF_NETLIST=EXTRACTED PYTHONPATH=python python3 python/pictil/ilfd_codes.py \
       --corner CORNER --codes 0,1,2,3,4,5,6,7 --out OUT

The tt, ss and ff band frequencies come from ``signoff sim signoff/pictil.toml vco --corner
CORNER -j 1`` and those at the crossings from ``python3 python/pictil/bench.py vco --corner
CORNER`` with the same netlist. The free-running frequencies (GHz of VCO, doubled from the
divider's output) come from the survey's one free-running run, and the lock range of code 3 from
its edge runs with the VCO's swing on the lock band. The edge runs at tt_bcs, ss_bcs and ff_wcs
were stopped after codes 4, 2 and 3 to free the machine, so code 3's range at ss_bcs was not run.
Band 16 is its frequency at vctrl vdd/2 (schematic VCO), and its distance from code 3's centre is
the centre of the lock range, not the free-running frequency.

==========  =======  ======  ======  ======  ======  ======  ======  ======  ======  ============  ===================
Corner      Band 16  Code 0  Code 1  Code 2  Code 3  Code 4  Code 5  Code 6  Code 7  Code 3 range  Band 16 off (MHz)
==========  =======  ======  ======  ======  ======  ======  ======  ======  ======  ============  ===================
tt          6.315    6.820   6.661   6.495   6.356   6.188   6.066   5.936   5.828   6.148-6.443   +20
ss          6.092    6.596   6.430   6.255   6.110   5.939   5.816   5.685   5.577   5.991-6.183   +5
ff          6.541    7.032   6.880   6.722   6.589   6.432   6.312   6.188   6.081   6.386-6.685   +6
ss_cold     6.111    6.627   6.461   6.289   6.143   5.975   5.848   5.715   5.605   5.934-6.215   +36
ff_hot_low  6.537    7.021   6.868   6.707   6.574   6.410   6.293   6.168   6.063   6.433-6.671   -15
tt_wcs      6.082    6.605   6.439   6.266   6.123   5.951   5.828   5.700   5.590   5.929-6.214   +11
tt_bcs      6.575    7.053   6.900   6.741   6.607   6.448   6.327   6.200   6.094   6.426-6.690   +17
ss_bcs      6.593    7.058   6.905   6.744   6.608   6.444   6.322   6.193   6.085   not run       not run
ff_wcs      6.058    6.592   6.428   6.258   6.116   5.947   5.825   5.695   5.586   5.890-6.217   +4
==========  =======  ======  ======  ======  ======  ======  ======  ======  ======  ============  ===================

Band 16 lies within 36 MHz of code 3's centre at the eight corners where the range was run, and
code 3's lock half range is 96 MHz (ss) to 163 MHz (ff_wcs). At ss_bcs band 16 is 15 MHz below
code 3's free-running frequency, and the other codes' centres there lie 25 to 40 MHz below their
free-running frequencies. The lock ranges of codes 0 to 2 at ss_bcs are 145, 156 and 180 MHz wide,
the narrowest of the nine corners.

Cold start
----------

The coldstart bench fits the behavioural loop at its corner from the block decks and runs it with
the logic from power-on, with the reference leading and lagging where the loop first closes (note
"Behavioural loop model", section Cold start). We ran it at the six crossings on commit a4bc25d,
two runs at a time, from the top of the tree with SIGNOFF_HEADER unset::

   SIGNOFF_NETLIST=COLDCELLS PYTHONPATH=python python3 python/pictil/bench.py coldstart \
       --corner CORNER --out OUT

COLDCELLS is the cells file that signoff wrote for ``signoff sim signoff/pictil.toml coldstart
--corner ss -j 1`` on commit 62bddd8. Its ilfd_core is the same capacitance-only extraction as
that of EXTRACTED, and its vco, vcobuf, prescaler, bias and outbuf are the same schematic cells,
compared subcircuit by subcircuit. It also holds the pfd, cp, lpf and div2 that the fit measures,
which EXTRACTED (the ilfd bench's cells) lacks. The tt, ss and ff columns come from ``signoff sim
signoff/pictil.toml coldstart --corner CORNER -j 1`` on commit a4bc25d, which simulates the same
cells. Every figure is from the model fitted to the schematic with the extracted ilfd_core. The
minutes are the bench's wall time on the shared machine.

=========================  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Figure                     tt      ss      ff      ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
=========================  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Lock time, leading (us)    45.39   45.39   45.39   45.39    45.39       45.39   45.39   45.39   45.39
Lock time, lagging (us)    45.39   45.39   45.39   45.39    45.39       45.39   45.39   45.39   45.39
Closure, leading (ps)      784     2367    1625    2359     1219        338     7       1331    1944
Closure, lagging (ps)      -1999   -1099   -1604   -2196    -1903       -2143   -1395   -2348   -366
Search sign errors         0       0       0       0        0           0       0       0       0
Search reads               8       20      12      12       8           8       8       8       20
Runs                       2       5       3       3        2           2       2       2       5
Band kept, both runs       13, 13  7, 7    21, 21  7, 7     21, 21      6, 6    22, 22  23, 23  6, 5
Band nearest 6.4 GHz       13      7       21      7        21          6       22      23      6
Array code kept            2       1       4       1        4           1       4       4       1
Static error, worse (ps)   -2.04   -0.46   -4.57   0.07     -3.43       -3.92   -2.50   -0.64   -2.31
Minutes                    2.7     4.5     3.4     3.5      3.0         2.9     2.7     2.9     4.3
Met                        yes     yes     yes     yes      yes         yes     yes     yes     yes
=========================  ======  ======  ======  =======  ==========  ======  ======  ======  ======

The band kept is given for the run with the reference leading, then lagging. Every run made at
every corner locked with one calibration try, 45.39 us after the release of
reset, raised neither cal_fail nor no_lock and made no search sign error. The lock time is the
logic's own sequence, because the phase error had already settled in the calibration's
closed-loop try, 35.9 to 37.1 us after reset. Every run kept the band nearest 6.4 GHz in the
model's table but the lag run at ff_wcs, which kept band 5 (6.418 GHz at vdd/2) where band 6
(6.383 GHz) is 1.3 MHz nearer. Each reads within two counts of 512 over 512 cycles, and a tie
keeps the faster band, so this is the search's own resolution and not a sign error. The fit's
own band and code (``fit_band`` and ``fit_array``) were those of the runs at every corner, with
band 5 at ff_wcs. The band search case of the design review (R36) is closed in the model: at
ss_bcs the search now keeps band 23 with code 4, and at ff_hot_low it keeps the nearest band and
locks with a static error of 3.4 ps, where the earlier search ended one band away and locked
with 35 ps.

The run with the reference leading at tt_bcs closed with the reference only 6.7 ps ahead, since the bench takes any
second run on the other side. At ss and ff_wcs the other side came only from the run aimed just
short of half a period (failure note "coldstart: no run closed the loop with the reference
leading at ss after the survey"). At ff_wcs the start angle also chose between bands 5 and 6,
so the closure error did not follow the angle.

The search reads of the runs kept, as band/array code and judgement, were:

- tt, leading: 16/3 slow, 13/2 fast, 14/2 slow, 13/2 fast. Lagging: 16/3 slow, 14/2 slow, 13/2 fast,
  14/3 slow.
- ss, both: 16/3 slow, 6/1 fast, 7/1 fast, 8/1 slow.
- ff, leading: 16/3 fast, 21/4 fast, 21/4 fast, 22/4 slow. Lagging: 16/3 fast, 20/4 fast, 22/4 slow,
  21/4 fast.
- ss_cold, leading: 16/3 slow, 7/1 fast, 7/1 fast, 8/1 slow. Lagging: 16/3 slow, 7/1 fast, 8/1 slow,
  7/1 fast.
- ff_hot_low, both: 16/3 fast, 20/4 fast, 21/4 fast, 22/4 slow.
- tt_wcs, leading: 16/3 slow, 5/1 fast, 7/1 slow, 6/1 fast. Lagging: 16/3 slow, 6/1 fast, 6/1 fast,
  7/1 slow.
- tt_bcs, leading: 16/3 fast, 22/4 fast, 23/4 slow, 22/4 fast. Lagging: 16/3 fast, 22/4 fast, 22/4 fast,
  23/4 slow.
- ss_bcs, leading: 16/3 fast, 23/4 fast, 23/4 fast, 24/4 slow. Lagging: 16/3 fast, 22/4 fast, 23/4 fast,
  24/4 slow.
- ff_wcs, both: 16/3 slow, 5/1 fast, 6/1 slow, 5/1 fast.

The first read is always band 16 on code 3 (the START register), and every later read is on the
code that the survey puts nearest it.

Misses
------

Prescaler at ss_cold
  With the bias cell the ILFD core takes 45.8 uA at ss_cold, and its weakest code (code 7) swings
  0.237 V a side free running, against 0.269 V on a 50 uA source. The hardest point is then
  3.37 GHz from 0.23 V, and the prescaler does not divide there. Code 7's own point, 2.86 GHz from
  0.23 V, divides, and so does every frequency up to 3.0 GHz from that swing (the prescaler
  command with ``--param fin=2.86e9 --param vin=0.23``, and the same with ``--param sweep=1``).
  On the 50 uA source the case was met with less than 20 mV of swing to spare. The failure note
  "prescaler: no division at ss_cold once the bias cell feeds the ILFD" gives the runs and the
  note "prescaler: no division from the least ILFD swing at the top frequency, ss_cold" the
  cause in the prescaler's clock inverters.

ILFD at ff_wcs (closed with the bias cell)
  With the bias cell's 46.2 uA the ilfd bench's band search takes band 6, and code 1 locks from
  6.195 to 6.510 GHz over the band's 6.313 to 6.490 GHz, a margin of 20.0 MHz. The rest of this
  entry describes the miss on 50 uA sources (commit 0d4ac40), which no run has shown mended for
  band 5, the VCO bench's choice (ILFD above). There band 5 ran from 6.346 to 6.525 GHz and
  code 0 locked from 6.353 to 6.674 GHz, so the band lock margin was -6.9 MHz. Code 1 locked from
  6.179 to 6.514 GHz and missed the top of the band by 11.2 MHz (``python3
  python/pictil/ilfd_codes.py --corner ff_wcs --band 5 --codes 1`` with
  ``SIGNOFF_NETLIST=EXTRACTED``). Codes 0 and 1 overlapped over 161 MHz, and band 5 spanned
  179 MHz, the widest of the nine lock bands, so no code held a band whose bottom lay between
  6.335 and 6.353 GHz. On the schematic core code 0
  locked from 6.339 GHz and held the band by 5.9 MHz. Three changes to ilfd_core were tried on
  the capacitance-only extraction and none was kept. Re-centring by the fixed capacitor gave
  +3.3 MHz here but +2.8 MHz at ff_hot_low. Larger injection capacitors gave -4.0 MHz and no
  wider lock range. An array step 1.5 % smaller gave +9.1 MHz here but +3.6 MHz at ss_bcs. Code
  4's margins at ss_bcs and ff_hot_low pull opposite ways and add up to only 12 to 13 MHz. The
  failure note "ilfd: no array code holds the lock band at ff with wcs passives, on the drawn
  core" gives the figures.

ILFD at ss_bcs (closed on the drawn core)
  On the schematic core no code held band 23, and the best was code 5 at -31.6 MHz (failure
  note "ilfd: no array code holds the lock band at ss with bcs passives"). On the drawn core fed
  from 50 uA sources code 4 locked from 6.322 to 6.514 GHz and band 23 ran from 6.324 to
  6.471 GHz, a margin of 2.5 MHz. With the bias cell's 53.0 uA code 4 locks from 6.308 to
  6.520 GHz and band 23 runs from 6.325 to 6.471 GHz, so the margin is 17.5 MHz. The cause noted
  for the schematic core still holds, since the array's step near 6.4 GHz is wider than the lock
  range less the band's span, and band 5 at ff_wcs has no code shown to hold it.

VCO at ss_bcs (mended)
  Before the low-band varactor was parked at vss, band 24 had a drift reserve of -1.2 MHz at
  ss_bcs. The mend is described in the failure note "vco: no drift reserve for band 24 at ss
  with bcs passives", and the VCO table above is from the mended cell, with a reserve of
  11.9 MHz at ss_bcs and every row met at tt, ss and ff.
