Noise budget and jitter estimate
================================

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the loop's
jitter cannot be simulated. We estimate it instead. Each block's device noise comes from
``.noise`` at its operating point, the VCO's from its impulse sensitivity function (ISF) and the
noise currents of its devices over one cycle, and every source is shaped by the linear loop of
the model fitted at the same corner and integrated from 10 kHz to 100 MHz. Every jitter and phase
noise figure in this note is such an estimate, from schematic runs and the model's loop. None
comes from a noisy simulation, and the jitter of a noiseless run is never read as random jitter.

The noise bench (``bench.py noise``, python/pictil/noise_bench.py) makes all its runs itself,
including the model's block runs and fit, and python/pictil/noise.py does the sums. It prints
``noise.jitter_estimate_ps``, which the specification holds to 1.5 ps rms at typical, and the
share of each source. One run at tt takes 3 to 4.3 CPU-minutes, depending on what else shares
the machine.

Loop shaping
------------

The loop is the model's phase-domain loop at the lock point of the model's own band search:
the pump current :math:`I_{cp}` of code 3 at the lock vctrl, the filter's R1, C1 and C2 as loaded
at vctrl, the band's gain :math:`K_{vco}` there, the ILFD's Adler pole :math:`\omega_p` and a
first-order Pade section for half a reference period plus the detector and prescaler delays
(:math:`\tau = (T_{ref}/2 + t_d)/2`). With :math:`N = 32`:

.. math::

   Z(s) = \frac{1}{s C_2 + s C_1 / (1 + s R_1 C_1)}, \qquad
   A(s) = \frac{1 - s\tau}{1 + s\tau}\,\frac{I_{cp}}{2\pi}\,Z(s)\,\frac{2\pi K_{vco}}{s}, \qquad
   G(s) = A(s)\,\frac{\omega_p}{s + \omega_p}\,\frac{1}{N}

The bench checks that G crosses unity within 1 % of the model's AC deck. The output phase of the
VCO then takes each source through one of four transfers:

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Source enters as
     - Power transfer to the output phase
   * - phase at the detector (reference or feedback edges, rad at 200 MHz)
     - :math:`|A/(1+G)|^2`
   * - current into vctrl (A)
     - :math:`|Z\,2\pi K_{vco}/s\,/(1+G)|^2`
   * - open-circuit voltage at vctrl (V)
     - :math:`|2\pi K_{vco}/s\,/(1+G)|^2`
   * - the VCO's own phase
     - :math:`|1/(1+G)|^2`

Each source's output PSD :math:`S_\phi(f)` (one-sided, rad²/Hz) gives its rms jitter at the
6.4 GHz output, and the sources add in power:

.. math::

   \sigma_t = \frac{1}{2\pi f_{LO}}\sqrt{\int_{10\,\mathrm{kHz}}^{100\,\mathrm{MHz}} S_\phi(f)\,df},
   \qquad \mathcal{L}(f) = 10\log_{10}\frac{S_\phi(f)}{2}

The integral takes each interval between the offsets (40 a decade) as a power law, so flat and
:math:`1/f^2` spectra integrate exactly (tests/test_noise.py checks both, and the shaping of a
second-order loop).

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 14 46 20

   * - Source
     - Where it is measured
     - Enters as
   * - VCO
     - ISF from kicks, noise currents of the pair and tail at 24 points of the cycle, tank loss
       (benches/noise_vco.sp, benches/noise_vco_src.sp)
     - VCO phase
   * - pump
     - .noise of cp with up and dn on and with both off, as the current into the lock vctrl,
       with its bias from the bias cell (benches/noise_blocks.sp case 2). The overlap of up and
       dn comes from the pfd bench at zero skew (benches/pfd.sp case 2)
     - current
   * - refbuf
     - .noise of its first stage held at vdd/2 by its gate level, from the 50 ohm source
       (case 1)
     - detector phase
   * - filter resistor
     - .noise of lpf at open vctrl, loaded as in the model's filter fit (case 3)
     - vctrl voltage
   * - bias
     - the bias cell's devices in the pump run, and in the VCO's tail current at each point of
       the cycle
     - current, VCO phase
   * - ILFD and prescaler
     - .noise of ilfd_core and its transformer into a short across the primary, and the ILFD's
       tank admittance with the tail off (case 4). .noise of the prescaler's self-biased input
       inverter (case 5)
     - detector phase

Only the devices of the cell named in the table are taken from each run. Every ``.noise`` run
writes an ASCII raw file with the devices' contributions, which noise.py reads. A file that is
missing, holds another plot, is cut short, holds a negative or non-finite density or whose
devices do not add up to the total fails the bench. Nothing is ever read as zero.

VCO
---

Two copies of the VCO, each with its coil, vcobuf and vcobuf's loads as in the vco bench, run in
one transient at the lock band and lock vctrl, so they share every time step. One is kicked, the
other is the reference. After 4 ns of start-up, 24 kicks of 5 fC (about 1 % of the tank's peak
charge) into outp and then 8 into the tail follow each other 6 cycles apart, each 1/24 or 1/8 of
a period later in the cycle. The kicked copy's zero crossings less the reference copy's give each
kick's phase shift. The amplitude disturbance relaxes geometrically (0.69 a cycle at tt), so the
settled shift is extrapolated from each kick's last three crossings. Divided by the charge this
is the sensitivity :math:`h(x)` in rad/C, at the phase x of the cycle. The other side's
sensitivity is the first's half a cycle on. A final step of 50 µA out of the tail gives the
tail's mean sensitivity from the slope of the phase it leaves (frequency pushing), because that
mean is a few percent of the tail ISF's swing and the kicks cannot resolve it.

The noise currents come from ``.noise`` of the VCO cell with outp, outn and the tail held at the
reference copy's levels at 24 even points of its last cycle, and the bias cell feeding its
mirror. The output is the current into the tail, and the devices split it into the two halves of
the pair, the tail source with its mirror, and the bias. The tank's loss comes from the tank
admittance with the tail off, :math:`S = 4kT\,\mathrm{Re}\,Y_{tank}(f_0)`, so the varactors and
switches need no ``.noise`` of their own. Each source enters between two nodes, and its
sensitivity is the difference of theirs: tank :math:`h_p - h_n`, pair halves :math:`h_p - h_t`
and :math:`h_n - h_t`, tail and bias :math:`h_t`. The white part of a source is its PSD at the
carrier, :math:`W(x)`, and the rest, :math:`F(x, f)`, is slow noise (flicker). Then

.. math::

   S_{\phi,vco}(f) = \frac{1}{(2\pi f)^2}\sum_{sources}\left[\overline{h^2(x)\,W(x)}
   + \left(\overline{h(x)\sqrt{F(x, f)}}\right)^2\right]

with the bars the mean over the cycle. The printed ISFs are normalised to the tank's peak charge
:math:`C_{tank} V_{diff}`. The differential ISF's mean is zero by the pair's symmetry, so beside
its rms (``isf_rms``) the bench prints the mean of one side's ISF (``isf_dc``) and of the tail's
(``isf_tail_dc``, from the push).

A time step of 1.5 ps (about 100 a cycle) was chosen from runs of six kicks at 3, 1.5 and
0.75 ps. The shifts converge as the square of the step, and at 1.5 ps they lie within
3 to 7 % of the 0.75 ps run, which took twice as long.

Pump and the detector's overlap
-------------------------------

The pump's sources run all the time, and their current reaches vctrl only while up and dn are
both high, which in lock is the shortest pulse (R19). The on-state noise :math:`S_{on}` therefore
passes a rectangular window of duty :math:`d = t_{ov} f_{ref}`, with :math:`t_{ov}` the measured
overlap of up and dn (``pump_overlap_ps``, pfd bench at zero skew, loaded by the pump), and the
idle noise the rest of the period:

.. math::

   S_{cp}(f) = \sum_k d^2\,\mathrm{sinc}^2(k d)\,S_{on}(|f - k f_{ref}|) + (1 - d)\,S_{off}(f)

White noise keeps the share d of its PSD, and noise slower than a period keeps :math:`d^2`. From
1 to 30 MHz about three quarters of the pump's on-state noise at tt is the thermal noise of the
code-select gates (xtp0b, xtp1b, xtn1a and the like) on the gates of the binary sources. The
sources' gate capacitance limits it to about 30 MHz, so it is of the slow kind. Below 100 kHz the
sources' flicker noise takes over. The bias cell's noise through the pump is taken in the same
way.

The overlap's share alone, :math:`d\,S_{on}`, is printed as ``pump_fraction_ps``. It overstates
the slow noise by 1/d and serves as a bound.

Edges of the reference buffer and the prescaler
-----------------------------------------------

refbuf's first stage is held at vdd/2 by a gate level found by a DC sweep, through an inductor far
above every impedance in the band, so its operating point is that of a reference crossing. The
detector loads its output as in refbuf's own bench. The noise voltage :math:`S_v` at the stage's
output is sampled once a period by the crossing, whose slope is the stage's gain at 200 MHz from
the 50 ohm source times the slope of a 0.8 Vpp sine, so

.. math::

   S_{\phi,ref}(f) = \left(\frac{2\pi f_{ref}}{\dot v}\right)^2\sum_k S_v(|f - k f_{ref}|)

with the noise above 100 MHz folded down by the sampling. The prescaler's self-biased input
inverter is taken the same way, with the ILFD's single-ended amplitude at 3.2 GHz, sampled by the
one input edge in 16 that makes the feedback edge.

ILFD
----

The ILFD's free-running phase noise comes from its tank's noise current (the short-circuit
current of ilfd_core and the transformer at 3.2 GHz) with a sinusoidal ISF, so
:math:`S_{free} = S_i / (2 q_{max}^2 (2\pi f)^2)` with :math:`q_{max} = C V` from the tank's
admittance with the tail off and the locked ILFD's amplitude in the VCO run. The lock keeps only
:math:`f^2 / (f^2 + f_p^2)` of it, with :math:`f_p` the Adler pole, and the prescaler divides it
by 16 to the detector.

Estimate at tt
--------------

Run: the noise bench at tt in the clean-clone CI run of commit 6dd70d0, on the schematic with the
extracted ilfd_core and the model's loop fitted at tt (band 13, array code 2, lock vctrl 0.558 V,
Icp 303 µA, KVCO 232 MHz/V, bandwidth 4.24 MHz, phase margin 60.5 degrees), in 5.4 minutes. All
figures are estimates.

.. list-table::
   :header-rows: 1

   * - Source
     - Jitter, 10 kHz to 100 MHz (ps rms)
   * - pump (window of 241.9 ps, 4.8 % of the period)
     - 0.171
   * - refbuf (450 fs rms a crossing)
     - 0.142
   * - bias (0.044 through the VCO's tail)
     - 0.061
   * - filter resistor
     - 0.055
   * - VCO
     - 0.048
   * - ILFD and prescaler (130 fs a prescaler crossing)
     - 0.042
   * - Total (``noise.jitter_estimate_ps``)
     - 0.245, against 1.5

The pump by the overlap's share alone (``pump_fraction_ps``) is 0.47 ps, and the total would then
be 0.50 ps.

The detector's reset comes from the flops' true outputs through an rppd and cap_cmim section, and
the pump's sources, replica and drivers were matched for the static offset under mismatch
(commit d40a246). The gate-chain reset before it gave a window of 231.5 ps and 0.168 ps from the
pump, of a 0.239 ps total, in the clean-clone CI run of commit 407fea8.

.. list-table::
   :header-rows: 1

   * - VCO figure, free-running
     - tt
   * - Phase noise at 1 MHz
     - -114.3 dBc/Hz
   * - Phase noise at 10 MHz
     - -134.7 dBc/Hz
   * - Differential ISF, rms
     - 0.681
   * - One side's ISF, dc
     - 0.0011
   * - Tail ISF, dc, from the push
     - 0.0076 (pushing -2.88 MHz/mA)
   * - Tank Q at the lock band
     - 7.9

At 1 MHz the tank's loss gives -117.6 dBc/Hz, each half of the pair -120.8 dBc/Hz and the tail
source -124.1 dBc/Hz. In the loop's band the total phase noise is about -112 dBc/Hz, set by the
pump and refbuf, and towards 100 MHz the VCO's own noise is the largest part.

.. image:: plots/phase_noise_tt.png

The plot is drawn from the run's noise_budget.csv by ``python/pictil/plots.py --only noise``.

The same bench was run at ss and ff, where the specification sets no jitter row, outside CI with
``signoff sim signoff/pictil.toml noise --corner ss -j 1 --out build/sim/noise_ss`` and the same
with ``ff``. The table is written from those folders by ``python3 -m pictil.records --noise
build/sim/noise_ss build/sim/noise_ff --run "..."``. Before the pump's matching and the RC reset
(commit 4fca47e) the same runs gave 0.321 ps at ss and 0.199 ps at ff.

.. noise corners table: written by python/pictil/records.py from noise bench runs

Generated by ``python/pictil/records.py`` (``--noise``) from the runs of signoff sim on a clone of
commit 6dd70d0. These are estimates from the schematic with the extracted ilfd_core and the model's
loop fitted at each corner.

.. list-table::
   :header-rows: 1
   :widths: 6 7 7 10 7 10 8 8

   * - Corner
     - Total (ps)
     - Pump (ps)
     - Pump by the share alone (ps)
     - refbuf (ps)
     - VCO at 1 MHz (dBc/Hz)
     - Overlap (ps)
     - Bench minutes
   * - ss
     - 0.331
     - 0.245
     - 0.603
     - 0.171
     - -110.5
     - 332.4
     - 5.7
   * - ff
     - 0.226
     - 0.120
     - 0.327
     - 0.133
     - -113.3
     - 178.5
     - 7.5

.. end of noise corners table

Not included
------------

- The detector's own edge noise and that of the prescaler's TSPC stages after its input
  inverter.
- The additive noise of vcobuf and outbuf on the output, and vcobuf's noise at the ILFD's input.
- The switching transients of the pump at the window's edges.
- Mismatch, since every run is nominal.
