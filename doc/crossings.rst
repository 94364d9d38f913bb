Corner crossings
================

CI runs every bench at tt, ss and ff, which pair slow devices with a hot, low supply and wcs
passives and fast devices with a cold, high supply and bcs passives. Six crossings break those
pairings. We ran the shortest bench of each analog block once at each crossing, and at tt, ss and
ff beside them, to find the blocks that work only where the pairings hold. The benches that hold
the ILFD core (vco, vcobuf, ilfd, ilfd loads and the outbuf load bench) ran on the
capacitance-only extraction of the drawn ilfd_core, with every other cell from the schematic.
Every other figure in this note is from the schematic.

One block stops working at a crossing. On the drawn core no array code holds the whole lock band
at ff_wcs, where the schematic core held it by 5.9 MHz. The two misses of the schematic core are
gone. At ss_bcs array code 4 now holds the lock band by 2.5 MHz, and at ss_cold the prescaler
divides the ILFD's fastest, weakest output, because the drawn core swings further. Both margins
are thin. Every other block meets its own criterion at all nine corners, the VCO after one mend.
The miss and the two closed cases are described at the end, and the miss is listed in
signoff/pending.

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

The vco, vcobuf, ilfd, ilfd loads, outbuf, outbuf load and prescaler runs were made on commit
0d4ac40, which holds the drawn and resized ilfd_core and the widened outbuf pre-driver. The
runs of refbuf, cp and pfd at all nine corners were made on commit 44c6c4f, which holds the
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

CPU minutes are user plus system time of the whole command. The machine was shared with other
simulations, so they read high against a quiet core. The ilfd free run is the run that gives the
prescaler its input (Prescaler below).

==============  ====  ====  ====  =======  ==========  ======  ======  ======  ======
Run             tt    ss    ff    ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
==============  ====  ====  ====  =======  ==========  ======  ======  ======  ======
refbuf 0.4 Vpp  0.86  0.95  0.97  0.86     0.91        1.02    1.10    1.05    0.97
refbuf 1.2 Vpp  0.85  0.94  0.96  0.83     1.00        0.97    0.86    0.99    0.96
refbuf rest     0.80  0.80  0.79  0.83     0.86        0.78    0.83    0.85    0.74
pfd skew        2.85  2.95  2.93  2.96     2.77        2.88    2.69    2.79    2.60
pfd hold        1.21  1.31  1.27  1.30     1.31        1.33    1.30    1.23    1.28
cp              0.19  0.17  0.17  0.21     0.15        0.17    0.17    0.15    0.20
bias            0.13  0.18  0.17  0.20     0.18        0.16    0.15    0.19    0.15
vco             2.69  3.02  2.94  2.36     3.32        3.16    3.58    1.94    3.01
vcobuf          0.15  0.13  0.16  0.18     0.18        0.14    0.16    0.15    0.17
ilfd            5.51  6.99  6.95  7.69     5.22        6.98    7.44    6.78    9.69
ilfd loads      4.67  5.44  4.48  5.15     3.92        5.12    5.59    2.76    5.66
outbuf          0.15  0.18  0.15  0.17     0.17        0.18    0.18    0.16    0.19
outbuf load     1.00  1.22  1.14  1.20     1.01        1.17    1.33    1.11    1.19
ilfd free run   0.29  0.24  0.34  0.31     0.33        0.27    0.27    0.23    0.27
prescaler       0.24  0.27  0.25  0.22     0.31        0.33    0.31    0.19    0.28
div2            0.05  0.03  0.04  0.04     0.04        0.05    0.04    0.04    0.03
==============  ====  ====  ====  =======  ==========  ======  ======  ======  ======

Beyond the table, the signoff run that wrote EXTRACTED took 0.85 CPU minutes, the code 1 run at
ff_wcs (Misses) 3.74, and each of the four prescaler runs below 0.26 V at ss_cold 0.29 to 0.33.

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
thinnest figures are a drift reserve of 2.6 MHz and a reach above of 43.2 MHz, both at ss_cold.
The drawn core moves no reach or drift reserve by more than 0.7 MHz from the schematic core's,
and the lock bands are unchanged.

=======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Figure                   tt     ss     ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
=======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Lowest frequency (GHz)   5.865  5.641  6.107  5.660    6.107       5.631   6.130   6.146   5.615
Highest frequency (GHz)  6.922  6.703  7.150  6.716    7.129       6.698   7.173   7.183   6.681
Overlap (steps)          2.43   1.81   3.13   1.78     2.41        2.19    2.74    2.27    2.49
Reach below (MHz)        51.6   45.4   50.8   45.1     44.5        49.2    55.0    51.8    45.0
Reach above (MHz)        55.7   45.1   70.9   43.2     57.9        52.6    58.8    50.0    63.1
Lock band                13     7      21     7        21          6       22      23      5
Lock band from (GHz)     6.332  6.302  6.346  6.310    6.342       6.329   6.338   6.324   6.346
Lock band to (GHz)       6.495  6.466  6.507  6.473    6.498       6.499   6.492   6.470   6.525
KVCO at lock (MHz/V)     231    215    224    237      225         241     220     199     233
Drift reserve (MHz)      22.7   10.5   30.9   2.6      14.6        23.4    21.3    11.7    29.8
Stress (V)               1.503  1.392  1.587  1.439    1.411       1.495   1.508   1.413   1.580
Met                      yes    yes    yes    yes      yes         yes     yes     yes     yes
=======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======

VCO buffer
----------

The buffer must give at least 0.2 V a side into the ILFD, outbuf and the prescaler, with no node
above 1.65 V. With the drawn core and the widened outbuf as its loads the swing is 8 to 14 mV
less than with the earlier cells, and the least, 0.227 V at ss_bcs, is 27 mV above the
criterion.

=====================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Figure                 tt     ss     ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
=====================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Swing a side (V)       0.264  0.246  0.247  0.269    0.229       0.263   0.242   0.227   0.270
Peak node voltage (V)  1.239  1.268  1.213  1.267    1.202       1.252   1.225   1.252   1.244
Supply (mA)            1.73   1.58   1.80   1.66     1.71        1.73    1.74    1.60    1.79
Met                    yes    yes    yes    yes      yes         yes     yes     yes     yes
=====================  =====  =====  =====  =======  ==========  ======  ======  ======  ======

ILFD
----

The ilfd bench drives vcobuf and the core from the VCO's least swing on the lock band, with the
real outbuf and prescaler as loads, and is judged against the specification's ILFD rows (the
lock band's margin, the covered span and stress). On the drawn core one array code holds the
lock band at every corner but ff_wcs, where code 0 starts 6.9 MHz above the band's bottom. At
ss_bcs, which missed on the schematic core, code 4 holds the band by 2.5 MHz.

Each edge is the outermost locked frequency of a bracket of at most 6.25 MHz, so a margin can be
up to 6.25 MHz better than the table gives but never worse. The margins are the bench's own and
set the verdict.

======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Figure                  tt     ss     ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Lock band               13     7      21     7        21          6       23      23      5
Band from (GHz)         6.332  6.308  6.346  6.310    6.343       6.329   6.314   6.324   6.346
Band to (GHz)           6.495  6.467  6.507  6.474    6.498       6.499   6.467   6.471   6.525
VCO swing (V)           0.353  0.294  0.384  0.361    0.298       0.357   0.345   0.284   0.397
Array code              2      1      4      1        4           1       4       4       0
Code locks from (GHz)   6.294  6.295  6.214  6.264    6.278       6.227   6.257   6.322   6.353
Code locks to (GHz)     6.574  6.501  6.522  6.516    6.508       6.519   6.529   6.514   6.674
Band lock margin (MHz)  38.5   13.2   14.9   42.3     9.9         19.7    57.1    2.5     -6.9
Covered from (GHz)      5.637  5.468  5.865  5.408    5.929       5.416   5.904   5.964   5.383
Covered to (GHz)        6.894  6.655  7.124  6.678    7.114       6.680   7.131   6.801   6.674
Stress (V)              1.260  1.216  1.305  1.203    1.177       1.295   1.256   1.185   1.322
Met                     yes    yes    yes    yes      yes         yes     yes     yes     no
======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======

Against the schematic core the margin grew at tt (26.8 to 38.5 MHz), tt_bcs (47.5 to 57.1) and
ss_bcs (-36.7 to 2.5), held at ss (12.8 to 13.2) and shrank at ff (55.8 to 14.9), ss_cold (59.0
to 42.3), ff_hot_low (22.6 to 9.9), tt_wcs (33.3 to 19.7) and ff_wcs (5.9 to -6.9). At the four
bcs corners the lock band's code now starts 32 to 43 MHz lower, and at the three wcs crossings 9
to 28 MHz higher, partly because the drawn wiring is a fixed capacitance that does not follow
the capacitor corner.

At tt_bcs the ilfd bench's band search takes band 23, which lies 12.4 MHz below 6.4 GHz at
mid-vctrl against 12.7 MHz above for band 22, the VCO bench's choice and the one the ilfd bench
took on the schematic core. Code 4 holds band 22 as well, by 37 MHz. At ss_bcs the array walk
stopped between codes 2 and 1, which did not both hold at their midpoint, so the covered span
there ends at code 2's upper edge. The span holds 6.25 to 6.55 GHz at every corner.

Output buffer
-------------

The buffer must give at least 0.8 Vpp differential at every point of its sweep. The block deck
(benches/outbuf.sp) drives the buffer alone from a source, and the outbuf bench drives it from
vcobuf, with the drawn ILFD core and the prescaler on vcobuf, into the mixer load (Output buffer,
Testbench). Both ran on the widened pre-driver, and both are met at every corner.

======================  ====  ====  ====  =======  ==========  ======  ======  ======  ======
Block deck              tt    ss    ff    ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
======================  ====  ====  ====  =======  ==========  ======  ======  ======  ======
Swing at 6.4 GHz (Vpp)  1.87  1.22  2.37  1.51     1.71        1.79    1.93    1.34    2.27
Least swing (Vpp)       1.52  0.94  2.07  1.25     1.35        1.46    1.58    1.03    1.93
Power (mW)              8.27  6.69  9.73  6.71     8.02        8.39    8.12    6.59    10.24
Met                     yes   yes   yes   yes      yes         yes     yes     yes     yes
======================  ====  ====  ====  =======  ==========  ======  ======  ======  ======

==========================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
outbuf bench                tt     ss     ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
==========================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Swing at 6.4 GHz (Vpp)      1.749  0.862  2.394  1.339    1.509       1.555   1.929   1.129   2.106
Least swing (Vpp)           1.680  0.836  2.354  1.274    1.466       1.484   1.864   1.093   2.028
Highest power (mW)          8.14   6.02   10.21  6.23     8.30        7.75    8.50    6.78    9.66
Stress (V)                  1.106  0.964  1.247  1.105    1.003       1.063   1.142   0.999   1.185
Bias cell to outbuf (uA)    50.0   44.7   56.0   45.9     54.4        45.8    55.3    53.9    46.2
Band and code at 6.4 GHz    13, 3  7, 1   21, 5  7, 1     21, 5       6, 1    22, 5   23, 5   5, 1
Met                         yes    yes    yes    yes      yes         yes     yes     yes     yes
==========================  =====  =====  =====  =======  ==========  ======  ======  ======  ======

The least swing of the outbuf bench is 0.836 Vpp at ss, 4.5 % above the limit, and every
crossing lies above it. The power row is judged at tt alone, where outbuf takes 8.14 mW of its
8.4 mW share. The same figure is 8.50 mW at tt_bcs and about 10 mW at ff and ff_wcs, where the
power budget sets no figure.

Prescaler
---------

Each corner runs the prescaler at its hardest point, the ILFD's fastest output with its weakest
swing. The input frequency is the free-running output of array code 0 plus 50 MHz for its upper
lock edge, rounded up to 10 MHz. The swing is the least side amplitude over the eight codes
(code 7 at every corner), rounded down to 10 mV. Both come from one free-running run of the ilfd
deck on EXTRACTED with its real loads (``free_running`` in python/pictil/ilfd_bench.py, with half
the peak-to-peak of dp and of dn over the last 2 ns of each code, the lesser of the two). At every
corner but ss_bcs, where the walk ended at code 2, half the top of the ilfd bench's covered span
lies 5 to 21 MHz below this input frequency. Every period of the output must lie within 1 % of 16
input periods.

================  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Figure            tt      ss      ff      ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
================  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Input (GHz)       3.46    3.35    3.58    3.36     3.57        3.35    3.59    3.59    3.35
Swing a side (V)  0.25    0.15    0.33    0.26     0.20        0.21    0.30    0.23    0.24
Output (MHz)      216.2   209.4   223.8   209.9    223.1       209.4   224.4   224.4   209.4
Ratio             16.000  16.001  16.000  16.008   16.000      16.000  16.000  16.000  16.000
Supply (mA)       0.606   0.414   0.737   0.369    0.687       0.580   0.637   0.476   0.704
Met               yes     yes     yes     yes      yes         yes     yes     yes     yes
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
the edges of its array walk. The cells' edges agree with the bench's within 1.5 MHz, except the
upper edge at ss (8.7 MHz lower here) and the lower edge at ss_bcs (3.7 MHz lower here). The
margin at ss_bcs is smaller than that spread.

Misses
------

ILFD at ff_wcs
  Band 5 runs from 6.346 to 6.525 GHz and code 0 locks from 6.353 to 6.674 GHz, so the band
  lock margin is -6.9 MHz. Code 1, which the bench tries first here, locks from 6.179 to
  6.514 GHz and misses the top of the band by 11.2 MHz (``python3 python/pictil/ilfd_codes.py
  --corner ff_wcs --band 5 --codes 1`` with ``SIGNOFF_NETLIST=EXTRACTED``). Codes 0 and 1
  overlap over 161 MHz, and band 5 spans 179 MHz, the widest of the nine lock bands, so no code
  holds a band whose bottom lies between 6.335 and 6.353 GHz. On the schematic core code 0
  locked from 6.339 GHz and held the band by 5.9 MHz. Three changes to ilfd_core were tried on
  the capacitance-only extraction and none was kept. Re-centring by the fixed capacitor gave
  +3.3 MHz here but +2.8 MHz at ff_hot_low. Larger injection capacitors gave -4.0 MHz and no
  wider lock range. An array step 1.5 % smaller gave +9.1 MHz here but +3.6 MHz at ss_bcs. Code
  4's margins at ss_bcs and ff_hot_low pull opposite ways and add up to only 12 to 13 MHz. The
  failure note "ilfd: no array code holds the lock band at ff with wcs passives, on the drawn
  core" gives the figures, and signoff/pending lists the miss as ilfd_ff_wcs.

ILFD at ss_bcs (closed on the drawn core)
  On the schematic core no code held band 23, and the best was code 5 at -31.6 MHz (failure
  note "ilfd: no array code holds the lock band at ss with bcs passives"). On the drawn core
  code 4 locks from 6.322 to 6.514 GHz and band 23 runs from 6.324 to 6.471 GHz, so the margin
  is 2.5 MHz, because code 4 now starts 38 MHz lower (ILFD above). The cause noted for the
  schematic core still holds, since the array's step near 6.4 GHz is wider than the lock range
  less the band's span, and the same geometry now misses at ff_wcs.

Prescaler at ss_cold (closed on the drawn core)
  The prescaler is unchanged, and it still divides at 3.36 GHz from 0.26 V but not from 0.25,
  0.24, 0.23 or 0.22 V (the prescaler command with ``--param fin=3.36e9`` and each
  ``--param vin``). The drawn core's least free-running swing at ss_cold is 0.269 V (code 7),
  against about 0.22 V on the schematic core, so the hardest point is now 0.26 V and divides.
  The margin is under 20 mV of swing. The failure note "prescaler: no division from the least
  ILFD swing at the top frequency, ss_cold" keeps the earlier runs and the mend that was tried.

VCO at ss_bcs (mended)
  Before the low-band varactor was parked at vss, band 24 had a drift reserve of -1.2 MHz at
  ss_bcs. The mend is described in the failure note "vco: no drift reserve for band 24 at ss
  with bcs passives", and the VCO table above is from the mended cell, with a reserve of
  11.7 MHz at ss_bcs and every row met at tt, ss and ff.
