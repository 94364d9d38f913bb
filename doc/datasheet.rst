PICTIL datasheet
================

PICTIL is a 6.4 GHz local-oscillator synthesizer for the 6 GHz band of a wireless transceiver, on
IHP SG13G2 at 1.2 V. It is an integer-N charge-pump PLL with a 200 MHz reference and a fixed
divide of 32. The VCO is an NMOS cross-coupled LC oscillator with a 5-bit capacitor bank (32
bands). Its first divider is a transformer-feedback injection-locked divide-by-2 (TF-ILFD) with
its own 3-bit capacitor array. The primary tank and the secondary source coil of the divider are
coupled, so its drains and sources swing beyond the rails at low current. The control logic
starts the loop, searches the band, calibrates the divider's array and watches the lock.

Every analog block is a hand-written SPICE subcircuit of kit devices. The coils are coupled pi
models outside every cell, because the kit has no inductor model. The ILFD core and its array are
drawn by a gdstk script, signoff holds the drawing to the kit's KLayout DRC deck and to LVS, and
the benches that hold the divider are configured to simulate its extraction (capacitance only).
The other blocks are simulated from their schematics with junction areas and estimated wire
loads. The logic is synthesisable SystemVerilog on sg13g2_stdcell and goes through the stock
OpenROAD flow. Which netlist each figure comes from is given beside it in the performance
tables.

Block diagram
-------------

::

    ref_in 200 MHz                                    vctrl
    ---->[refbuf]--ref-->[pfd]--up/dn, hold-->[cp]--+-->[lpf]
             |            ^                         |
             |            | fb 200 MHz              +-->[vco]-->[vcobuf]--+-->[outbuf]--> lo_p/lo_n 6.4 GHz
             |            |                             ^ band<4:0>       |
             |      [prescaler /16]<--3.2 GHz--[ilfd_core + xfmr]<--------+
             |            |                          ^ array<2:0>
             |         [div2]--fbclk 100 MHz--+
             |                                |
             +--ref_clk------------------>[pictil_ctrl]--> band, array, icp, cp_hold, vctrl_pre, en, vco_en, status

    [bias] feeds every analog block (ibias_*, vmid). vco_coil and ilfd_xfmr are pi models.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cell
     - Function
   * - refbuf
     - AC-coupled self-biased inverter and a gain stage, which rests at a rail when the reference
       is removed
   * - pfd
     - Tri-state detector of two phase flops, reset from their true outputs through an rppd and
       cap_cmim delay, and a guard that holds the pump after two fb edges without a reference edge
   * - cp
     - Cascoded current-steering pump, Icp = 75 uA x (icp + 1), trimmed against a four-unit
       replica, with a buffer that holds the dump node at vctrl, cp_hold to turn it off and pre
       to tie vctrl to vmid
   * - lpf
     - Passive second-order filter, R1 = 12.35 kohm (rppd), C1 = 16.1 pF and C2 = 0.30 pF
       (cap_cmim)
   * - vco
     - NMOS cross-coupled pair with a tail source, an sg13_lv_nmos varactor (rfmode=1) and a
       5-bit binary bank of cap_cmim, on a 1.0 nH coil, with an enable that turns the tail off
   * - vcobuf
     - Differential pair with rppd loads, driving the ILFD's quad and outbuf
   * - ilfd_core
     - TF-ILFD with a switching quad driven by vcobuf, a cross-coupled pair, a 3-bit binary
       array on the primary and a tail source at the secondary's centre tap
   * - prescaler
     - AC-coupled self-biased input inverter, then four TSPC divide-by-2 stages (divide by 16)
   * - div2
     - One TSPC divide-by-2 that gives fbclk for the counters
   * - bias
     - Bandgap with npn13G2 and a start-up circuit. Icp is the bandgap voltage across an rppd of
       R1's width, and the other currents come from mirrors.
   * - outbuf
     - Pre-driver and two push-pull stages into the mixer's 200 fF a side
   * - pictil_ctrl
     - Power-on sequencer, band search, array calibration, lock and loss-of-lock detection,
       reference-loss detection and eight registers

.. list-table:: Frequency plan
   :header-rows: 1
   :widths: 25 30 45

   * - Signal
     - Frequency
     - Source
   * - lo_p, lo_n
     - 6.4 GHz, lock window 6.25 to 6.55 GHz
     - vco through vcobuf and outbuf
   * - ILFD output
     - 3.2 GHz
     - ilfd_core
   * - fb
     - 200 MHz
     - prescaler, compared with ref in the pfd
   * - fbclk
     - 100 MHz (VCO / 64)
     - div2, counted by the logic
   * - clk
     - 100 MHz (ref_clk / 2)
     - divided inside pictil_ctrl, clocks the logic

Pins
----

The analog top level is the subcircuit ``pictil`` in circuits/pictil.spice, which joins the
leaf cells, the two coils and the wire loads between them.

.. list-table:: Analog top level
   :header-rows: 1
   :widths: 22 8 70

   * - Pin
     - Dir
     - Function
   * - ref_in
     - in
     - Reference, a 200 MHz sine of 0.4 to 1.2 Vpp from 50 ohm, AC-coupled inside refbuf
   * - lo_p, lo_n
     - out
     - LO to the mixer, 200 fF to vss on each side
   * - fbclk
     - out
     - VCO / 64 from div2, to pictil_ctrl
   * - en
     - in
     - Analog enable into bias, from pictil_ctrl
   * - vco_en
     - in
     - VCO enable, from pictil_ctrl. Low turns the VCO's tail off while the bias and the
       other blocks keep running.
   * - band4 to band0
     - in
     - VCO band code, a higher code adds capacitance and lowers the frequency
   * - array2 to array0
     - in
     - ILFD array code, a higher code adds capacitance and lowers the divider's lock range
   * - icp2 to icp0
     - in
     - Pump current code
   * - cp_hold
     - in
     - Both pump sources off
   * - pre
     - in
     - Ties vctrl to vmid (from vctrl_pre)
   * - vdd, vss
     - supply
     - 1.2 V and ground

Note that the top level does not bring out the buffered reference (refbuf's ``ref``), which is
pictil_ctrl's ref_clk. The two are joined in the behavioural model only, whose subcircuit
``pictil_model`` has a ref_clk output.

vco_en turns the VCO off on its own, so that the logic can count each array code's free-running
divider with no injection while en keeps the bias and the other blocks running. Low on vco_en
switches the VCO's mirror gate line to vss through an NMOS of 4 um by 0.13 um, which turns off the
reference diode and the tail, and the bias cell's 50 uA then flows in that switch. Nothing is
placed in series with the tail's gate, so the enable adds no noise or offset while the VCO runs.
Against the same benches run on commit cd67bcf, before the enable, the vco bench's reach and
drift reserve at tt, ss and ff (the runs of the table below) moved by at most 0.005 MHz, either
way, and its stress by at most 0.00001 V. The noise bench's jitter estimate at tt (commit
fb72609) stayed at 0.245 ps, and the transistor loop at tt (commit fb72609) kept a count error of
0, a correction sign of 1 and 18.35 mW.

The logic waits 16 clk cycles (160 ns) after vco_en falls before its first count, and 32 cycles
(320 ns) after it rises before the band search counts. The vco bench drives vco_en from a kit
inverter on the lock band at vctrl vdd/2 and measures both times under the rows vco_off_time and
vco_on_time. The off time ends when vcobuf's differential output stays below 1 % of its swing
before the fall. The on time ends when the tank's amplitude per cycle stays within 2 % and its
frequency over eight cycles within 1 MHz of the run's settled end.

A simulated tank that has decayed to rest would never start again, so the bench adds a
differential 0.01 fC at vco_en's rise, a tenth of the tank's thermal noise charge, in place of
the noise. The free-running divider couples back through vcobuf and leaves 11 uV (tt) and 12 uV
(ff) on the tank while the VCO is off, which seeds the restart. Runs on commit 146e174 with
0.1 fC and with 0.01 fC gave the same on time to within 0.001 ns at tt, ss and ff, so CI runs the
smaller kick alone.

At the crossings ss_cold and ff_hot_low, with the schematic ilfd_core (``python3
python/pictil/bench.py vco --corner CORNER`` on commit 146e174), the off time was 2.35 and
2.07 ns and the on time 15.9 and 16.5 ns, and the two kicks differed by at most 0.002 ns.

.. list-table:: VCO enable, vco bench in the clean-clone CI run of commit 16eea38, schematic with
   the extracted ilfd_core
   :header-rows: 1
   :widths: 46 18 12 12 12

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Off time, vco_en's fall to vcobuf's swing below 1 % (ns)
     - at most 160
     - 2.21
     - 2.22
     - 2.22
   * - On time, vco_en's rise to amplitude within 2 % and frequency within 1 MHz (ns)
     - at most 320
     - 12.1
     - 20.8
     - 9.55
   * - Divider's residual at vcobuf's output 5 ns before the rise, share of the swing before the
       fall (%)
     -
     - 0.24
     - 0.03
     - 0.32
   * - VCO supply current with vco_en low, mean of the last 5 ns of 10 ns off (uA)
     -
     - 2.55
     - 5.47
     - 0.85

The last two figures are taken while the tank is still settling from the fall, so they are not
the steady state. An operating point of a scratch copy of the vco deck with vco_en held low,
which is not a committed case, gave 0.04, 0.48 and 0.012 uA on commit 146e174.

.. list-table:: Control logic, pictil_ctrl
   :header-rows: 1
   :widths: 30 8 12 50

   * - Pin
     - Dir
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - Buffered 200 MHz reference, divided by 2 inside to give clk
   * - fbclk
     - in
     - 1
     - VCO / 64 from div2
   * - rst_n
     - in
     - 1
     - Power-on reset, active low, asserted asynchronously and released through two flops in
       each clock domain
   * - sel, write, addr, wdata
     - in
     - 1, 1, 3, 8
     - Register write, taken on a rising clk edge while sel and write are high
   * - rdata
     - out
     - 8
     - Register addressed by addr, combinational
   * - band, array, icp
     - out
     - 5, 3, 3
     - Codes for vco, ilfd_core and cp
   * - cp_hold
     - out
     - 1
     - Pump off, the OR of a clk register and ref_lost
   * - vctrl_pre
     - out
     - 1
     - Precharge of vctrl to vmid
   * - en
     - out
     - 1
     - Analog enable, follows CTRL.run once clk runs
   * - lock, cal_fail, no_lock, ref_lost
     - out
     - 1 each
     - Status, also in STATUS

Registers
---------

Writes are taken on a rising clk edge while sel and write are high, and rdata shows the addressed
register at all times.

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 10 32

   * - Address
     - Name
     - Bits
     - Reset
     - Access
   * - 0
     - CTRL
     - 0 run, 1 restart, 2 manual, 3 icp_override
     - 0x01
     - Read and write. restart reads 0 and acts once.
   * - 1
     - BAND
     - 4:0 band code
     - 16
     - Write sets the manual code. Read gives the code in use.
   * - 2
     - ARRAY
     - 2:0 array code
     - 3
     - As BAND. The manual code resets to 4.
   * - 3
     - ICP
     - 2:0 pump code
     - 3
     - Write sets the override code. Read gives the code in use.
   * - 4
     - STATUS
     - 0 lock, 1 lol, 2 cal_fail, 3 no_lock, 4 ref_lost, 7:5 state
     - 0x00
     - Read. Writing 1 clears the sticky bits 1 and 4.
   * - 5
     - START
     - 2:0 array code of the first search read
     - 3
     - Read and write
   * - 6
     - COUNT
     - 7:0 low byte of the last search count
     - 0
     - Read
   * - 7
     - ID
     - 0x64
     -
     - Read

With CTRL.manual set, band and array come from BAND and ARRAY, and the next start goes from
STARTUP straight to LOCKING. With CTRL.icp_override set, icp comes from ICP, otherwise it is 3
(300 uA).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Range
   * - Supply vdd
     - 1.2 V within 5 % (1.14 to 1.26 V)
   * - Temperature
     - -40 to 125 C
   * - Reference
     - 200 MHz sine, 0.4 to 1.2 Vpp from 50 ohm
   * - LO load
     - 200 fF from each of lo_p and lo_n to vss
   * - Logic clock
     - 100 MHz, ref_clk divided by 2

Every lv device must keep its peak VGS, VGD and VDS within 1.65 V, the limit that the SG13G2
process specification (section 2.1) gives for VGS at 125 C. Signoff runs every bench at the three
corners below, each pairing the process with a supply, a temperature and a passive corner
(resistors, capacitors and the HBT library together).

.. list-table:: Corners of signoff
   :header-rows: 1
   :widths: 15 15 15 20 35

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss
     - ss
     - 1.14
     - 125
     - wcs
   * - ff
     - ff
     - 1.26
     - -40
     - bcs

Start-up and calibration
------------------------

After reset the sequencer in pictil_ctrl runs on clk (100 MHz). Counts are kept as if taken over
512 cycles, so that 512 is 6.4 GHz at the VCO and one unit is 12.5 MHz.

- STARTUP (128 cycles) raises en, holds the pump, precharges vctrl and sets band 16. It leaves
  only once ref_lost is low.
- SURVEY (1152 cycles) turns the VCO off with vco_en and counts each array code's free-running
  divider over 128 cycles, after 16 cycles of settling.
- BAND_SEARCH (1688 cycles with four reads) reads band 16 on array code START (3 by default),
  moves the band by the count error over the nominal band step (a secant step), reads again, and
  then walks one band at a time over 512-cycle reads until the judgement turns. The band of the
  last pair nearer 512 is kept. Every read after the first is taken on the array code whose
  free-running count, less the injected divider's pull (37.5 MHz), is nearest the frequency that
  the read expects, so that the divider locks the band it reads or runs on the band's side of
  6.4 GHz.
- ARRAY_CAL (569 cycles, then 488 a try, up to three tries) orders the three codes nearest the
  VCO's count on the kept band, counts the two nearest again free running over 256 cycles, and
  tries the codes nearest first with the loop closed. A code passes when the cumulative count
  error stays within +-1 over 256 cycles. No pass sets cal_fail and parks in FAIL with the pump
  held.
- LOCKING (512 to 2048 cycles) sets lock once the count error has stayed within +-1 for 512
  cycles. A time-out restarts from SURVEY.
- LOCKED watches the change of the count error over windows of 8192 cycles. Beyond +-2 in a
  window it drops lock, sets the sticky lol bit and restarts from SURVEY. The third restart (a
  time-out or a loss of lock) without 65,536 cycles of LOCKED in between sets no_lock and parks
  in FAIL.

A cold start with four search reads and one calibration try therefore takes 4539 cycles from
the release of reset (45.4 us), 50.3 us with two tries and 55.2 us with three, against the
specification's 60 us. Each walk read past the fourth adds 5.5 us. The search keeps its sign
while the first read's code holds band 16 or pulls it to the right side. At the nine corners
band 16 lies within 36 MHz of code 3's centre, against lock half ranges of 96 to 163 MHz (corner
crossings note, section Array codes against the VCO), and the search made no sign error there.
Where the divider sits further from the VCO than that, a read can still fall on the wrong side,
and this stays open as search_sign_margin. The reference-loss detector runs on fbclk and raises ref_lost and
cp_hold after 16 fbclk cycles without a toggle from the clk domain. A shorter gap of two clk
cycles or more shows as a count delta of 3 or more in one clk cycle and is taken as the same
loss, while a gap of one clk cycle is tolerated. A loss in LOCKING or LOCKED resumes LOCKING with
the parked codes and the precharge off, and a loss in any other state restarts from SURVEY.

.. figure:: plots/coldstart_tt.png

   Cold start at tt, from the behavioural model with the logic through d_cosim (model, fitted to
   the schematic blocks and the extracted ilfd_core at tt), from the coldstart bench in the
   clean-clone CI run of commit 16eea38, its power-on run with the reference lagging
   (coldstart_b), drawn by ``python/pictil/plots.py --only coldstart``. The top trace is 32
   times the feedback rate over 16 feedback cycles, which is the VCO frequency only while the
   divider is locked, and the divider's own rate in the survey. The survey counts array codes 0
   to 7 with the VCO off, the search reads bands 16, 14, 13 and 14 and keeps band 13, calibration
   keeps array code 2 on its first try, and lock is flagged 45.39 us after the release of reset,
   with no search sign error.

Performance
-----------

Every row of the specification and every row of the project's own is listed below with its
figure at tt, ss and ff. The Run column names the bench, and the Source column says whether the
figure comes from the behavioural model fitted at that corner, from the schematic (transistors
with junction areas and estimated wire loads), from an extracted layout, or from the routed
logic. The transistor loop runs ten reference cycles after a 200 ps step from a start in lock,
and the settling figures come from the model (Long runs note). Jitter is an estimate, because
ngspice has no periodic noise analysis. The noise bench takes each block's .noise at its
operating point and the VCO's impulse sensitivity from a kicked transient, and shapes them by
the model's loop at the same corner.

.. specification table: written by python/pictil/datasheet.py from a signoff run

Generated by ``python/pictil/datasheet.py`` (``make datasheet``) from the clean-clone CI run of
commit 16eea38, whose folders build/signoff/pictil and build/signoff/ilfd hold values.csv and
report.json. signoff ended PASS on pictil and PASS on ilfd. Mismatch rows give the sample nearest
the limit and the number of samples, at tt.

.. list-table:: Checks, configuration pictil
   :header-rows: 1
   :widths: 14 10 12 64

   * - Check
     - Status
     - Items passed
     - Reason
   * - lock
     - pass
     - 2 of 2
     -
   * - logic
     - n/a
     - no items
     - no Liberty is given, and [[spec]] rows judge the model: the IP is an analog PLL judged by its specification rows on transistor benches and on its behavioural model, not by Liberty timing
   * - liberty
     - n/a
     - no items
     - no Liberty is given, and [[spec]] rows judge the model: the IP is an analog PLL judged by its specification rows on transistor benches and on its behavioural model, not by Liberty timing
   * - arcs
     - n/a
     - no items
     - no Liberty is given, and [[spec]] rows judge the model: the IP is an analog PLL judged by its specification rows on transistor benches and on its behavioural model, not by Liberty timing
   * - reference
     - n/a
     - no items
     - no Liberty is given, and [[spec]] rows judge the model: the IP is an analog PLL judged by its specification rows on transistor benches and on its behavioural model, not by Liberty timing
   * - spec
     - pass
     - 45 of 45
     -
   * - rebuilt
     - n/a
     - no items
     - no [[rebuilt]] view is listed
   * - goals
     - pass
     - 1 of 1
     -
   * - faults
     - pass
     - 3 of 3
     -

.. list-table:: Specification rows, configuration pictil
   :header-rows: 1
   :widths: 34 9 6 6 6 7 10 11 11

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Samples, worst
     - Run
     - Source
     - Status
   * - VCO range covered by its bands, lower end of the contiguous span holding 6.4 GHz (GHz)
     - at most 6.25
     - 5.865
     - 5.64
     - 6.106
     -
     - bench.py vco
     - schematic, ilfd_core extracted
     - met
   * - VCO range covered by its bands, upper end of the contiguous span holding 6.4 GHz (GHz)
     - at least 6.55
     - 6.922
     - 6.705
     - 7.142
     -
     - bench.py vco
     - schematic, ilfd_core extracted
     - met
   * - Least overlap of adjacent bands, in band steps (steps)
     - at least 0.3334
     - 2.427
     - 1.857
     - 3.095
     -
     - bench.py vco
     - schematic, ilfd_core extracted
     - met
   * - ILFD input range locked by some array code, lower end of the contiguous span holding 6.4 GHz (GHz)
     - at most 6.25
     - 5.637
     - 5.484
     - 5.846
     -
     - bench.py ilfd
     - schematic, ilfd_core extracted
     - met
   * - ILFD input range locked by some array code, upper end of the contiguous span holding 6.4 GHz (GHz)
     - at least 6.55
     - 6.895
     - 6.661
     - 7.133
     -
     - bench.py ilfd
     - schematic, ilfd_core extracted
     - met
   * - Transistor loop at typical, VCO cycles between the feedback edges after the first and last reference edges of the run, less 32 for each reference cycle (cycles)
     - 0
     - 0
     - not run
     - not run
     -
     - bench.py loop
     - schematic, ilfd_core extracted
     - met
   * - Transistor loop at typical, sign of the first correction (1 is right)
     - at least 1
     - 1
     - not run
     - not run
     -
     - bench.py loop
     - schematic, ilfd_core extracted
     - met
   * - Transistor loop, VCO cycles between the feedback edges after the first and last reference edges of the run, less 32 for each reference cycle (cycles)
     - 0
     - 0
     - 0
     - 0
     -
     - bench.py loop
     - schematic, ilfd_core extracted
     - met
   * - Transistor loop, sign of the first correction (1 is right)
     - at least 1
     - 1
     - 1
     - 1
     -
     - bench.py loop
     - schematic, ilfd_core extracted
     - met
   * - Model settling run, VCO cycles between the feedback edges after the first and last of its final 40 reference edges, less 1280 (cycles)
     - 0
     - 0
     - 0
     - 0
     -
     - bench.py model
     - model
     - met
   * - Model settling run, peak phase error about its final value over the last 20 reference cycles (ps)
     - at most 10
     - 0.04617
     - 0.2384
     - 0.1082
     -
     - bench.py model
     - model
     - met
   * - Model against transistors on the 200 ps phase-step response, peak difference as a share of the step (%)
     - at most 20
     - 2.327
     - 2.843
     - 3.097
     -
     - bench.py loop
     - model against schematic
     - met
   * - Loop bandwidth (open-loop unity-gain frequency) (MHz)
     - 2.8 to 5.2
     - 4.242
     - 4.35
     - 4.754
     -
     - bench.py model
     - model
     - met
   * - Phase margin (deg)
     - at least 55
     - 60.46
     - 59.08
     - 59.91
     -
     - bench.py model
     - model
     - met
   * - Integrated jitter 10 kHz to 100 MHz, estimated from device noise and sensitivities (ps)
     - at most 1.5
     - 0.2452
     - not run
     - not run
     -
     - bench.py noise
     - schematic, ilfd_core extracted
     - met
   * - Power-on to lock, with band search and array calibration, read from the phase error (us)
     - at most 60
     - 45.39
     - 45.39
     - 45.39
     -
     - bench.py coldstart
     - model
     - met
   * - Reference spur from the detector and pump bench with the VCO gain (dBc)
     - at most -40
     - -72.11
     - -66.7
     - -73.33
     -
     - bench.py spur
     - schematic, ilfd_core extracted
     - met
   * - Reference spur under mismatch, every sample (dBc)
     - at most -40
     - in samples
     - not run
     - not run
     - -70.98 of 10
     - bench.py spur
     - schematic, ilfd_core extracted
     - met
   * - Reference spur at typical, stretch (dBc)
     - at most -45 (stretch)
     - -72.11
     - not run
     - not run
     -
     - bench.py spur
     - schematic, ilfd_core extracted
     - stretch, met on the schematic
   * - Power of the analog blocks in the transistor loop run (mW)
     - at most 35
     - 18.35
     - not run
     - not run
     -
     - bench.py loop
     - schematic, ilfd_core extracted
     - met
   * - Power of the routed logic at 100 MHz (mW)
     - at most 35
     - 3.548
     - not run
     - not run
     -
     - flow_bench.py
     - routed layout, extracted
     - met
   * - Failed checks of the self-checking logic bench, calibration-failure case included
     - at most 0
     - 0
     - not run
     - not run
     -
     - bench.py logic
     - model
     - met
   * - Scenarios run by the logic bench
     - at least 6
     - 30
     - not run
     - not run
     -
     - bench.py logic
     - model
     - met
   * - Outputs that are unknown after reset in Icarus
     - at most 0
     - 0
     - not run
     - not run
     -
     - bench.py logic
     - model
     - met
   * - Violations left after detailed routing
     - at most 0
     - 0
     - not run
     - not run
     -
     - flow_bench.py
     - routed layout, extracted
     - met
   * - Worst setup slack, slow corner, 5 % derate (ns)
     - at least 0
     - 0.7276
     - not run
     - not run
     -
     - flow_bench.py
     - routed layout, extracted
     - met
   * - Worst hold slack, slow corner, 5 % derate (ns)
     - at least 0
     - 0.3087
     - not run
     - not run
     -
     - flow_bench.py
     - routed layout, extracted
     - met
   * - Worst setup slack, fast corner, 5 % derate (ns)
     - at least 0
     - 2.666
     - not run
     - not run
     -
     - flow_bench.py
     - routed layout, extracted
     - met
   * - Worst hold slack, fast corner, 5 % derate (ns)
     - at least 0
     - 0.1011
     - not run
     - not run
     -
     - flow_bench.py
     - routed layout, extracted
     - met

.. list-table:: Project rows, configuration pictil
   :header-rows: 1
   :widths: 34 9 6 6 6 7 10 11 11

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Samples, worst
     - Run
     - Source
     - Status
   * - Least reach of any band below its mid-vctrl frequency, at vctrl 0.3 V (MHz)
     - at least 40
     - 51.5
     - 45.78
     - 49.64
     -
     - bench.py vco
     - schematic, ilfd_core extracted
     - met
   * - Least reach of any band above its mid-vctrl frequency, at vctrl vdd - 0.3 V (MHz)
     - at least 40
     - 55.64
     - 45.97
     - 69.48
     -
     - bench.py vco
     - schematic, ilfd_core extracted
     - met
   * - Reach left at the other temperature end for a band chosen at this corner's temperature with the worst search error (MHz)
     - at least 0
     - 23.04
     - 10.32
     - 29.34
     -
     - bench.py vco
     - schematic, ilfd_core extracted
     - met
   * - Time from vco_en's fall until vcobuf's differential output stays below 1 % of its swing before the fall, lock band at vctrl vdd/2 (ns)
     - at most 160
     - 2.213
     - 2.216
     - 2.223
     -
     - bench.py vco
     - schematic, ilfd_core extracted
     - met
   * - Time from vco_en's rise until the tank's amplitude stays within 2 % and its frequency within 1 MHz of the run's settled end, with a kick of a tenth of the thermal-noise charge (ns)
     - at most 320
     - 12.14
     - 20.78
     - 9.549
     -
     - bench.py vco
     - schematic, ilfd_core extracted
     - met
   * - Margin by which one array code locks the whole range of the band nearest 6.4 GHz, vctrl 0 V to vdd (MHz)
     - at least 0
     - 39.82
     - 7.917
     - 26.04
     -
     - bench.py ilfd
     - schematic, ilfd_core extracted
     - met
   * - Worst peak \|VGS\|, \|VGD\| or \|VDS\| of any MOS device in vco, vcobuf and ilfd_core, vctrl 0 V to vdd on the lock band and bands 0 and 31 (V)
     - at most 1.65
     - 1.506
     - 1.37
     - 1.61
     -
     - bench.py vco
     - schematic, ilfd_core extracted
     - met
   * - Static phase offset, the size of the real reference-to-feedback skew at zero net pump charge (ps)
     - at most 10
     - 0.3303
     - 2.252
     - 1.561
     -
     - bench.py spur
     - schematic, ilfd_core extracted
     - met
   * - Static phase offset under mismatch, every sample (ps)
     - at most 10
     - in samples
     - not run
     - not run
     - 5.106 of 10
     - bench.py spur
     - schematic, ilfd_core extracted
     - met
   * - Pump charge per unit skew about the zero-charge skew, over Icp measured in the same run
     - 0.8 to 1.2
     - 0.9982
     - 0.987
     - 0.9617
     -
     - bench.py spur
     - schematic, ilfd_core extracted
     - met
   * - Pump charge gain over Icp under mismatch, every sample
     - 0.8 to 1.2
     - in samples
     - not run
     - not run
     - 0.9734 of 10
     - bench.py spur
     - schematic, ilfd_core extracted
     - met
   * - Worst peak \|VGS\|, \|VGD\| or \|VDS\| of any device in vcobuf and ilfd_core at the ILFD bench's drive (V)
     - at most 1.65
     - 1.263
     - 1.195
     - 1.313
     -
     - bench.py ilfd
     - schematic, ilfd_core extracted
     - met
   * - Worst peak \|VGS\|, \|VGD\| or \|VDS\| of any MOS device in vco, vcobuf and ilfd_core over the transistor loop run (V)
     - at most 1.65
     - 1.46
     - 1.339
     - 1.553
     -
     - bench.py loop
     - schematic, ilfd_core extracted
     - met
   * - Least differential peak-to-peak swing into 200 fF a side at 6.25, 6.4 and 6.55 GHz, from vcobuf at the VCO swing (V)
     - at least 0.8
     - 1.682
     - 0.8462
     - 2.354
     -
     - bench.py outbuf
     - schematic, ilfd_core extracted
     - met
   * - outbuf's own supply power, the highest of the three points, against its share of the power budget (mW)
     - at most 8.4
     - 8.143
     - not run
     - not run
     -
     - bench.py outbuf
     - schematic, ilfd_core extracted
     - met
   * - Worst peak \|VGS\|, \|VGD\| or \|VDS\| of any MOS device in outbuf at the three points (V)
     - at most 1.65
     - 1.106
     - 0.9639
     - 1.247
     -
     - bench.py outbuf
     - schematic, ilfd_core extracted
     - met
   * - Band search reads of every cold start run judged on the other side of 6.4 GHz from the band's error at mid vctrl in the model's band table, counted where that error exceeds one count of the read (25 MHz over 256 cycles, 12.5 MHz over 512)
     - at most 0
     - 0
     - 0
     - 0
     -
     - bench.py coldstart
     - model
     - met

.. list-table:: Checks, configuration ilfd
   :header-rows: 1
   :widths: 14 10 12 64

   * - Check
     - Status
     - Items passed
     - Reason
   * - lock
     - pass
     - 2 of 2
     -
   * - drc
     - pass
     - 1 of 1
     -
   * - lvs
     - pass
     - 1 of 1
     -
   * - pex
     - pass
     - 1 of 1
     -
   * - lef
     - n/a
     - no items
     - no block is handed over with a LEF
   * - spec
     - pass
     - 2 of 2
     -
   * - rebuilt
     - n/a
     - no items
     - no [[rebuilt]] view is listed
   * - goals
     - n/a
     - no items
     - no [[goal]] has a bound
   * - faults
     - pass
     - 1 of 1
     -

.. list-table:: Specification rows, configuration ilfd
   :header-rows: 1
   :widths: 34 9 6 6 6 7 10 11 11

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Samples, worst
     - Run
     - Source
     - Status
   * - Least distance by which the contiguous input span that holds 6.4 GHz, locked by some array code, reaches beyond 6.25 GHz below and 6.55 GHz above (MHz)
     - at least 0
     - 350.8
     - 104.5
     - 420.6
     -
     - bench.py ilfd_core
     - extracted layout
     - met

.. end of specification table

.. figure:: plots/tuning_tt.png

   VCO bands at tt from the schematic with the extracted ilfd_core (vco bench, with vcobuf loaded
   as in the loop), from the
   clean-clone CI run of commit 6dd70d0, drawn by ``python/pictil/plots.py --only tuning``. Blue
   lines join each band's frequencies at vctrl 0.3 V, vdd/2 and vdd - 0.3 V. The red curve is
   the lock band (13 in this run) from 0 V to vdd, and the dashed curves are bands 0, 12, 14 and
   31 at 0 V, vdd/2 and vdd. The grey band is 6.25 to 6.55 GHz.

.. figure:: plots/lock_tt.png

   Whole transistor loop at tt from the schematic, 40 reference cycles after a 200 ps step, from
   ``make loop-long CORNER=tt`` on commit 6dd70d0 (Long runs note, Forty-cycle runs),
   drawn by ``python/pictil/plots.py --only lock``. The top trace is the feedback edge less its
   reference edge. The vertical line marks the end of the pump hold.

.. figure:: plots/phase_noise_tt.png

   Phase noise at 6.4 GHz by source at tt, an estimate from the schematic blocks' .noise (the extracted
   ilfd_core in place) and the VCO's impulse sensitivity, shaped by the model's loop. From the noise bench of the clean-clone
   CI run of commit 6dd70d0, drawn by ``python/pictil/plots.py --only noise``. The total in the
   legend is the estimate's integrated jitter from 10 kHz to 100 MHz.

Power
-----

The loop bench gives the power of all the analog blocks together in the whole transistor loop.
Four block decks that the signoff benches run also print their own supply current, and the
table below takes each from the named bench. No bench of signoff prints the supply of refbuf,
pfd, cp, vcobuf, the prescaler or bias, so the table gives them together only, as the loop's
total less the printed blocks. That row also holds any difference between the block decks'
operating points and the loop's. The lpf draws no supply.

.. power table: written by python/pictil/datasheet.py from a signoff run

Generated by ``python/pictil/datasheet.py`` from the same run. Each block's power is its supply
current as the named bench printed it, times vdd at the corner (mW).

.. list-table::
   :header-rows: 1
   :widths: 26 7 7 7 53

   * - Block
     - tt
     - ss
     - ff
     - Printed by
   * - vco with its coil
     - 3.48
     - 2.82
     - 4.23
     - loop bench, vco deck on the lock band at the loop's preset vctrl
   * - ilfd_core with its transformer
     - 2.29
     - 1.87
     - 2.77
     - loop bench, ilfd deck at the loop's array code
   * - div2
     - 0.00496
     - 0.0047
     - 0.00561
     - loop bench, div2 deck
   * - outbuf with its pre-driver
     - 8.14
     - 6.03
     - 10.2
     - outbuf bench, 6.4 GHz into 200 fF a side
   * - refbuf, pfd, cp, vcobuf, prescaler and bias, by difference
     - 4.43
     - 3.64
     - 5.36
     - loop total less the rows above, taken at the operating points of their own decks, no bench prints these blocks' supply
   * - Analog blocks together
     - 18.4
     - 14.4
     - 22.5
     - loop bench, whole transistor loop, power_mw
   * - pictil_ctrl, routed
     - 3.55
     - not run
     - not run
     - flow bench, typical Liberty at 100 MHz, from a cold start's activity
   * - IP
     - 21.9
     - not run
     - not run
     - goal total_power_mw of the run

.. end of power table

The block testbenches run outside CI print the missing supplies. At tt they gave 50.1 uA for
refbuf (0.4 Vpp reference), 178 uW for pfd, 1.73 mA for vcobuf, 0.604 mA for the prescaler with
div2 at its hardest input (3.48 GHz) and 0.518 mW for bias, on the trees that the Corner
crossings note names. That note records no figure of the pump's supply.

Coils
-----

Both coils are coupled pi models in circuits/coils.spice, instantiated at the top level so that
they stay outside every drawn cell. Each winding is two coupled halves with series loss and a
shunt oxide capacitance at every terminal. Q is set at the coil's own operating frequency from
the series resistance alone (Q = wL / R).

.. list-table::
   :header-rows: 1
   :widths: 22 20 22 14 22

   * - Coil
     - Inductance
     - Coupling factor
     - Q
     - Series R, shunt C
   * - vco_coil, centre tap at vdd
     - 1.0 nH differential (halves 0.333 nH)
     - 0.5 between the halves
     - 11 at 6.4 GHz
     - 3.66 ohm in all, 15 fF at each end and 10 fF at the tap
   * - ilfd_xfmr primary, tap at vdd
     - 5.0 nH differential (halves 1.667 nH)
     - 0.5 between the halves
     - 11 at 3.2 GHz
     - 9.14 ohm in all, 25 fF at each end and 10 fF at the tap
   * - ilfd_xfmr secondary, tap at the tail source
     - 1.25 nH differential (halves 0.417 nH)
     - 0.5 between the halves
     - 11 at 3.2 GHz
     - 2.28 ohm in all, 10 fF at each end and 5 fF at the tap
   * - ilfd_xfmr, primary to secondary
     - N = 2
     - 0.7 differential (0.7 between halves on the same side, 0.35 across)
     -
     - Same-dot windings, dp and sp swing in phase

Control logic
-------------

In the synthesis run of the pictil_ctrl design note (``make -C rtl synth``, Yosys on the typical
sg13g2_stdcell Liberty) the logic takes 1126 cells, 168 of them flops, in 17,243 um2 of cell area
before placement. The routed block of the flow bench in the clean-clone CI run of commit
6dd70d0 holds 1553 cells in 20,695 um2, on the core of 40,677 um2 and the die of 56,947 um2 that
the flow settings fix. Its routing
violations, slack at the slow and fast corners under a 5 % derate, and power are in the
performance table.

clk and fbclk have the same frequency in lock and a phase that nothing controls. Every signal
between them passes through a synchroniser, and the flow bounds each such path with a 5 ns
max-delay in place of setup and hold.

.. list-table:: Clock-domain crossings
   :header-rows: 1
   :widths: 22 16 18 44

   * - Signal
     - From
     - To
     - Scheme
   * - fb_gray, 5 bits
     - fbclk
     - clk
     - Gray count held in one register, two flops (gray_meta, gray_sync)
   * - ref_lost
     - fbclk
     - clk
     - Two flops (lost_meta, lost), reset to 1
   * - ref_toggle
     - clk
     - fbclk
     - Two flops (toggle_meta, toggle_sync), toggling every fourth clk cycle
   * - rst_n
     - pin
     - ref_clk, clk, fbclk
     - Asynchronous assert, release through two flops in each domain
   * - cp_hold
     - clk and fbclk
     - pump
     - OR of hold and ref_lost, asynchronous at the pump

In the routed run above the five Gray bits reach gray_meta within 0.03 ns of each other at the
slow corner, far below one fbclk period. The logic bench's ref_loss_phase_sweep case steps the
fbclk phase through a whole period with unequal setup windows on the first synchroniser flop,
and it fails if ref_lost ever rises. It is one of the cases that the logic rows of the
performance table count.

Corner crossings
----------------

The three corners of signoff pair slow devices with a hot, low supply and wcs passives, and fast
devices with a cold, high supply and bcs passives. The shortest bench of each analog block was
also run once, outside CI, at six crossings that break those pairings: ss at -40 C, ff at 125 C
and 1.14 V, tt with wcs and with bcs passives, ss with bcs and ff with wcs. The benches that hold
the ILFD core ran on its extraction, and the others on the schematic, on the trees that the
Corner crossings note names.

With the bias cell feeding every block of the benches, three blocks miss their own criterion at a
crossing, and each stands in the open items below. At ff with wcs passives no code is shown to
hold band 5, the VCO bench's nearest band, though the ilfd bench's own band 6 is held by 20 MHz.
At ss and -40 C the prescaler does not divide the weakest ILFD code's output (0.237 V a side at
the bias cell's 45.8 uA). At ff and 125 C with 1.14 V the pump's current peaks 0.3 % above the cp
bench's bound. The ILFD at ss with bcs passives now holds its band by 17.5 MHz.

ILFD layout
-----------

.. figure:: plots/ilfd_core_layout.png

   ilfd_core and its capacitor array as drawn by layout/ilfd_core.py with gdstk and the kit's
   capacitor and resistor PCells, from the GDS that ``make layout`` writes at commit 407fea8,
   plotted by layout/plot.py. A drawing, not a simulation. The quad and the cross-coupled pair share one interdigitated row,
   and the transformer stays a pi model outside the cell.

Open items
----------

What is not met, and what is not built yet, stays listed in the pending list of signoff with its
best figure.

.. open items table: written by python/pictil/datasheet.py from the pending list

Generated by ``python/pictil/datasheet.py`` from the pending list of signoff as it stood when the
table was written (last changed in commit cf26f72), one row an item, with its best figure where it
has one.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Item
     - Group
     - State
   * - ``pfd_reset_width``
     - Weaknesses against the plan
     - the shortest up and dn pulses are 242, 332 and 179 ps at tt, ss and ff (pfd bench), against 160 to 200 ps, after three recorded attempts; the reset path's gate part alone gives 185, 259 and 133 ps, so ss exceeds 200 ps before any delay is added; the third attempt, a short rhigh into a pmos gate with a wider reset path, gave 239, 305 and 185 ps and 338 ps at ss_cold and was not kept; a pass needs a gate part of at most about 140 ps at tt and a delay at least a third shorter at ss than at ff; every pulse outlasts the pump's turn-on (115, 158 and 84 ps)
   * - ``search_sign_margin``
     - Weaknesses against the plan
     - the band search keeps the sign of every read at tt, ss, ff and the six crossings (coldstart bench, 0 sign errors, lock at 45.39 us), where band 16 lies within 36 MHz of the centre of the first read's code (array code 3) against that code's lock half range of 96 to 163 MHz (vco and ilfd_codes runs on cd67bcf at eight corners; ss_bcs's range was not run); a read on a code that does not lock can still fall on the wrong side once the divider sits further from the VCO: the logic testbench's scan of search_code_unlocked (divider moved against the VCO from -400 to +400 MHz) gives one to three sign errors at +80, +90, +130 MHz and beyond and at -290 and -330 MHz and beyond, and a search that needs all five 512-cycle reads locks at 61.9 us, over the 60 us row; the cause is the secant step taken from a first read that the code pulls, so a wider lock range (with a varactor that tracks the VCO) is what widens the window
   * - ``cp_ff_hot_low``
     - Corner crossings
     - at ff_hot_low the pump's current peaks at 343.6 uA over vctrl 0.3 to 0.84 V, 0.3 % above the cp bench's bound of 4.2 times ibias (342.6 uA); the sources sit about 20 mV above the reference diode in drain voltage there, and an off slice leaks 4 uA (cp bench, --param sweep=1)
   * - ``ilfd_ff_wcs``
     - Corner crossings
     - at ff_wcs on the drawn core, with the bias cell's 46.2 uA, the ilfd bench takes band 6, held by code 1 by 20.0 MHz; band 5, the VCO bench's nearest band (6.348 to 6.528 GHz), has no code shown to hold it: code 1 (6.194 to 6.511 GHz) misses its top by 16.6 MHz, and the run for code 0 did not bracket its upper edge; the earlier three recorded attempts on the array (best +9.1 MHz) moved the miss to other corners, so a wider lock range is needed
   * - ``prescaler_ss_cold``
     - Corner crossings
     - at ss_cold the bias cell gives the ILFD 45.8 uA, code 7 swings 0.237 V a side free running, and the prescaler does not divide 3.37 GHz from 0.23 V; code 7's own point (2.86 GHz from 0.23 V) divides, up to 3.0 GHz (prescaler block deck at the crossing)

.. end of open items table
