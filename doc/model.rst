Behavioural loop model
======================

The model is the whole loop in ngspice at a fraction of the cost of transistors. The VCO and the
injection-locked divider are one Verilog-A module (model/pictil_osc.va, compiled by OpenVAF), the
reference buffer, detector and dividers are XSPICE, and the pump and filter are behavioural
sources and elements with values from the blocks at the same corner. The subcircuit
``pictil_model`` in model/pictil_model.sp holds the loop. The values it takes are the ``fit_*``
parameters and the ``pictil_fit`` subcircuit of an include, either model/nominal.sp (the plan's
values) or the include that a bench writes for its corner.

Oscillator and divider
----------------------

The VCO frequency of band ``b`` is a table of vctrl, fitted per band (see below):

.. math::

   f_{vco}(t) = F_b(v_{ctrl}) + f_{offset} + f_{jump}\,u(t - t_{jump})

The ILFD follows Adler's equation. Its output phase is half the VCO phase plus ψ, and with the
lock range of array code ``a`` running from :math:`f_{lo}` to :math:`f_{hi}` in VCO frequency,
:math:`f_c = (f_{lo} + f_{hi})/2` and :math:`f_h = (f_{hi} - f_{lo})/2`:

.. math::

   \frac{d\psi}{dt} = \pi (f_c - f_{vco}) - \pi f_h \sin\psi

The divider locks where :math:`|f_c - f_{vco}| < f_h`, with ψ settling at
:math:`\arcsin((f_c - f_{vco})/f_h)`. Outside that range ψ slips, and the divider's output
averages :math:`f_{vco}/2 \pm \sqrt{(f_c - f_{vco})^2 - f_h^2}/2`, which is what the band search
counts when a try leaves the lock range. ψ is kept as a phasor of unit length, so that it stays
bounded while the divider slips.

With ``vco_en`` low the VCO's tail is off and nothing is injected. The model then sets
:math:`f_h` to zero and :math:`f_c` to the array code's own free-running frequency
:math:`f_{free}` (in VCO frequency, so twice the divider's output), and the equation above gives
an output of :math:`f_{free}/2` whatever :math:`f_{vco}` is. This is what the logic counts in its
survey and in the calibration's recount. With ``vco_en`` high the lock range is as above. Both
switch over the 10 ps edge of the code bridge. The model VCO has no start-up of its own when
``vco_en`` rises, because the transistor VCO is back within 2 % of its amplitude and 1 MHz of
its frequency 9.5 to 20.5 ns after the rise at tt, ss and ff, against the 320 ns (32 clk cycles)
that the logic waits before it counts (the vco bench's enable run, on commit 146e174, as the
PICTIL datasheet gives it in section Pins).

One quadrature resonator stands for the divider's output divided by 16, that is the feedback
clock. Its angular frequency is

.. math::

   \omega_m = \frac{2}{R}\left(\pi f_{vco} + \frac{d\psi}{dt}\right), \qquad R = 32

so in lock the resonator runs at :math:`f_{vco}/R`, 200 MHz, and each of its rising crossings is a
feedback edge. VCO cycles are counted as R times the model's cycles, which holds while the divider
is locked. The loop's dynamics and the divider's locking dynamics stay at their real rates,
because only the resonator's own frequency is scaled.

The resonator has an amplitude loop that holds its radius at 1. Two details keep it accurate at a
coarse time step:

- Trap turns a resonator through :math:`2\arctan(\omega h/2)` in a step h, so the module runs
  at :math:`(2/h)\tan(\omega h/2)` with h the run's maximum step (parameter ``hstep``). At
  h = 50 ps the resonator then runs 0.16 MHz (VCO frequency) fast, from the shorter steps near
  its edges.
- adc_bridge switches at the first time point past its threshold. The output is therefore a
  squared copy of the resonator, steep at rising crossings only, and its truncation error makes
  the solver place points around each one. The detector takes the feedback edges within 1 to
  3.5 ps of the resonator's crossings at a 50 ps step.

Detector, pump and filter
-------------------------

- The reference input is taken at vdd/2 by an adc_bridge with a delay of 100 ps, which gives
  ``ref_clk``. The reference buffer is not measured, because its delay moves only the reference
  and every figure is taken at the detector: the settling deck places the reference so that its
  edge at the detector leads by the step, and the transistor loop bench also takes its phase
  error at refbuf's output. refbuf's own delay is 314 ps at tt (``make bench-refbuf CORNER=tt``,
  schematic). The settling deck of ``signoff sim signoff/pictil.toml model --corner tt`` at
  commit 4fca47e (extracted ILFD core), rerun with 50 ps and 300 ps in place of 100 ps, moved no
  cycle's error by more than 0.20 and 0.33 ps of its 200 ps step, which is what a change of R1
  by 1e-7 of itself does there (0.18 ps).
- The detector is two d_dff flops and a reset gate. Each flop's clock-to-output delay and
  shortest pulse are those of the pfd at the corner. The missing-reference guard of the pfd is
  there too: two fb edges without a reference edge hold the pump until the next reference edge.
- The pump is gated on the digital side. Its current is ``up x Iup(icp, vctrl) - dn x
  Idn(icp, vctrl)``, where each current is its level at vmid for the icp code times its shape
  over vctrl. Both are off while the pfd's hold, ``cp_hold`` or a low ``en`` holds the pump. The
  hold leakage is a constant current into vctrl.
- ``vctrl_pre`` closes a switch from vctrl to vdd/2 whose resistance includes the bias cell's
  vmid divider.
- The filter is R1 from vctrl to the zero node, C1 from there to ground and C2 on vctrl.

Every XSPICE gate, flop and bridge has its delay set, because they default to 1 ns.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 10 65

   * - Port
     - Kind
     - Meaning
   * - ref_in
     - analog
     - Reference from the testbench, 0 V to vdd. A reference that stops is a source that stops.
   * - ref_clk
     - digital
     - Reference after the buffer, for pictil_ctrl
   * - fbclk
     - digital
     - VCO/64 from div2, for pictil_ctrl
   * - band4 .. band0
     - digital
     - VCO band code
   * - array2 .. array0
     - digital
     - ILFD array code
   * - icp2 .. icp0
     - digital
     - Pump current code, Icp = Iunit x (code + 1)
   * - cp_hold
     - digital
     - Holds the pump
   * - vctrl_pre
     - digital
     - Ties vctrl to vdd/2
   * - en
     - digital
     - Enables the pump and the feedback clock
   * - vco_en
     - digital
     - Enables the VCO. Low, the divider runs at its array code's free-running frequency.
   * - vctrl
     - analog
     - Control voltage
   * - fb
     - digital
     - Feedback clock at the detector
   * - osc
     - analog
     - Resonator output, ±0.5 V, rising through 0 V at each feedback edge

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Default
     - Effect
   * - foffset
     - 0
     - Added to every band's frequency, in Hz (a VCO that no band brings to 6.4 GHz)
   * - fjump
     - 0
     - Step in the VCO frequency, in Hz, at time tjump (loss of lock)
   * - tjump
     - 1
     - Time of the step, in s
   * - ilfd_shift
     - 0
     - Added to the middle of every array code's lock range, in Hz
   * - ilfd_scale
     - 1
     - Factor on every array code's lock width

A divider that no array code can lock at the search's frequencies is ``ilfd_shift = 1e9``, for
example, which moves every lock range 1 GHz above the bands near 6.4 GHz.

Using the model
---------------

A deck includes the values first, then the model, and loads the compiled oscillator before the
circuit is read::

   .include nominal.sp
   .include pictil_model.sp
   xloop ref_in ref_clk fbclk band4 band3 band2 band1 band0 array2 array1 array0 icp2 icp1 icp0
   + cp_hold vctrl_pre en vco_en vctrl fb osc pictil_model hstep=50p
   .control
   pre_osdi pictil_osc.osdi
   ...

``make model`` compiles build/model/pictil_osc.osdi and the logic's library. The resonator
starts from its state nodes (``xloop.x``, ``xloop.y``, ``xloop.a``, ``xloop.b``), which a deck
sets with ``.ic`` and ``uic``. A start from ``x = -1``, ``y = 0``, ``a = 1``, ``b = 0`` has the
first feedback edge a quarter of a period in. Run with ``method=trap``, a maximum step of 50 ps
or less, and ``hstep`` set to that step.

A reference from a PULSE source costs points at each of its four corners. The model's own decks
use a sawtooth instead, which rises in 1 ps and falls over the rest of the period, because only
its rising edge times anything.

Nominal values
--------------

model/nominal.sp is written by ``python3 -m pictil.model_deck`` from the plan's values: bands
from 6.95 GHz (band 0) down to 5.90 GHz (band 31) at vdd/2 in equal steps of 33.9 MHz, each with
200 MHz/V from 0 V to vdd; array code ``a`` locking 250 MHz around band ``4a + 1.5`` and running
free 37.5 MHz above that centre; Icp of 75 uA x (code + 1), equal up and down, fading to zero over
the last 0.1 V before each rail; R1 14.2 kohm, C1 14 pF, C2 0.7 pF; a detector reset of 150 ps.
These are the plan's first loop values, a self-consistent 4 MHz loop at 200 MHz/V. The built
filter (R1 12.35 kohm, C1 16.1 pF, C2 about 0.54 pF with its loads) is scaled for the 230 MHz/V
that the VCO gives, and only the fitted runs use it. The logic bench, which judges the logic and
not the loop, runs on the nominal values.

Values at a corner
------------------

The model and coldstart benches fit every value at their corner from block runs that they make
themselves, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and share nothing with other benches.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Value
     - Run
     - Fit
   * - Band frequencies at vdd/2
     - vco.sp, one level a band, for the bands that the search reads and the lock band's
       neighbours
     - The logic's search, run on them in Python (see Loop gain), picks the lock band.
   * - Lock band from 0 V to vdd
     - vco.sp, 0.1 V levels in one run, which also gives ``stress_v``
     - Monotone cubic (PCHIP) through the points after a least-squares monotone fit, flat beyond
       the ends, tabled every 50 mV.
   * - Other bands
     - none
     - The lock band's shape, moved to the band's own vdd/2 frequency where that was measured
       and otherwise to one interpolated in code.
   * - ILFD free-running frequencies
     - ilfd.sp with its real loads and no input swing, one run through every array code
     - Each code's output frequency, doubled to the VCO's. The model runs the divider at these
       with ``vco_en`` low.
   * - ILFD lock range
     - ilfd.sp with its real loads, driven at the lock band's VCO swing at vdd/2, through the
       ilfd bench's ramp and decision runs
     - The first code in calibration's order that locks at 6.4 GHz. The order is that of the
       logic: the three codes whose free-running frequency plus the pull (PULL, -3 units or
       -37.5 MHz) lies nearest the lock band's vdd/2 frequency, nearest first, a tie to the
       lower code. Its edges are the estimates of two ramps that start 5 MHz
       either side of 6.4 GHz and run to 6.75 and 6.08 GHz. On the extracted core at tt they
       give code 2 6.296 to 6.575 GHz, against 6.296 to 6.576 GHz from the ilfd bench's dwell
       tests (``signoff sim signoff/pictil.toml model --corner tt``). Against edges closed to 6.25 MHz
       by decision runs they differed by up to about 30 MHz, and at ss the phase margin moved by
       0.24 degrees (60.15 with closed edges, 60.39 with the ramps'). Closing the edges took half
       the model bench's time.
   * - Other array codes
     - the free-running run above
     - The kept code's range, moved by each code's own free-running frequency, so that every
       code keeps the measured width and its pull below the free-running frequency.
   * - Pump currents
     - cp.sp with ``fit = 1``, the pump fed by the bias cell as in the loop, which runs only the
       sweeps and operating points below
     - Up and down currents of code 3 from 0 V to vdd in 50 mV steps. Other codes are scaled by
       (code + 1)/4, as the binary sources are.
   * - Leakage and precharge
     - the same run
     - Signed current into vctrl with hold at vdd/2, and the resistance to vmid with
       ``pre`` on, from ±50 mV about vdd/2.
   * - Detector
     - pfd.sp ``case = 2``, zero skew, the pump as load, two reference cycles
     - Clock-to-output delay and width of the up and dn pulses of the second cycle, since the
       first clears the flip-flops' power-up state.
   * - Prescaler delay
     - prescaler.sp ``sweep = 2``, up to the first output edge
     - From that edge back through each stage's clocking edge to the input edge that started it.
       The first edge finds div2 in the same state as the third, whose delay it gives within
       0.2 ps at tt, ss and ff.
   * - div2 delay
     - div2.sp
     - From the fb edge taken to the output edge.
   * - R1, C1, C2
     - model_lpf.sp: lpf, the VCO's varactor pair with its gates at vdd and the idle pump, at the
       lock vctrl, 10 kHz to 1 GHz
     - Least squares on the admittance of R1 and C1 in series, in parallel with C2. C2 therefore
       holds the varactor and pump capacitance.

Loop gain
---------

The band search is the sequencer's, with each read counting the VCO itself
(``model_fit.search_reads``). Read 0 is band 16 over 256 clk cycles. Read 1, also over 256
cycles, is on the band that the count error of read 0 gives at a nominal 2.5 units a band (13/32
of a band a unit, rounded as the logic rounds it), and read 2, over 512 cycles, on the band that
read 1 gives the same way. From there the search walks one band at a time towards 6.4 GHz, each
read over 512 cycles, until the judgement turns, and of the last pair it keeps the band whose
count is nearer 512, a tie keeping the fast band. Without a turn in five reads of 512 cycles, or
at the end of the bank, the band read last is kept. It runs on the measured vdd/2 frequencies.
The lock vctrl is where the kept band reaches 6.4 GHz. The search leaves the band's vdd/2
frequency up to half the larger step to a neighbour plus one 512-cycle count (12.5 MHz) from
6.4 GHz, so the loop gain is also taken where the band meets its vdd/2 frequency less and plus
that error.

model/phase_ac.sp is the linear loop in the phase domain, broken at the detector:

.. math::

   G(s) = \frac{I_{cp}}{2\pi}\, Z(s)\, \frac{2\pi K_{vco}}{s}\, \frac{1}{N}\,
          \frac{a}{s + a}\, e^{-s(T/2 + t_d)}

with Z the filter, N = 32, :math:`a = \pi f_h \cos\psi_0` the divider's Adler pole at its
locked phase, T the reference period and :math:`t_d` the dn delay of the detector plus the
prescaler delay. The delay is a first-order Padé section. Icp is the mean of the up and down
currents and KVCO the slope of the band's fit, both at the vctrl in question. The bandwidth is the
unity-gain frequency and the phase margin 180 degrees plus the phase there. The bench prints the
three of each and, as ``bandwidth_mhz`` and ``phase_margin_deg``, the bandwidth farthest from
4 MHz and the least margin.

Settling run
------------

The loop starts at the lock vctrl with the divider at its locked phase and the reference leading
the first feedback edge by 200 ps, and runs 200 reference cycles at a 10 ps maximum step.

- ``settle_count_error`` is R times the model cycles between the feedback edges that follow
  reference edges n - 41 and n - 1 of the n edges of the run, less 1280.
- ``settle_residual_ps`` is the peak distance of the phase error from the last cycle's error over
  the last 20 cycles. The phase error is the resonator's crossing plus the prescaler delay, less
  the reference edge plus the buffer delay.

Every value reaches the decks at six significant digits, because the settling run turns any
change of its deck, down to the last digit of a fitted value, into a residual 0.1 to 0.3 ps
different. A fit whose last bits differ (another CPU's floating-point kernels) then writes the
same deck (failure note model-settle-residual-spread). A residual under about 0.3 ps therefore
says that the loop has settled, not by how much. Two runs of ``signoff sim signoff/pictil.toml
model --corner tt -j 1`` at commit 23a5b6d printed the same figures and wrote the same files.
Their settle_residual_ps is 0.125 and settle_final_ps 1.665, against 0.151 and 1.800 with nine
digits, and every other figure is as in the table below. At commit 68ccbf1, ``--corner ss,ff``
gave 0.068 and 0.079 ps with the loop gains of the table, and the cold start at tt still locked
in 36.58 µs.

The run is 200 cycles because of the closed-loop pole near the filter zero. After the undershoot
(about -30 ps near cycle 25) the error returns with a time constant of about 35 reference cycles,
close to R1 C1 (200 ns), so at 60 cycles it still moves by about 10 ps over 20 cycles. After 200
cycles it moves by less than 0.3 ps.

Cold start
----------

model/coldstart.sp runs the fitted model with pictil_ctrl through d_cosim from power-on: vctrl
and the filter at 0 V, reset released at 200 ns, the register port idle, a 50 ps maximum step.
A run goes to 53 µs, and again to 62 µs when it has not held lock for 5 µs by then. The logic
first counts every array code free running with ``vco_en`` low, then searches the band, each read
after the first on the code whose count lies nearest the read's estimate, and calibrates the
three codes nearest the search's count, nearest first (design note "pictil_ctrl"). With one
calibration try it locks about 45.4 µs after reset.

The second run starts the resonator at another angle, so that the loop first closes after the
search with the reference a quarter period on the other side of the first run's error. The angle
moves every feedback edge, and with them the count windows of the search. Where two bands are
near a tie, it can change the band that the search keeps, or when it keeps it, and a run that
takes another path through the search closes elsewhere. A second run that misses its side is
therefore aimed again from the first run, a sixteenth and then a thirty-second of a period past
zero, where the search more often takes the first run's path, and then just short of half a
period, which lands next to the angle where two paths change (failure note "coldstart: no run
closed the loop with the reference leading at ss after the survey"). A first run that closes
within an eighth of a period of zero is run again a quarter period out on its own side, and a run
already made on the other side of the one kept serves as the second. The bench prints a note for
every run and both kept runs' figures under ``lead_`` and ``lag_``.

``lock_time_us`` is the worse of the two runs, each from the release of reset to the later of the
lock flag's last rise and the reference edge after which every phase error stays within 10 ps
of the final one (the median of the last 40 cycles). A run that ends without the lock flag, or
with an error outside that band, gives its own length, 61.8 µs.

The model of the logic (model/ctrl/pictil_ctrl.sp) carries five probes beside the IP's pins:
``read_done``, high in the clk cycle that ends a band search read, ``fast``, the logic's
judgement of that read (at or above 6.4 GHz), and the state on ``state2`` to ``state0``. The
bench takes every read from them, with the band and array code on the pins at that moment. Each
read is judged against the model's own band table at vdd/2, which is what the read would count
through a divider that follows the VCO, since vctrl is precharged to vmid through the search. A
read is a sign error where its judgement differs from the sign of its band's error from 6.4 GHz
and that error exceeds one count of the read's window, which is 25 MHz for the first two reads of
a search (256 cycles) and 12.5 MHz for the later ones (512 cycles). A read within one count of
6.4 GHz can fall either way even with a perfect divider. The bench prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``search_sign_errors``
     - Sign errors over every power-on run that the bench made, kept for the lock time or not
       (project row ``coldstart_search_sign``, at most 0)
   * - ``search_reads``, ``runs``
     - Reads over those runs, and the number of runs
   * - ``band_nearest``
     - The band whose vdd/2 frequency in the model's table is nearest 6.4 GHz
   * - ``lead_band_kept``, ``lead_array_kept`` (and ``lag_``)
     - Band and array code on the pins at the end of the run
   * - ``lead_searches`` (and ``lag_``)
     - Band searches in the run, more than one after a restart
   * - ``fit_band``, ``fit_array``
     - The fit's own choice (section Values at a corner), which the runs need not repeat

The bench also notes every run's reads as band/array code and judgement.

.. list-table:: Cold start of the model fitted to the schematic with the extracted ilfd_core
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - ``lock_time_us``, leading, lagging
     - 45.39, 45.39
     - 45.39, 45.39
     - 45.39, 45.39
   * - ``search_sign_errors`` of ``search_reads``, runs
     - 0 of 8, 2
     - 0 of 20, 5
     - 0 of 12, 3
   * - Band kept, band nearest 6.4 GHz, array code kept
     - 13, 13, 2
     - 7, 7, 1
     - 21, 21, 4
   * - Reads of the run with the reference leading (band/code, judgement)
     - 16/3 slow, 13/2 fast, 14/2 slow, 13/2 fast
     - 16/3 slow, 6/1 fast, 7/1 fast, 8/1 slow
     - 16/3 fast, 21/4 fast, 21/4 fast, 22/4 slow

The figures come from ``signoff sim signoff/pictil.toml coldstart --corner CORNER -j 1`` at tt,
ss and ff on commit a4bc25d. Every run locked with one calibration try, so the lock time is the
logic's own sequence, and the phase error had settled 36.3 to 36.7 µs after reset, in the
calibration's closed-loop try. At ss every run closed the loop with the reference lagging until
the run aimed just short of half a period, which closed with it leading by 2367 ps. The six
crossings are in the note "Corner crossings", section Cold start. The model bench at tt on the
same commit (``signoff sim signoff/pictil.toml model --corner tt -j 1``) gave the figures of the
table in Results below, with the new order of calibration: band 13, code 2, 4.24 MHz,
60.5 degrees, a residual of 0.05 ps.

Comparison with transistors
---------------------------

``pictil.model_compare.model_errors(bench, band, array, vctrl, start_ghz)`` fits what the run
needs at the bench's corner (the band at vctrl and 0.1 V either side, the array code's lock range,
the pump, detector, dividers and filter), moves the band so that the model starts at the
transistor loop's pump-held frequency, steps the reference by the transistor run's own step and
returns the phase error of each reference cycle. ``model_compare.error_pct`` turns the two
responses into the share of the step that the model error takes at worst. The loop bench compares
ten cycles, and ``make loop-long`` compares all 40 (note "Long runs", section Forty-cycle runs).

Over 40 cycles the two responses are also compared by their decay rates. A type-II loop with
its filter's pole has the phase-error response

.. math::

   E(s) = \theta\,\frac{1 + \tau_p s}{\tau_p s^3 + s^2 + 2\sigma s + \omega_n^2},
   \qquad 2\sigma = \frac{I_{cp} K_{vco}}{N} \frac{R_1 C_1}{C_1 + C_2}

with time in reference cycles. ``model_compare.decay_rate`` fits σ, :math:`\omega_n^2` and
:math:`\tau_p`, with the response's scale and an offset solved for at each set, to the phase
error of every cycle, and returns σ. Without the pole σ is the real part of the closed-loop
poles, whether they are real or complex, and it grows with Icp KVCO R1 like the bandwidth, so a
model 30 % off in bandwidth reads a ratio near 1.3, while C1 alone barely moves it.
``decay_ratio`` is the transistor loop's rate over the model's. A fit whose root-mean-square
misfit exceeds 5 % of the fitted swing fails. On the linear loop of the built filter at tt
(Icp 302 uA, KVCO 233 MHz/V) the fit returns 0.0661 a cycle, the value of the equation.

Results
-------

Every figure below comes from the model fitted at its corner to the schematic with the extracted
ilfd_core, in the clean-clone CI run of commit 6dd70d0 (``signoff run signoff/pictil.toml``, the
model and coldstart benches).
The rows are the specification's, except the stress row, whose limit is the plan's reliability
rule.

.. list-table::
   :header-rows: 1
   :widths: 40 20 13 13 14

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Lock band, array code, lock vctrl (V)
     -
     - 13, 2, 0.558
     - 6, 1, 0.463
     - 21, 4, 0.602
   * - Icp (uA), R1 (kohm), C1 (pF), C2 with loads (pF)
     -
     - 303, 12.56, 16.13, 0.57
     - 271, 13.87, 17.75, 0.57
     - 339, 11.24, 14.51, 0.54
   * - KVCO at lock, low end, high end (MHz/V)
     -
     - 232, 223, 217
     - 247, 248, 223
     - 219, 185, 259
   * - Bandwidth at lock, low end, high end (MHz)
     -
     - 4.24, 4.07, 3.99
     - 4.41, 4.43, 4.04
     - 4.06, 3.47, 4.75
   * - ``bandwidth_mhz``, farthest from 4 MHz
     - 2.8 to 5.2
     - 4.24
     - 4.43
     - 4.75
   * - Phase margin at lock, low end, high end (deg)
     -
     - 60.5, 60.8, 60.9
     - 58.9, 58.8, 60.0
     - 60.7, 60.8, 59.9
   * - ``phase_margin_deg``, least
     - at least 55
     - 60.5
     - 58.8
     - 59.9
   * - ``settle_count_error`` (cycles)
     - 0
     - 0
     - 0
     - 0
   * - ``settle_residual_ps``
     - at most 10
     - 0.05
     - 0.21
     - 0.10
   * - ``lock_time_us``, worse of the leading and lagging runs
     - at most 60
     - 36.58
     - 39.69
     - 36.58
   * - ``stress_v`` of the lock band, 0 V to vdd
     - at most 1.65 (plan)
     - 1.47
     - 1.35
     - 1.56

Every row is met at every corner. The cold start at ss takes one calibration try more than at tt
and ff, because the code below the mapped one, which calibration tries first, does not hold lock
at 6.4 GHz there. These lock times are of the earlier sequence, a binary search with the array
code mapped from the band, and the present sequence's are in section Cold start. The first cut
missed the phase margin at every corner and the bandwidth at ff, and the failure notes "model:
phase margin under 55 degrees" and "model: bandwidth 5.33 MHz at ff" give the share of each part
of the loop and the filter change that closed them.

Limits of the model
-------------------

- Nothing in it is noisy. A jitter figure never comes from it.
- VCO cycles are R times the model's cycles only while the divider is locked.
- The divider follows Adler's equation alone. Its swing, its own delay and any lock range that
  depends on the VCO swing are outside it.
- Bands that were not measured are interpolated. The fit's own search visits only measured
  bands, but the logic in a cold start can read others. Array codes other than the kept one
  share its lock width and its pull below the free-running frequency.
- With ``vco_en`` low the divider runs at its free-running frequency at once. The transistor
  VCO's decay and restart are not in the model.
- The pump's switching waveform is a fixed 20 ps ramp, and icp codes other than 3 are scaled.
  The ramp keeps the area of each pulse, so it only delays the charge by half its length and
  leaves the charge gain alone. The pump's own turn-on is slower, 102 ps from the up edge to 90 %
  of Icp at tt (``make bench-pfd CORNER=tt``, schematic), and 100 ps of delay is 0.15 degrees at
  4.2 MHz. The model bench's settling deck at tt (commit 4fca47e) with ramps of 10, 40 and
  200 ps (the last delays the charge by 100 ps) moved no error of the first 40 cycles by more
  than 0.45 ps, and none of the 200 cycles by more than 0.98 ps, under 0.5 % of the step against
  the 20 % agreement row. The detector takes the pfd's delays and widths but not the charge that
  the pump delivers at zero skew, so its static phase offset can differ from the transistors' by
  a few ps.
- The varactor's capacitance on vctrl is its small-signal value with the gates at vdd.
- The detector takes each feedback edge up to about 3.5 ps late, which moves the phase error in
  lock by a few ps from cycle to cycle.
