Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. A second review of the plan added R12 to R14. Each finding is a failing
case worked by hand, so the table gives the case, its severity, the fix that the design now carries,
and the test or run that covers it. "Not yet covered" means that the part that would show the
fault is not built, and the part stays on the pending list in signoff/pending.

Severity is high where the fault breaks lock or a specification row at some corner, medium where
it gives a wrong figure or a hang that a user can see, and low where it costs time or margin.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Counting VCO edges between reference edges reads 1281 on a sound loop for about a third of
       the start alignments, and a preset 1.9 MHz off the model's start uses the whole agreement
       budget.
     - Medium
     - Count VCO cycles between the feedback edges that belong to reference edges 0 and 40. Hold
       the pump for 10 ns to measure the VCO's own start frequency. Step the phase by 200 ps.
     - loop bench (count_error, start_freq_ghz). Tests of count_error over start alignments and
       with feedback edges just ahead of their reference edges. The model's start from the
       measured frequency is not yet covered (model comparison not built).
   * - R2
     - Icp R1 from a self-biased rppd reference moves +33 % at 125 C and -22 % at -40 C, and the
       plan's R1 gave 3.81 MHz, not 4.0 MHz.
     - High
     - R1 is 14.2 kohm. Icp is the bandgap voltage across an rppd of R1's width, so Icp R1 is flat
       in temperature and tracks the resistor corner.
     - bias block testbench prints Icp x R1 at each corner (run outside CI). The bandwidth and
       phase-margin rows are not yet covered (model bench not built). The stand-in loop's linear
       deck (model/phase_ac.sp, model at nominal values, not fitted) gives 4.00 MHz and 61.7
       degrees.
   * - R3
     - An outbuf hung on vcobuf dropped the ILFD's injection by 30 %, and resistor-biased quad
       gates sat 0.2 V below vdd with almost no current.
     - High
     - outbuf has its own pre-driver. vcobuf is AC-coupled into the quad, whose gates are biased
       at vdd.
     - ilfd bench: vcobuf loaded by ilfd_core and outbuf as in the loop, driven at the VCO swing
       measured at the same corner.
   * - R4
     - Two array codes locking 6.20 to 6.38 and 6.42 to 6.60 GHz pass both coverage extremes while
       nothing locks at 6.4 GHz.
     - High
     - Coverage figures are the ends of the contiguous span that holds 6.4 GHz.
     - vco and ilfd benches. Test with two disjoint ranges.
   * - R5
     - A 64-cycle window cannot see a loop stuck 4.5 MHz short, which declares lock for ever.
     - High
     - Lock, loss of lock and calibration use the cumulative count error since the loop closed.
     - Not yet covered (logic not built). The rule is in the pictil_ctrl design note.
   * - R6
     - Two bands 37 MHz apart can read the same 256-cycle count, leaving the band 44 to 50 MHz from
       6.4 GHz at ss.
     - High
     - The last two tries count 512 cycles, a tie keeps the fast band, and every band reaches
       40 MHz each side of its mid frequency.
     - vco bench rows vco_reach_low and vco_reach_high. The search itself is not yet covered
       (logic not built).
   * - R7
     - A reference dropout outside LOCKED resumes LOCKING with a search try's codes and hangs.
     - Medium
     - Resume only after a loss in LOCKING or LOCKED, discard overlapping count windows, time out
       LOCKING, and set no_lock after three restarts.
     - Not yet covered (logic not built).
   * - R8
     - With the reference gone the PFD holds DN on for 180 ns before the logic reacts, a
       self-biased refbuf rests mid-rail, and ref_lost stays 0 with no reference at power-on.
     - High
     - A missing-reference guard in pfd, a defined rest level in refbuf, and ref_lost reset to 1.
     - refbuf and pfd block testbenches (input removed, guard holding the pump), run at tt by the
       pytest suite. ref_lost is not yet covered (logic not built).
   * - R9
     - Failed search tries drive vctrl to the rails, where a three-point fit turns over and the
       ILFD fit is extrapolated.
     - Medium
     - Measure the bands near lock from 0 V to vdd and each array code's lock edges over the range
       the search can reach. Fit monotone and flat beyond the ends, and model the unlocked ILFD by
       Adler's equation.
     - vco bench (lock band from 0 V to vdd) and ilfd bench (5.9 to 6.9 GHz). The fits are not
       yet covered (model not built).
   * - R10
     - Bank bit 0 at half weight leaves more than a third of a step of overlap, so the fault is
       not caught.
     - Low
     - The fault halves bit 4, which puts code 16 about seven steps above code 15.
     - Fault tests/faults/bank_bit4_half.patch against the row vco_band_overlap.
   * - R11
     - Every mode refitting 32 bands and a shared cold-start bench put CI far past its aim.
     - Low
     - The loop bench measures only the lock band. The cold start gets a bench of its own.
     - The loop bench prints loop_run_minutes and bench_minutes at each corner. The closed-loop
       run took 29 to 35 minutes a corner on one core, above the plan's 25 minutes, so the loop
       bench alone sets the length of a signoff run.
   * - R12
     - An array code that locks only 6.30 to 6.45 GHz lets the loop latch with vctrl at vdd and the
       VCO 120 MHz high. The unlocked ILFD's average output stays within 0.064 % of lock, so
       calibration and the lock check pass.
     - High
     - One array code must lock the ILFD over the whole range of the band nearest 6.4 GHz, with
       vctrl from 0 V to vdd, at every corner. The cold start runs with the reference leading and
       lagging.
     - ilfd bench row ilfd_band_locked. The cold start is not yet covered (not built).
   * - R13
     - A reference loss detector that samples a clk toggle at 50 MHz with fbclk can catch the same
       level every cycle at some temperature, because rising and falling data differ in setup
       time, and trip in lock.
     - High
     - The watched flop toggles every fourth clk cycle, so each level lasts about four fbclk
       cycles. The 16-cycle limit stays.
     - Not yet covered (logic not built). The rule is in the pictil_ctrl design note.
   * - R14
     - A band chosen 31 MHz from 6.4 GHz at -40 C keeps only 9 MHz of reach for drift. Warming to
       125 C moves the varactor's curve by about 23 MHz.
     - Medium
     - A row keeps the band chosen at the corner's temperature, with the worst search error, and
       requires lock within the pump's range at the other temperature end.
     - vco bench row vco_drift_reserve.
