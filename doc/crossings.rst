Corner crossings
================

CI runs every bench at tt, ss and ff, which pair slow devices with a hot, low supply and wcs
passives and fast devices with a cold, high supply and bcs passives. Six crossings break those
pairings. We ran the shortest bench of each analog block once at each crossing, and at tt, ss and
ff beside them, to find the blocks that work only where the pairings hold. Every figure in this
note is from the schematic.

Two blocks stop working at a crossing. The ILFD has no array code that holds the whole lock band
at ss_bcs, and the prescaler does not divide the ILFD's fastest, weakest output at ss_cold. Every
other block meets its own criterion at all nine corners, the VCO after one mend. Both misses are
described at the end and listed in signoff/pending.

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
time, each with its own ``--out`` folder. ``CORNER`` stands for the corner's name.

==========  ==========================================================================
Block       Command
==========  ==========================================================================
refbuf      ``python3 -m pictil.spice benches/refbuf.sp --corner CORNER --param vpp=0.4``,
            the same with ``--param vpp=1.2``, and with ``--param removed=1``
pfd         ``python3 -m pictil.spice benches/pfd.sp --corner CORNER``, and the same with
            ``--param case=1``
cp          ``python3 -m pictil.spice benches/cp.sp --corner CORNER --param sweep=1``
bias        ``python3 -m pictil.spice benches/bias.sp --corner CORNER``
vco         ``python3 python/pictil/bench.py vco --corner CORNER``
vcobuf      ``python3 -m pictil.spice benches/vcobuf.sp --corner CORNER``
ilfd        ``python3 python/pictil/bench.py ilfd --corner CORNER``
ilfd loads  ``python3 -m pictil.ilfd_bench --corner CORNER --code CODE --swing SWING``
outbuf      ``python3 -m pictil.spice benches/outbuf.sp --corner CORNER --param sweep=1``
prescaler   ``python3 -m pictil.spice benches/prescaler.sp --corner CORNER --param fin=FIN
            --param vin=VIN``
div2        ``python3 -m pictil.spice benches/div2.sp --corner CORNER``
==========  ==========================================================================

The runs of refbuf, cp and pfd at all nine corners were made on commit 44c6c4f, which holds the
reworked pump and detector. The runs of div2 and the prescaler, the ilfd runs at tt, ss, ff, tt_wcs,
tt_bcs and ff_wcs and every ilfd loads run were made on commit 71cb3cd. The others were made on
earlier trees in which no file that the run reads differs from 71cb3cd:

- vcobuf on the tree of 17dbc5b,
- bias and outbuf on the tree of d41025e,
- the VCO on the tree of d41025e with the low-band varactor park that c997f1f then committed,
  whose netlist differs from that of 71cb3cd in comments only (separate runs at tt and ss_bcs
  on a copy of the mended cell gave the same figures),
- the ilfd runs at ss_cold, ff_hot_low and ss_bcs on the tree of 3c69f84.

Of the other block benches only refbuf's loads its block with the detector, so refbuf ran again
on 44c6c4f at all nine corners. The vco, ilfd, loop, model, coldstart and spur benches ran again
at tt, ss and ff with the new cells in CI.

CPU minutes are user plus system time of the whole command. The machine was shared with other
simulations, so they read high against a quiet core.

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
vco             3.30  3.21  3.42  3.36     3.12        2.98    3.71    3.40    3.52
vcobuf          0.17  0.16  0.20  0.16     0.19        0.18    0.18    0.17    0.21
ilfd            6.94  7.08  6.61  7.65     4.41        5.71    5.62    8.77    8.08
ilfd loads      2.94  2.98  3.13  3.02     2.44        2.44    3.26    2.72    3.43
outbuf          0.22  0.21  0.22  0.22     0.22        0.20    0.25    0.20    0.20
prescaler       0.36  0.36  0.36  0.35     0.42        0.35    0.46    0.41    0.47
div2            0.05  0.03  0.04  0.04     0.04        0.05    0.04    0.04    0.03
==============  ====  ====  ====  =======  ==========  ======  ======  ======  ======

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
thinnest figures are a drift reserve of 2.8 MHz and a reach above of 43.4 MHz, both at ss_cold.

=======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Figure                   tt     ss     ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
=======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Lowest frequency (GHz)   5.864  5.640  6.106  5.659    6.106       5.630   6.129   6.145   5.614
Highest frequency (GHz)  6.921  6.702  7.149  6.715    7.129       6.697   7.172   7.182   6.680
Overlap (steps)          2.44   1.81   3.12   1.79     2.42        2.20    2.73    2.26    2.49
Reach below (MHz)        52.0   45.4   51.1   44.9     44.8        49.1    55.4    52.1    45.0
Reach above (MHz)        55.7   45.1   71.2   43.4     58.1        52.6    59.3    50.2    63.4
Lock band                13     7      21     7        21          6       22      23      5
Lock band from (GHz)     6.332  6.304  6.345  6.309    6.342       6.328   6.337   6.323   6.345
Lock band to (GHz)       6.494  6.465  6.506  6.472    6.497       6.498   6.492   6.469   6.524
KVCO at lock (MHz/V)     232    215    225    237      225         242     220     199     235
Drift reserve (MHz)      22.9   10.9   31.2   2.8      15.1        23.8    21.7    12.4    30.1
Stress (V)               1.501  1.392  1.586  1.438    1.410       1.494   1.506   1.413   1.579
Met                      yes    yes    yes    yes      yes         yes     yes     yes     yes
=======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======

VCO buffer
----------

The buffer must give at least 0.2 V a side into the ILFD, outbuf and the prescaler, with no node
above 1.65 V.

=====================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Figure                 tt     ss     ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
=====================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Swing a side (V)       0.273  0.259  0.258  0.282    0.237       0.277   0.253   0.240   0.283
Peak node voltage (V)  1.247  1.275  1.221  1.277    1.209       1.262   1.233   1.258   1.253
Supply (mA)            1.73   1.57   1.80   1.66     1.70        1.72    1.73    1.59    1.79
Met                    yes    yes    yes    yes      yes         yes     yes     yes     yes
=====================  =====  =====  =====  =======  ==========  ======  ======  ======  ======

ILFD
----

The ilfd bench drives vcobuf and the core from the VCO's least swing on the lock band, with the
real outbuf and prescaler as loads, and is judged against the specification's ILFD rows (the
lock band's margin, the covered span and stress). At ss_bcs no code holds the lock band, and at
ff_wcs the margin is 5.9 MHz.

======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Figure                  tt     ss     ff     ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======
Lock band               13     7      21     7        21          6       22      23      5
VCO swing (V)           0.353  0.294  0.384  0.361    0.299       0.357   0.346   0.284   0.397
Array code              2      1      4      1        4           1       4       4       0
Code locks from (GHz)   6.305  6.294  6.257  6.236    6.319       6.218   6.289   6.360   6.339
Code locks to (GHz)     6.604  6.505  6.562  6.531    6.549       6.531   6.577   6.560   6.670
Band lock margin (MHz)  26.8   12.8   55.8   59.0     22.6        33.3    47.5    -36.7   5.9
Covered from (GHz)      5.659  5.476  5.897  5.414    5.966       5.419   5.935   6.003   5.382
Covered to (GHz)        6.923  6.664  7.174  6.690    7.170       6.683   7.193   7.029   6.669
Stress (V)              1.278  1.221  1.321  1.229    1.174       1.286   1.267   1.199   1.351
Met                     yes    yes    yes    yes      yes         yes     yes     no      yes
======================  =====  =====  =====  =======  ==========  ======  ======  ======  ======

Output buffer
-------------

The buffer must give at least 0.8 Vpp differential at every point of its sweep. These runs were
made on the buffer before its pre-driver was widened (Output buffer, Design) and were not
repeated.

======================  ====  ====  ====  =======  ==========  ======  ======  ======  ======
Figure                  tt    ss    ff    ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
======================  ====  ====  ====  =======  ==========  ======  ======  ======  ======
Swing at 6.4 GHz (Vpp)  1.73  1.14  2.25  1.38     1.63        1.67    1.78    1.23    2.16
Least swing (Vpp)       1.40  0.88  1.90  1.14     1.27        1.35    1.44    0.94    1.81
Power (mW)              7.92  6.51  9.36  6.32     7.85        8.05    7.78    6.39    9.85
Met                     yes   yes   yes   yes      yes         yes     yes     yes     yes
======================  ====  ====  ====  =======  ==========  ======  ======  ======  ======

Prescaler
---------

Each corner runs the prescaler at its hardest point, the ILFD's fastest output with its weakest
swing. The input frequency is the free-running output of array code 0 plus 50 MHz for its upper
lock edge, rounded up to 10 MHz. The swing is the least side amplitude over the eight codes
(code 7 at every corner), rounded down to 10 mV. Both come from one free-running run of the ilfd
deck with its real loads (``free_running`` in python/pictil/ilfd_bench.py, with the side
amplitude over the last 2 ns of each code). Every period of the output must lie within 1 % of 16
input periods.

================  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Figure            tt      ss      ff      ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
================  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Input (GHz)       3.48    3.35    3.60    3.36     3.59        3.35    3.61    3.62    3.34
Swing a side (V)  0.24    0.15    0.32    0.22     0.21        0.20    0.29    0.23    0.23
Output (MHz)      217.5   209.4   225.0   none     224.4       209.4   225.6   226.3   208.8
Ratio             16.000  16.001  16.000  none     16.000      16.000  16.000  16.000  16.000
Supply (mA)       0.604   0.414   0.741   none     0.690       0.576   0.636   0.477   0.701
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
of the lock band's array code both ways, with the code and the VCO swing of the ilfd table (the
swing as the ilfd bench prints it, to six digits). The shift is the edge with copies less the
edge with cells.

=======================  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Figure                   tt      ss      ff      ss_cold  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
=======================  ======  ======  ======  =======  ==========  ======  ======  ======  ======
Cells, low edge (GHz)    6.3048  6.2946  6.2576  6.2363   6.3206      6.2182  6.2903  6.3625  6.3395
Cells, high edge (GHz)   6.6036  6.5048  6.5615  6.5303   6.5492      6.5314  6.5767  6.5599  6.6695
Copies, low edge (GHz)   6.3310  6.3071  6.2686  6.2223   6.3374      6.2355  6.3017  6.3770  6.3732
Copies, high edge (GHz)  6.6319  6.5283  6.5969  6.5540   6.5806      6.5540  6.6024  6.5811  6.7100
Low edge shift (MHz)     26.2    12.5    10.9    -13.9    16.8        17.2    11.4    14.5    33.8
High edge shift (MHz)    28.3    23.5    35.3    23.6     31.4        22.6    25.8    21.2    40.5
=======================  ======  ======  ======  =======  ==========  ======  ======  ======  ======

The copies move the edges by 10.9 to 40.5 MHz, upward except for the low edge at ss_cold, so
they differ from the cells by more than 5 MHz at every corner and overstate the lock range at
the top. The ilfd bench therefore keeps the real cells (``LOADS = 1`` in
python/pictil/ilfd_bench.py), which every ILFD figure in this note already used, and the copies
stay in the deck for this comparison only.

Misses
------

ILFD at ss_bcs
  Band 23 runs from 6.323 to 6.470 GHz and code 4 locks from 6.360 to 6.560 GHz, so the band
  lock margin is -36.7 MHz. Code 5, which the bench does not try at this corner, locks from
  6.241 to 6.438 GHz (the cells' edges of the ilfd loads command with ``--code 5 --swing
  0.283719``) and misses by 31.6 MHz. Near 6.4 GHz the array's step of 123 to 175 MHz is wider
  than the lock range less the band's span, about 54 MHz, so whether one code holds the band
  depends on where the band falls against the array. The cure lies in the array of ilfd_core or
  in the VCO's band span and moves the rows at tt, ss and ff, so no mend was tried. The failure
  note "ilfd: no array code holds the lock band at ss with bcs passives" gives the detail, and
  signoff/pending lists the miss as ilfd_ss_bcs with a best of -31.6 MHz.

Prescaler at ss_cold
  The prescaler does not divide at 3.36 GHz from 0.22 V a side. At 3.36 GHz it divides from
  0.26 V, and from 0.22 V it divides up to 3.0 GHz but not at 3.1 GHz. Each array code's own
  pair of frequency and swing divides. One mend, a fourth inverter in the clock path, still did
  not divide at 3.36 GHz from 0.23 V and was not kept. The failure note "prescaler: no division
  from the least ILFD swing at the top frequency, ss_cold" gives the runs, and signoff/pending
  lists the miss as prescaler_ss_cold.

VCO at ss_bcs (mended)
  Before the low-band varactor was parked at vss, band 24 had a drift reserve of -1.2 MHz at
  ss_bcs. The mend is described in the failure note "vco: no drift reserve for band 24 at ss
  with bcs passives", and the VCO table above is from the mended cell, with a reserve of
  12.4 MHz at ss_bcs and every row met at tt, ss and ff.
