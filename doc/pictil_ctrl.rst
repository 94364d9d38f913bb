pictil_ctrl
===========

The control logic is not built yet. This note holds the rules that its RTL and its self-checking
testbench must follow, so that they are in place when the logic is written. The sequence and the
register map are those of the plan's sequencing section.

Clocks
------

- clk is ref_clk divided by 2 (100 MHz) and clocks the sequencer, the search and the registers.
- fbclk is VCO/64 from div2 and clocks the feedback counter and the reference loss detector.
- Counts cross from fbclk to clk as a Gray-coded counter through two-flop synchronisers.
- cp_hold is the OR of a clk-domain and an fbclk-domain register and drives the pump
  asynchronously.

Lock and calibration
--------------------

- Lock, loss of lock and calibration use the cumulative count error since the loop closed
  (fbclk count less clk count), never a per-window count. Lock needs it within ±1 over 512
  cycles, calibration within ±1 over 256 cycles, and beyond ±2 in LOCKED sets the sticky LOL bit.
- The band search counts its last two tries over 512 cycles, and a tie keeps the band that was
  judged fast.
- A loss of reference in LOCKING or LOCKED resumes LOCKING with the parked codes. In any other state
  it restarts the search, and any count window that overlaps the loss is discarded. LOCKING times
  out after 2048 cycles and restarts the search, and the third restart sets no_lock.

Reference loss detector
-----------------------

The detector runs on fbclk and watches a toggle made from clk through a two-flop synchroniser.
In lock, fbclk and clk are both 100 MHz with a fixed phase that nothing controls. A flop that
toggles on every clk edge changes level once per fbclk period, so at some temperature every
fbclk edge can land on its transition. Rising and falling data then differ in setup time, the
same level is caught every time, and the detector trips on a good reference.

- The watched flop toggles on every fourth clk cycle, so that each level lasts about four fbclk
  cycles and is sampled at least three times away from its transitions.
- ref_lost and cp_hold rise after 16 fbclk cycles with no toggle. ref_lost resets to 1 and clears
  only once clk runs.
- The testbench sweeps the phase between clk and fbclk through a whole period in steps of at most
  10 ps, with the kit flip-flop's setup and hold windows modelled unequally for rising and
  falling data, and checks that ref_lost never rises with the reference present.

Array calibration and cold start
--------------------------------

A loop can close with vctrl at a rail, the VCO above the array code's lock range and the ILFD
dropping out. The unlocked divider's average output then sits close to the lock frequency, so the
count error grows by only about one count in 1,000 cycles and passes both the calibration and the
lock check.

- The array code mapped to a band must lock the ILFD over that band's whole range, vctrl from 0 V
  to vdd, at every corner. The ilfd bench prints this margin (band_lock_margin_mhz) under a row of
  the project's own.
- The cold-start bench runs with the reference leading and with it lagging at every corner.
