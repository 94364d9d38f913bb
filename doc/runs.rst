Long runs
=========

The whole transistor loop (every analog block of ``circuits/pictil.spice`` as transistors, with
junction areas and estimated wire loads) runs in two lengths. CI runs ten reference cycles as the
loop bench. The forty-cycle run is too long for CI and runs with ``make loop-long CORNER=tt``
(ss, ff). Both start in lock in the same way and step the reference 200 ps ahead of the feedback.
Every figure in this note is from the schematic, with the ILFD core extracted from its layout
where a run says so.

Neither length runs until the step has settled. At 40 cycles the phase error is still in the
slow tail of the filter's zero (it undershoots to -27 to -36 ps in cycles 25 to 30 and returns
over many more cycles), and the model's settling run needs about 100 cycles to come within 1 ps of its final
value. A transistor run that long would take about 75 CPU-minutes a corner at the forty-cycle
run's rate, well over the 30 minutes beyond which the specification lets two runs serve. CI
therefore takes the settling figures from the model and the count, sign and power from the ten
transistor cycles.

Start in lock
-------------

- The band, the vctrl that puts it at 6.4 GHz and the gain there (KVCO) come from the VCO bench's
  lock point. The array code is the calibration's: the codes are ordered by the distance of
  their free-running frequency (one free-running ILFD run), less the 37.5 MHz pull, from the
  band's frequency at vctrl vdd/2, and the first that holds the ILFD locked at 6.4 GHz at the
  VCO's swing is kept.
- A loop run with the pump held for 12.5 ns at the preset gives the held frequency (counted from
  1.5 to 5 ns), the pull-up of vctrl as the VCO starts, refbuf's first edges and the feedback
  edges up to and past the step.
- vctrl is moved by the frequency error over KVCO, and the filter's zero node is preset above it
  by the pull-up, so the filter is at rest once the VCO runs. The feedback edges of the held run
  are moved to the target frequency, and the reference sine starts at the phase that leaves
  refbuf's coupling capacitor nothing to settle. Its delay puts its second edge 200 ps ahead of a
  feedback edge, because the first edge clears whatever state the detector's flops came up in.
- The closed run holds the pump until 0.5 ns before the step, and its held part is the check of
  the start. start_error_mhz is the frequency of that part less 6.4 GHz, and it must lie within
  1 MHz. Where it does not, vctrl is corrected with the gain between the two held runs and the
  closed run is repeated once, and a second miss fails the bench.

The phase error is the feedback edge less its reference edge, so it is positive while the feedback
lags. count_error is the number of VCO cycles between the feedback edges after the first and last
reference edges of the run, less 32 for each reference cycle. The cycles are the difference of the
VCO's phase (whole cycles and the fraction since the last rising edge) at the two edges. correction_sign is 1 when the phase
error five cycles after the step is smaller than the step. Each run writes ``loop_record.json`` in
its work folder, with the start (band, array, vctrl, held frequency, step and its timing) and the
phase error of every reference cycle.

Forty-cycle runs
----------------

The runs below were made with ``make loop-long CORNER=<corner>`` at tt, ss and ff side by side, in
the clone of commit 6dd70d0 whose CI run the README's table gives, so on the matched pump and
detector and with the bias cell in every deck. Each took the header and netlist that ``make loop``
had just left at the same corner (signoff's loop bench, with the ILFD core extracted from its
layout and the rest from the schematic), and ran the model from the same start and step over the
same 41 reference edges. The CPU minutes are the whole command's, the ten-cycle ``make loop``
before it included. Two noise runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - count_error
     - correction_sign
     - Band, array
     - Step (ps)
     - Phase error after 10 cycles (ps)
     - Phase error after 40 cycles (ps)
     - Model after 10 cycles (ps)
     - Model after 40 cycles (ps)
     - Peak difference (% of step)
     - Decay rate, transistors
     - Decay rate, model
     - Decay ratio (transistors over model)
     - Power (mW)
     - start_error_mhz
     - CPU minutes
   * - tt
     - 0
     - 1
     - 13, 2
     - 198.8
     - 33.9
     - -25.0
     - 34.5
     - -23.9
     - 2.34
     - 0.0668
     - 0.0672
     - 0.995
     - 18.30
     - 0.29
     - 13.3
   * - ss
     - 0
     - 1
     - 7, 1
     - 201.2
     - 63.8
     - -27.0
     - 58.1
     - -25.8
     - 3.45
     - 0.0558
     - 0.0589
     - 0.948
     - 14.32
     - 0.06
     - 12.7
   * - ff
     - 0
     - 1
     - 21, 4
     - 198.5
     - 24.0
     - -26.6
     - 25.4
     - -25.0
     - 3.09
     - 0.0697
     - 0.0691
     - 1.008
     - 22.49
     - 0.54
     - 13.8

The model follows the transistors within 3.5 % of the step over all 40 cycles at every corner, and
its decay rate is within 6 % of theirs, so the model's bandwidth agrees with the transistor loop's
to about that share.

Forty-cycle runs before the pump's matching
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The runs below were made with ``make loop-long CORNER=<corner>``, tt and ss at commit c839a2e and
ff at commit 7c1c4cb. The circuits, benches and layout of both commits are those of commit
407fea8, so these are runs of the pump and detector before their matching (commit d40a246). Each run
took the header and netlist that ``make loop`` had just left at the same corner, that is
signoff's loop bench with the ILFD core extracted from its layout, and the rest from the
schematic. tt and ss ran at the same time, on a machine that other simulations shared. The CPU
minutes are the whole command's, the ten-cycle ``make loop`` before it left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - count_error
     - correction_sign
     - Band, array
     - Step (ps)
     - Phase error after 10 cycles (ps)
     - Phase error after 40 cycles (ps)
     - Power (mW)
     - start_error_mhz
     - CPU minutes
   * - tt
     - 0
     - 1
     - 13, 2
     - 198.7
     - 33.9
     - -21.9
     - 18.03
     - 0.25
     - 19.0
   * - ss
     - 0
     - 1
     - 7, 1
     - 201.3
     - 56.8
     - -25.0
     - 14.09
     - -0.14
     - 19.4
   * - ff
     - 0
     - 1
     - 21, 4
     - 199.3
     - 23.7
     - -25.5
     - 22.18
     - 0.24
     - 15.7

The model was run from each transistor run's start (band, array code, vctrl and pump-held
frequency) and step, fitted at the corner from the same netlist, over the same 41 reference
edges. The peak difference is the largest distance between the two phase errors over those
edges, as a share of the step. The decay rate is the σ that the model note (section Comparison with
transistors) defines, per reference cycle, fitted to the 41 phase errors of each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model error after 10 cycles (ps)
     - Model error after 40 cycles (ps)
     - Peak difference (% of step)
     - Cycle of the peak
     - Decay rate, transistors
     - Decay rate, model
     - Decay ratio (transistors over model)
   * - tt
     - 36.8
     - -21.9
     - 3.37
     - 7
     - 0.0675
     - 0.0667
     - 1.013
   * - ss
     - 66.6
     - -23.2
     - 4.91
     - 10
     - 0.0584
     - 0.0553
     - 1.058
   * - ff
     - 28.0
     - -23.1
     - 3.64
     - 7
     - 0.0700
     - 0.0686
     - 1.020

At every corner the peak difference falls in the first ten cycles, where the model's error falls
a little more slowly than the transistors' (by up to 6.7 ps at tt, 9.9 ps at ss and 7.3 ps at
ff), so the forty-cycle figure is close to the ten-cycle bench's. From cycle 20 to 40 the two
agree within 1.7, 4.6 and 3.7 ps, with the model's undershoot 0.9 to 3.4 ps shallower. The decay
rates agree within 6 %, so the model's loop gain holds over the whole response, where a
bandwidth 30 % off would read a ratio near 1.3. In its tail the transistors' error alternates by
0.5 to 1 ps between even and odd cycles, which the model does not have.

The comparison figures are from the model run again from each run's record at commit 23a5b6d,
``python3 python/pictil/loop_bench.py --corner tt --signoff build/loop/tt/spec/loop/tt --out
build/loop_long/tt --record build/loop_long/tt/work/loop_record.json`` (and likewise at ss and
ff), which took about a minute a corner. A second rerun at tt and at ss printed the same
figures. The runs themselves printed a model whose VCO start-up kick came from the transistor
runs before it (failure note loop-comparison-kick-history), with peak differences of 3.33, 4.78
and 3.64 %, and at tt and ss the decay rates of an earlier fit, two modes fitted from the third
cycle on, whose rate drifted with the cycles it left out.

The lock-transient plot (``doc/plots/lock_tt.png``) is drawn from the tt run on commit 6dd70d0
above. The earlier tt run below, made on the tree of commit 655f770 with the circuits of commit
57551e4 (the reworked pump and detector, the low-band varactor parked at vss) and the schematic
ILFD core, took 24.5 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - count_error
     - correction_sign
     - Step (ps)
     - Phase error after 10 cycles (ps)
     - Phase error after 40 cycles (ps)
     - Power (mW)
     - start_error_mhz
     - CPU minutes
   * - tt
     - 0
     - 1
     - 199.7
     - 35.1
     - -22.9
     - 17.78
     - 0.30
     - 24.5

Forty-cycle runs on earlier circuits
------------------------------------

Each run was made with ``make loop-long CORNER=<corner>`` on a shared machine with five to eight
other simulations running. The CPU minutes are user plus system time of the whole command, so they
read high against a quiet core.

.. list-table::
   :header-rows: 1

   * - Corner
     - count_error
     - correction_sign
     - Step (ps)
     - Phase error after 10 cycles (ps)
     - Phase error after 40 cycles (ps)
     - Power (mW)
     - start_error_mhz
     - CPU minutes
   * - tt
     - 0
     - 1
     - 199.5
     - 47.0
     - -38.1
     - 17.51
     - 0.37
     - 30.6
   * - ss
     - 0
     - 1
     - 200.0
     - 81.7
     - -44.8
     - 13.74
     - 0.64
     - 28.0
   * - ff
     - 0
     - 1
     - 199.2
     - 48.7
     - -51.7
     - 21.54
     - 0.25
     - 28.5

These runs were recorded at commit 7854f6f, on the circuits of that commit. They use the VCO with the coupled varactor, the
low-band varactor still parked at vdd (since then it is parked at vss, which moves bands 0 to
23 down by about 30 MHz), and the filter of R1 12.35 kohm and C1 16.1 pF.
At tt and ss about 5 minutes of each go to the ILFD bench's array search, which tries all eight
codes and then falls back to the first that locks at 6.4 GHz, because none locks the whole of 6.3
to 6.5 GHz at the VCO's present swing. At ff code 4 does, on the third try.

The phase error crosses zero in the 16th cycle after the step at tt and ff and in the 20th at ss.
It then undershoots to -38.5 ps at tt and -52.9 ps at ff, where it is still in its slow tail at 40
cycles: at tt the filter's zero node sits 14 mV above the mean of vctrl and falls by about
0.08 mV/ns. At ss the error is still falling at 40 cycles.

Earlier runs
------------

Three runs were made before the VCO's varactor was coupled through capacitors and the filter was
scaled (R1 14.2 kohm, C1 14 pF). Their start differed in two details, which the design failure
notes describe: the feedback edge of the step came from the first held run, and the ss run counted
VCO edges between the feedback edges.

.. list-table::
   :header-rows: 1

   * - Corner
     - count_error
     - correction_sign
     - Step (ps)
     - Phase error after 10 cycles (ps)
     - Phase error after 40 cycles (ps)
     - Power (mW)
     - start_error_mhz
     - CPU minutes
   * - tt
     - 0
     - 1
     - 200.3
     - 45.7
     - -37.7
     - 17.54
     - 0.53
     - 30.9
   * - ss
     - 0
     - 1
     - 196.8
     - 24.8
     - -41.0
     - 13.80
     - -0.02
     - 29.7
   * - ff
     - 0
     - 1
     - 198.9
     - 55.1
     - -50.5
     - 21.55
     - 0.15
     - 34.7

A first ff run stopped after 45 s with no figure, because the ILFD deck in the working tree was
replaced by a newer one while it ran. It was run again.

Ten-cycle bench
---------------

The table is written by ``make records`` from the loop bench's folders of the signoff run that it
names.

.. ten-cycle table: written by python/pictil/records.py from a signoff run

Generated by ``python/pictil/records.py`` (``make records``) from the clean-clone CI run of commit
16eea38, the loop bench at each corner, on the schematic with the extracted ilfd_core. count_error,
correction_sign, stress_v and model_error_pct are the run's values of its rows, the other columns
come from the loop_record.json of each corner, and the CPU minutes are the bench's own cpu_minutes.

.. list-table::
   :header-rows: 1
   :widths: 6 7 8 7 7 10 7 7 8 8 8 7

   * - Corner
     - count_error
     - correction_sign
     - Band, array
     - Step (ps)
     - Phase error after 10 cycles (ps)
     - Power (mW)
     - stress_v (V)
     - start_error_mhz
     - Corrections
     - model_error_pct
     - CPU minutes
   * - tt
     - 0
     - 1
     - 13, 2
     - 198.8
     - 33.9
     - 18.35
     - 1.460
     - 0.29
     - 1
     - 2.33
     - 4.9
   * - ss
     - 0
     - 1
     - 7, 1
     - 201.2
     - 63.8
     - 14.36
     - 1.339
     - 0.06
     - 1
     - 2.84
     - 4.8
   * - ff
     - 0
     - 1
     - 21, 4
     - 198.5
     - 24.0
     - 22.53
     - 1.553
     - 0.54
     - 1
     - 3.10
     - 5.2

.. end of ten-cycle table

In the CI run of commit 57551e4, of each run's time the closed run of 62 ns took about 7 minutes,
the model comparison (block fits at the corner and the model's own run from the same start) about
1.5, and the VCO point, the array check and the held run at the preset the rest.

Tolerances
----------

We ran the ten-cycle loop at tt three times from the same lock point (band 14, array 3, preset
vctrl 0.590 V, KVCO 218 MHz/V, on the earlier VCO and filter), each with its own held run and
correction, to choose the deck's tolerances. The deck keeps the first row. The tight run moves the
VCO's frequency by 3.8 MHz at the same vctrl (less numerical dispersion), which its own correction
takes up.

.. list-table::
   :header-rows: 1

   * - reltol
     - vntol (V)
     - Largest step (ps)
     - Time points
     - count_error
     - Step (ps)
     - Phase error after 10 cycles (ps)
     - Largest difference from the tight run (ps)
     - CPU minutes
   * - 1e-3
     - 1e-6
     - 3
     - 25095
     - 0
     - 200.5
     - 46.0
     - 0.63
     - 11.5
   * - 2.5e-4
     - 1e-7
     - 2
     - 38014
     - 0
     - 199.9
     - 46.4
     -
     - 16.2
   * - 2e-3
     - 1e-6
     - 3
     - 21795
     - 0
     - 201.1
     - 50.5
     - 4.06
     - 8.4

The power (17.56 mW) and the device stress (1.487 V) agree within 1 mV and 0.01 mW across the
three. The loose run saves a quarter of the time but moves the phase error by up to 4 ps (1.9 % of
the step), so it was not taken. The CPU minutes of these runs cover the held and closed runs only,
on the same shared machine.

Spur bench search
-----------------

The spur bench finds the zero-charge skew within one run of its deck. After the ten held cycles
the pump runs at the skew asked for, then at a second skew 3 ps off the zero estimated from those
cycles, and then at the zero of the line through the skews measured so far. While the last two
cycles miss the zero of the least-squares line through every measured cycle by more than 1 ps,
the deck moves on to that zero, at most three times more. A new deck run is made only when those
moves run out. The deck takes each cycle's charge as the bench does, as the trapezoid integral
from 1.5 ns before to 3.5 ns after the reference edge, so its check and the bench's agree to
about 0.01 fC.

The earlier deck moved on once at most, and its own charges were up to 0.35 fC a cycle (about 1 ps
of skew) away from the bench's, because meas integ switches to Simpson's rule on runs of equal
steps. Its second skew also landed 1.0 to 1.6 ps above the skew asked for, because the drift rate
of the first cycles after the hold was carried over, and where that put it within 1.5 ps of the
zero the deck needed a further skew. The second skew is now placed once more after its first cycle,
and the search starts from a charge gain of 0.33 fC/ps, close to the pump's.

The runs below are from the schematic, made with ``signoff sim signoff/pictil.toml spur --corner
CORNER --samples 0 -j 1`` for each corner and ``signoff sim signoff/pictil.toml spur --corner tt
-j 2`` for the ten mismatch samples, before (commit f5fb500) and after the change (9a63229).
Deck runs is charge_runs, skews are those measured in the last deck run (the second skew and
each zero it moved to), and CPU seconds are user and system time of the whole command, lock
point included.

.. list-table::
   :header-rows: 1

   * - Corner
     - Deck runs
     - Skews
     - Static offset (ps)
     - Charge gain
     - Spur (dBc)
     - CPU seconds
   * - tt, before
     - 1
     - 2
     - 0.096
     - 1.024
     - -72.20
     - 85.4
   * - tt, after
     - 1
     - 2
     - 0.087
     - 1.039
     - -72.14
     - 86.8
   * - ss, before
     - 1
     - 2
     - 1.406
     - 1.030
     - -68.02
     - 79.3
   * - ss, after
     - 1
     - 2
     - 1.432
     - 1.035
     - -67.84
     - 75.7
   * - ff, before
     - 2
     - 3
     - 3.443
     - 1.067
     - -72.44
     - 119.8
   * - ff, after
     - 1
     - 2
     - 3.467
     - 1.041
     - -73.04
     - 83.0

Every mismatch sample took one deck run before and after. Before, six of the ten took a third
skew. After, none did. The offsets below are the signed zero-charge skews (lock_skew_ps), whose
size is static_offset_ps.

.. list-table::
   :header-rows: 1

   * - Sample
     - Skews before
     - Zero before (ps)
     - Zero after (ps)
     - Gain before
     - Gain after
     - Spur before (dBc)
     - Spur after (dBc)
   * - 1
     - 3
     - 16.255
     - 16.243
     - 1.037
     - 0.977
     - -76.66
     - -76.58
   * - 2
     - 3
     - 9.729
     - 9.665
     - 1.034
     - 1.025
     - -71.13
     - -71.04
   * - 3
     - 2
     - -7.841
     - -7.868
     - 1.010
     - 1.002
     - -71.61
     - -71.68
   * - 4
     - 3
     - 8.659
     - 8.659
     - 1.050
     - 1.018
     - -76.66
     - -76.68
   * - 5
     - 3
     - 2.481
     - 2.441
     - 1.034
     - 1.049
     - -73.03
     - -73.08
   * - 6
     - 3
     - -0.585
     - -0.625
     - 1.045
     - 1.059
     - -74.78
     - -74.85
   * - 7
     - 2
     - 0.129
     - 0.108
     - 1.030
     - 1.038
     - -75.23
     - -75.21
   * - 8
     - 2
     - 0.690
     - 0.720
     - 1.035
     - 1.025
     - -71.84
     - -71.80
   * - 9
     - 3
     - -0.537
     - -0.627
     - 1.047
     - 1.055
     - -69.92
     - -69.95
   * - 10
     - 2
     - -10.072
     - -10.074
     - 1.056
     - 1.050
     - -70.20
     - -70.27

The samples command (the nominal tt run and the ten samples) took 909 CPU seconds (479 s real)
before and 850 (449 s real) after. Before, every deck run simulated 136 ns, or 166 ns with a third
skew, and the ff corner ran its deck twice. After, every deck run simulated 136 ns. Over the
thirteen runs of CI (three corners and ten samples) that is 1768 ns of deck against 2144 ns, 18 %
less. The machine was shared, and its load moves the CPU seconds a good deal: the same ff run
before the change took 119.8 CPU seconds once and 177.7 another time, and the tt runs made side by
side before and after the change took 76.7 and 79.0.

The figures depend on the path of the search. The net charge of a cycle depends on the skews
visited before it, and the last skew may lie anywhere within 1 ps of the zero. At ff the spur read
-72.44, -72.55 and -73.04 dBc with the last skew 0.69, 0.57 and 0.05 ps from the zero (the earlier
deck, the deck at 2f119a7 with its own moves alone, and the present deck), so the 1 ps allowance
alone is worth nearly 1 dB there. Across these three searches at the three corners and the ten
samples, the static offset stayed within 0.1 ps, the spur within 0.6 dB and the charge gain within
0.035, except in sample 1, whose gain ran from 0.977 to 1.084. In sample 1 the pump gives about
0.35 fC/ps above the zero and 0.31 fC/ps below it, and the gain follows the side of the zero on
which the second skew lies. That is the side the pump comes from, below for sample 1, but the
earlier deck's second skew overshot past the zero there, so its line spanned both sides.

The ten held cycles take about 10 s of the 58 s deck run at tt. Starting the reference at the
phase that leaves refbuf nothing to settle, as the loop bench does, would let the hold end after
four cycles and save about 7 s. The phase needs a short run of refbuf and the detector first,
which took 2.7 s at a 50 ps step (0.6 degrees from a 5 ps run) and 4.3 s at 20 ps, so the net
saving is 3 to 4 s a run. The hold was left at ten cycles.

CI time
-------

The whole of CI was run with ``time bash .ci/run`` on a clean clone with an empty HOME, on this
8-core machine. Every run ended ``SIGNOFF OPEN`` for both configurations, with every open item on
the pending list. Nothing else ran beside the first four. During the fifth, a layout job of the
ILFD core used one or two cores at times, and during the sixth two other one-core jobs did.

=======  ============================================  ===========  =========================
Commit   Check target                                  Real         CPU minutes (user + sys)
=======  ============================================  ===========  =========================
57551e4  suite, then each configuration in turn        28 min 21 s  128.5
3606bd6  suite, then each configuration in turn        32 min 7 s   149.5
7a20b4c  suite and both configurations side by side    29 min 3 s   163.1
dc3b9a1  suite beside the ILFD core, then the IP       31 min 24 s  154.7
22242cd  as dc3b9a1, with the build run side by side   18 min 49 s  96.0
1631e07  as 22242cd, with noise and flow benches       22 min 47 s  107.1
e8edfa6  as 1631e07, with the outbuf bench             22 min 55 s  111.4
c3c409e  as e8edfa6 (notes changed), alone             15 min 58 s  86.9
407fea8  as c3c409e, with the drawn ILFD core, alone   23 min 6 s   128.6
47df4be  as 407fea8, matched pump, bias in benches     22 min 50 s  128.4
6dd70d0  as 47df4be, with the suite's fix, alone       23 min 22 s  134.5
=======  ============================================  ===========  =========================

The first two runs did the same work, yet the second took 16 % more CPU time, spread over every
bench. The third run, with 12 jobs on 8 cores for its first minutes, went over the 150
CPU-minutes of the budget, so the check target went back to running the whole IP's signoff alone.
Three of the first four runs missed the budget's 150 CPU-minutes or its 30 minutes of real time.

Before the fifth run four changes went in:

- the kit tables are built for the three corners side by side, with the model and the logic,
  which takes the build from 1 min 54 s to 34 s of real time at the same CPU time;
- the logic bench runs its four closed-loop runs on two workers, the no-lock run beside the other
  three, so its fault run no longer forms a 4.5-minute tail on one core;
- the spur bench finds the zero-charge skew within one deck run (see above), which saves about
  40 CPU-seconds at ff and 60 over the ten samples;
- the model's fit runs only what it reads of the pump, detector and prescaler benches, 11 to 15
  CPU-seconds a fit and about 3 CPU-minutes a CI run.

These account for about 6 CPU-minutes and 4 minutes of real time. The rest of the drop came from
the machine. The loop bench, which did not change, reports its own CPU time, and that read 7.51,
7.28 and 7.89 minutes at tt, ss and ff in the fifth run against 9.33 and about 9.8 in the first.
At the first run's speed the fifth run's work would take about 120 CPU-minutes and 24 minutes of
real time, an estimate from that ratio and not a run.

The table gives each bench's own elapsed minutes (bench_minutes) in the fifth run. More than eight
jobs ran at times, so elapsed time stands above CPU time there (the loop bench's 9.33, 8.94 and
9.56 elapsed minutes against the CPU minutes above). The build and the pytest suite (2.6 minutes
on one core) make up the rest.

==================================  =====  =====  =====
Bench                               tt     ss     ff
==================================  =====  =====  =====
vco                                 2.22   2.03   2.19
vco, fault bank_bit4_half           1.95   1.88   1.75
ilfd                                5.06   4.25   5.28
ilfd_core (signoff/ilfd.toml)       2.05   1.93   2.11
spur                                1.79   1.62   1.81
spur, ten mismatch samples at tt    14.47
loop                                9.33   8.94   9.56
model                               1.59   1.57   1.50
model, fault pump_mirror_third      1.20   1.15   1.27
coldstart                           3.35   3.13   3.57
logic (no corners)                  1.92
logic, fault array_cal_no_count     2.01
==================================  =====  =====  =====

The spec check took 717 s and the faults after it 221 s.

The sixth run added the noise bench at tt (5.39 elapsed minutes) and the flow bench (4.49
elapsed, 6.22 CPU minutes, the flow's own processes included), and took 107.1 CPU-minutes and
22 min 47 s. Two other jobs, each of one core, ran beside it at times. Its spec check took 939 s
and its faults 218 s, and the loop bench's own CPU time read 7.75, 7.79 and 7.96 minutes at tt,
ss and ff. The seventh run added the outbuf bench (0.59 to 0.66 elapsed minutes a corner) and
took 111.4 CPU-minutes and 22 min 55 s, with one other one-core job beside it at times. The
eighth run did the same work with nothing else on the machine, in 86.9 CPU-minutes and 15 min
58 s. The run before it, with another job beside it at times, took about a fifth more CPU time
for the same work. On a 2-core machine the same CPU minutes
come to about 50 minutes of real time, an estimate that was not run, inside the 120 minutes at
which CI stops there.

The ninth run holds the drawn ILFD core. signoff/ilfd.toml now runs DRC, LVS and the
extraction, and every bench of signoff/pictil.toml that holds the divider simulates the
extraction, in which Magic gives each finger its own device. The run took 128.6 CPU-minutes and
23 min 6 s with nothing else on the machine, 41.7 CPU-minutes more than the eighth. Its elapsed
bench minutes (bench_minutes) were:

==================================  =====  =====  =====
Bench                               tt     ss     ff
==================================  =====  =====  =====
vco                                 2.81   2.67   2.81
vco, fault bank_bit4_half           2.25   1.92   1.95
ilfd                                5.85   6.72   6.12
ilfd_core (signoff/ilfd.toml)       3.00   4.02   3.28
spur                                0.98   1.01   0.99
spur, ten mismatch samples at tt    12.00
loop                                7.76   7.80   8.38
model                               1.74   2.39   1.54
model, fault pump_mirror_third      1.35   1.84   1.39
coldstart                           2.73   4.73   3.28
noise (tt only)                     5.07
outbuf                              1.02   1.02   1.07
flow (no corners)                   4.15
logic (no corners)                  1.81
logic, fault array_cal_no_count     1.47
==================================  =====  =====  =====

The spec check of the whole IP took 867 s and its faults 236 s, and the ILFD core's spec check
242 s. On a 2-core machine the same CPU minutes come to about 65 minutes of real time, an
estimate that was not run, inside the 120 minutes at which CI stops there.

The tenth and eleventh runs hold the matched pump and detector, the bias cell in every bench, the
logic's gap, watch-window and restart-count changes with their 15 new cases, and the model's
six-digit decks. The tenth, of commit 47df4be, ended red: three tests of the mismatch split read
the kit's model folder by a name that the kit-path change had just removed, while both
configurations ended SIGNOFF PASS. The eleventh, of commit 6dd70d0, carries the fix alone and was
green, with both configurations SIGNOFF PASS, in 23 min 22 s and 134.5 CPU-minutes (132.1 user and
2.5 system) with nothing else on the machine. The bias cell in the decks made the vco, ilfd and
ilfd_core benches slower (failure note "benches: the bias cell made the block decks up to 2.6 times
slower"), and the logic bench with its fault run takes about 3 minutes more. On a 2-core machine the
same CPU minutes come to about 70 minutes of real time, an estimate that was not run. Its elapsed
bench minutes (bench_minutes) were:

==================================  =====  =====  =====
Bench                               tt     ss     ff
==================================  =====  =====  =====
vco                                 2.68   2.37   2.65
vco, fault bank_bit4_half           2.73   2.50   2.29
ilfd                                6.12   9.44   6.73
ilfd_core (signoff/ilfd.toml)       2.99   4.39   3.11
spur                                1.37   1.21   1.34
spur, ten mismatch samples at tt    10.78
loop                                5.55   5.62   6.44
model                               1.56   2.37   1.70
model, fault pump_mirror_third      1.66   2.43   1.70
coldstart                           4.66   5.28   4.41
noise (tt only)                     5.35
outbuf                              0.76   0.79   0.83
flow (no corners)                   2.99
logic (no corners)                  3.11
logic, fault array_cal_no_count     3.22
==================================  =====  =====  =====

The spec check of the whole IP took 819 s and its faults 291 s, and the ILFD core's spec check
264 s. The pytest suite took 2 min 42 s beside the ILFD core's signoff.

Release runs
------------

Both configurations were run once with the release bars, on a clean clone of commit 6dd70d0 with
an empty HOME after its CI run, one after the other, with ``signoff run signoff/ilfd.toml
--release`` and ``signoff run signoff/pictil.toml --release``. Their last lines were:

- ``SIGNOFF PASS ilfd: 6 passed; not applicable: lef, rebuilt, goals``
- ``SIGNOFF PASS pictil: 4 passed; not applicable: logic, liberty, arcs, reference, rebuilt``

Every specification row of both configurations is met. The rows that signoff/pending still lists
are the project's own (the detector's reset window, the calibration's check at both band ends,
and three misses at the corner crossings), which the release bars do not judge.

The release runs of commit 407fea8 ended ``SIGNOFF PASS`` for ilfd and ``SIGNOFF FAIL`` for pictil,
on spur_offset_mismatch (two of the ten mismatch samples beyond 10 ps).
