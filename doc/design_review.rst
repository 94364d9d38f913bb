Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. A second review of the plan added R12 to R14, and a review of the first
cut added R15 to R21. A review of the built IP added R22 to R30, a review of the release repairs and
the quadrature mode R31 to R35, and cases run after it R36 and R37. Each finding is a failing case.
R1 to R14 were worked out from the plan's equations and figures, before any simulation, and R15 to
R37 were read from the built design's netlists, bench decks and runs or worked from its equations.
The table gives the case, its severity, the fix that the design now carries, and the test or run
that covers it. "Not yet covered" means that the part that would show the fault is not built, and
the part stays on the pending list in signoff/pending.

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
     - loop bench (count_error over the feedback edges, start_freq_ghz from the pump-held
       run). Tests of count_error over start alignments and with feedback edges just ahead
       of their reference edges. The model comparison (model_error_pct) starts the model
       from the held frequency.
   * - R2
     - Icp R1 from a self-biased rppd reference moves +33 % at 125 C and -22 % at -40 C, and the
       plan's R1 gave 3.81 MHz, not 4.0 MHz.
     - High
     - R1 was set to 14.2 kohm, and later to 12.35 kohm with C1 16.1 pF for the VCO's measured
       gain (R18). Icp is the bandgap voltage across an rppd of R1's width, so Icp R1 is flat in
       temperature and tracks the resistor corner.
     - bias block testbench prints Icp x R1 at each corner. model bench rows bandwidth and
       phase_margin, with Icp, R1, C1 and C2 fitted from the pump and filter at each corner.
   * - R3
     - An outbuf hung on vcobuf dropped the ILFD's injection by 30 %, and resistor-biased quad
       gates sat 0.2 V below vdd with almost no current.
     - High
     - outbuf has its own pre-driver. vcobuf is AC-coupled into the quad, whose gates are biased
       at vdd.
     - ilfd bench: vcobuf loaded by ilfd_core and outbuf as in the loop, driven at the VCO swing
       measured at the same corner. ilfd_core is the capacitance-only extraction of the drawn
       cell (6,700 um2, 320 fF of wiring, 45 fF on each primary end), in every bench that holds
       the divider.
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
     - logic bench cases frequency_jump (loss of lock from the cumulative error),
       vco_out_of_range (a loop 21.6 MHz short never declares lock) and array_cal_fail; the
       coldstart bench reads lock from the phase error.
   * - R6
     - Two bands 37 MHz apart can read the same 256-cycle count, leaving the band 44 to 50 MHz from
       6.4 GHz at ss.
     - High
     - The last two tries count 512 cycles, a tie keeps the fast band, and every band reaches
       40 MHz each side of its mid frequency.
     - vco bench rows vco_reach_low and vco_reach_high. The search's 512-cycle tries and tie
       rule run in every closed-loop case of the logic bench and in the coldstart bench.
   * - R7
     - A reference dropout outside LOCKED resumes LOCKING with a search try's codes and hangs.
     - Medium
     - Resume only after a loss in LOCKING or LOCKED, discard overlapping count windows, time out
       LOCKING, and set no_lock after three restarts.
     - logic bench cases ref_lost_locked (LOCKING resumes with the parked codes),
       ref_lost_search (search restarts, the overlapping count discarded) and
       vco_out_of_range (no_lock after three restarts).
   * - R8
     - With the reference gone the PFD holds DN on for 180 ns before the logic reacts, a
       self-biased refbuf rests mid-rail, and ref_lost stays 0 with no reference at power-on.
     - High
     - A missing-reference guard in pfd, a defined rest level in refbuf, and ref_lost reset to 1.
     - refbuf and pfd block testbenches (input removed, guard holding the pump), run at tt
       by the pytest suite. logic bench case no_reference_at_power_on (ref_lost stays 1
       until clk runs) and the Icarus reset test.
   * - R9
     - Failed search tries drive vctrl to the rails, where a three-point fit turns over and the
       ILFD fit is extrapolated.
     - Medium
     - Measure the bands near lock from 0 V to vdd and each array code's lock edges over the range
       the search can reach. Fit monotone and flat beyond the ends, and model the unlocked ILFD by
       Adler's equation.
     - model bench and coldstart bench: monotone band fits, flat beyond their measured ends,
       and the Adler divider with each array code's lock edges from the ilfd bench's runs at
       the corner. Tests of the fits in tests/test_model_fit.py.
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
     - The loop bench prints cpu_minutes and bench_minutes at each corner, and every bench's
       CPU minutes a corner from the last clean-clone CI run are in the runs note.
   * - R12
     - An array code that locks only 6.30 to 6.45 GHz lets the loop latch with vctrl at vdd and the
       VCO 120 MHz high. The unlocked ILFD's average output stays within 0.064 % of lock, so
       calibration and the lock check pass.
     - High
     - One array code must lock the ILFD over the whole range of the band nearest 6.4 GHz, with
       vctrl from 0 V to vdd, at every corner. The cold start runs with the reference leading and
       lagging.
     - ilfd bench row ilfd_band_locked. coldstart bench with the reference leading and
       lagging at every corner, and the logic bench's two cold-start cases. With the bias cell in
       the decks the crossing record shows the ilfd bench's band held at every crossing (17.5 MHz
       at ss_bcs, 20.0 MHz at ff_wcs on band 6), but at ff_wcs no code is shown to hold band 5,
       the VCO bench's nearest band (listed as ilfd_ff_wcs). On the extracted core the mapped
       code held only part of the band at tt and ff, so calibration now tries the code below it
       first. The check is made at 6.4 GHz alone, and a check at both ends of the band is not
       built (listed as array_cal_band_ends).
   * - R13
     - A reference loss detector that samples a clk toggle at 50 MHz with fbclk can catch the same
       level every cycle at some temperature, because rising and falling data differ in setup
       time, and trip in lock.
     - High
     - The watched flop toggles every fourth clk cycle, so each level lasts about four fbclk
       cycles. The 16-cycle limit stays.
     - logic bench case ref_loss_phase_sweep: the clk-to-fbclk phase swept over a whole
       period in 10 ps steps with unequal setup windows for rising and falling data, in both
       orders. A test shows that the sweep trips when the toggle runs on every clk edge.
   * - R14
     - A band chosen 31 MHz from 6.4 GHz at -40 C keeps only 9 MHz of reach for drift. Warming to
       125 C moves the varactor's curve by about 23 MHz.
     - Medium
     - A row keeps the band chosen at the corner's temperature, with the worst search error, and
       requires lock within the pump's range at the other temperature end.
     - vco bench row vco_drift_reserve.
   * - R15
     - The closed transistor loop took 29 to 35 minutes a corner for 40 reference cycles, and CI
       took 71 to 77 minutes on 8 cores and about 350 CPU-minutes, which a 2-core machine stopped
       at 120 minutes can't finish.
     - High
     - Two runs serve in CI: ten reference cycles of the whole transistor loop started in lock,
       and the model's settling run fitted at the corner. The 40-cycle run is the make target
       loop-long. The vco and ilfd benches measure several levels or codes in one transient and
       find lock edges outward from 6.4 GHz.
     - loop bench (ten cycles) and model bench (settle_count, settle_residual). loop-long runs at
       tt, ss and ff are recorded in the runs note, with the CI's real and CPU time.
   * - R16
     - At ff the varactor saw 1.77 V with vctrl under 0.12 V, above the 1.65 V of the reliability
       rule, and vctrl reaches the rails in normal operation.
     - High
     - The varactor reaches the tank through bridged coupling capacitors and is split by
       threshold. A row of our own holds the worst peak VGS, VGD and VDS.
     - rows vco_stress (vctrl 0 V to vdd on the lock band and bands 0 and 31), ilfd_stress and
       loop_stress at every corner. The model bench prints the stress of its own oscillator runs.
   * - R17
     - The loop's preset came from the vco bench, whose load differs, and put the loop 10.7 MHz
       low at tt, so the run measured the preset's error.
     - Medium
     - vctrl comes from the loop's own pump-held run, corrected by the measured gain and checked
       within 1 MHz of 6.4 GHz before the step.
     - loop bench (start_error_mhz, which fails the bench above 1 MHz).
   * - R18
     - The lock band's gain falls 25 to 40 % at 0.15 to 0.2 V from vmid, where the search can
       leave the lock point, so the bandwidth could fall below 2.8 MHz there.
     - High
     - The model bench judges bandwidth and phase margin at the lock vctrl of its own search and at
       both ends of the search error, and prints the worst. The VCO's coupled varactor flattens
       the gain, and the loop filter is scaled for the 230 MHz/V it gives.
     - model bench rows bandwidth and phase_margin (worst of three points at every corner).
   * - R19
     - The kit flip-flop's reset-to-Q delay makes the shortest up and dn pulses 315 to 655 ps,
       which scales the pump's noise and turns current mismatch into ripple and offset.
     - Medium
     - The noise budget takes the pump's noise with the measured overlap, and the reset path is
       shortened where the pump's share exceeds 0.5 ps. The detector's reset path already lost
       two of its four inverters, which gives 233, 329 and 165 ps at tt, ss and ff. Without the
       last two the later flop's pulse is cut short. The noise bench passes the pump's on-state
       noise through a window of the overlap (231.5 ps at tt), which gives the pump 0.17 ps of
       the 0.24 ps estimate, so the reset path stays as it is. The overlap's share alone gives
       0.53 ps, printed as a bound. The reset now comes from the flops' true outputs through an
       rppd and cap_cmim section (R29), which gives 242, 332 and 179 ps, and the pump's window
       gives 0.17 ps of a 0.245 ps estimate at tt.
     - noise bench at tt (pump_ps, pump_fraction_ps, pump_overlap_ps; the noise budget note, section Pump and the detector's overlap),
       tests/test_noise.py for the window. The spur bench's offset and charge gain rows show the
       overlap's effect under mismatch.
   * - R20
     - The ilfd bench loads vcobuf and the core with copies of outbuf's and the prescaler's input
       stages, which could overstate the lock range.
     - Medium
     - The crossing record compares the lock band code's edges with the real cells against the
       copies at every corner. Where they differ by more than 5 MHz the bench uses the real cells.
     - The corner-crossing record compares the two at tt, ss, ff and the six crossings, on the
       extracted core. The copies move the lock band code's edges by -20.6 to 47.8 MHz, mostly
       upward, so the ilfd bench loads vcobuf and the core with the real outbuf and prescaler at
       every corner.
   * - R21
     - At a 50 ps step the detector and pump showed a flat charge region that read as a dead
       zone, and put the lock point at 26.6 ps where the real one is near 1 ps.
     - Medium
     - The detector and pump run with tightened truncation at their edges, the zero-charge skew is
       found from a straight line through the measured cycles, and the bench prints the static
       offset and the charge gain.
     - spur bench rows spur_offset and spur_charge_gain at every corner, and their mismatch rows
       over ten samples. A halved edge step moved the zero by 0.004 ps at tt.
   * - R22
     - Sample 1 of the spur bench's ten mismatch samples at tt gave a static offset of 16.3 ps
       against the 10 ps row, so the IP could not be released.
     - High
     - A split run with mismatch on one device group at a time showed the two-unit replica
       (4.4 ps sigma) and the detector's flops, output stages and the pump's drivers (1.8 to
       2.6 ps each) setting the spread. The sources went to twice W and L, the replica to four
       units sliced like the pump, the detector's output stages to at least 2 um with the skew
       keepers removed, and the dump buffer's pairs to twice W and L.
     - spur bench row spur_offset_mismatch over ten samples at tt (-5.08 to 5.19 ps in the run
       of commit d40a246), with spur_offset, spur_charge_gain and their mismatch rows at every
       corner. python/pictil/mismatch_split.py repeats the split, recorded in the failure note on
       the static offset under mismatch.
   * - R23
     - On the drawn core no array code holds the lock band at ff_wcs (margin -6.9 MHz), and ss_bcs
       holds it by 2.5 MHz. With a fixed free-running frequency a code must cover the band's whole
       span plus the code step, which the lock range does not give at those corners.
     - High
     - A varactor on vctrl in ilfd_core that moves the core's free-running frequency through at
       least 70 % of a band's span, and about 40 % more lock range at ss_bcs from more injection.
     - Not yet covered. The miss at ff_wcs stays listed as ilfd_ff_wcs.
   * - R24
     - The vco, ilfd, ilfd_core, spur and noise benches fed the IP's blocks from ideal 50 uA
       (75 uA for the pump) while the bias cell gives 44.7 uA at ss and 56.0 uA at ff.
     - Medium
     - Every bench holds the bias cell and feeds each block from its output. Ideal sources stay
       for the reference generator and the supply alone.
     - Every bench of both configurations and the block decks of the crossing record. The
       failure note on the benches' run time with the bias cell gives the cost.
   * - R25
     - A reference gap of 3 to 14 clk cycles in LOCKED dropped lock and reran the band search with
       ref_lost low, about 35 us without a usable LO, because the loss detector waits 16 fbclk
       cycles while the Gray count carries the missed cycles into the count error.
     - High
     - A count delta of 3 or more in one clk cycle is a loss of the reference and takes the
       detector's path. A gap of one clk cycle stays tolerated.
     - logic bench cases gaps_band_search, gaps_array_cal, gaps_locking and gaps_locked (closed
       loop, gaps of 1 to 24 clk cycles) and gap_sweep_band_search, gap_sweep_array_cal,
       gap_sweep_locking and gap_sweep_locked (Icarus, gaps of 1 to 32 clk cycles).
   * - R26
     - With the best band 8 to 16 MHz short of 6.4 GHz, lock rose and fell 8 to 9 times in 400 us
       and no_lock never came, because lock cleared the restart count.
     - Medium
     - A loss of lock counts as a restart, and the count clears only after 65,536 cycles of LOCKED.
     - logic bench cases vco_near_miss (11.5 MHz short, no_lock at 149.1 us) and
       restart_count_hold.
   * - R27
     - A loss during the manual-mode precharge left vctrl_pre set in lock, so the loop ran against
       the precharge resistor with lock reading 1.
     - Medium
     - The returned-reference path clears vctrl_pre.
     - logic bench case ref_lost_precharge.
   * - R28
     - Ten reference cycles are about 1.3 loop time constants, where a model 30 % off in bandwidth
       still agrees within about 10 % of the step.
     - Medium
     - CI keeps the ten-cycle comparison. make loop-long compares the model with the transistors
       over all 40 cycles and prints the ratio of their fitted decay rates.
     - Forty-cycle runs at tt, ss and ff in the runs note (peak difference 2.34, 3.45 and 3.09 %,
       decay ratio 0.995, 0.948 and 1.008, on commit 6dd70d0), and the decay-rate
       tests in tests/test_model_run.py.
   * - R29
     - The detector's reset was a gate chain whose shortest pulses (233, 329 and 165 ps at tt, ss
       and ff) spread 2:1 over corners.
     - Medium
     - The reset is a NAND of the flops' true outputs followed by an rppd and cap_cmim section,
       which gives 242, 332 and 179 ps, each longer than the pump's turn-on. The 160 to 200 ps
       window is missed at tt and ss, because the reset path's gate part alone gives 259 ps at
       ss. A third attempt with an rhigh into a MOS gate gave 239, 305 and 185 ps and was not
       kept.
     - pfd bench (reset_ps, pump_on_ps) at every corner and the crossings. The window stays
       listed as pfd_reset_width with three recorded attempts.
   * - R30
     - The output buffer note, the ten-cycle table, the ss and ff jitter estimates, the README's
       least swing and the datasheet's open items gave older runs' figures, and the model's
       settling residual read 0.151 and 0.111 ps in two runs of one tree.
     - Medium
     - Tables written by committed scripts from the run (make records), each naming its run. The
       model's decks take every value at six significant digits, so that last-bit differences of
       a fit never reach the settling run, and the comparison calibrates its own start-up kick.
     - tests/test_records.py, tests/test_results.py and tests/test_datasheet.py for the
       generators. tests/test_model_deck.py for the six-digit decks, and two model bench runs at tt
       that gave the same figures and files.
   * - R31
     - At ss_bcs, with 70 % tracking alone, a code's margin in its worst placement is -13.5 MHz.
       A calibration that keeps the first code to pass at the lock point can keep a code 6 MHz
       short of a rail while its neighbour would hold it by 31 MHz.
     - High
     - More lock range at the weakest corner, and a calibration that counts each code's
       free-running frequency with the VCO off, keeps the nearest code and confirms it with the
       closed-loop count check.
     - The calibration part is covered. The logic counts every code free running with the VCO
       off (SURVEY), counts the two nearest again and tries them nearest first, and the logic
       bench's case cal_keeps_nearest keeps the nearer of two codes that both lock where a
       first-passing order would keep its neighbour. The ilfd bench keeps the code in the same
       order, so that its band lock margin is the margin of the code that calibration keeps. The
       larger lock range is not yet covered.
   * - R32
     - In the quadrature mode only the I core carries the prescaler, which detunes it about 14 MHz
       from the Q core, about 6 degrees of I/Q error at tt and 9 at ss_bcs.
     - High
     - A dummy prescaler input and the same buffer load on the Q core, and a calibration of both
       cores on any change of quad.
     - Not yet covered. The quadrature mode is not built.
   * - R33
     - The Q core's injection capacitors load vcobuf in both modes, 15 to 24 % less swing at
       6.4 GHz.
     - Medium
     - vcobuf sized for two quads, and every single-mode bench holds the Q core instanced and off.
     - Not yet covered. The quadrature mode is not built.
   * - R34
     - A tolerated gap can leave one count in the cumulative error, and three of them at any
       spacing reached +-3 and restarted the search.
     - Medium
     - LOCKED judges the change of the error over windows of 8,192 cycles and re-bases it at each
       window's end. More than 2 counts in a window (2.3 MHz) is a loss of lock, which still
       catches R5's 4.5 MHz case.
     - logic bench cases tolerated_gaps_locked (three one-cycle gaps, two in one window, lock
       held) and stuck_short_locked (4.5 MHz short, lol within one window).
   * - R35
     - The pair's figures at three corners, ten mismatch samples and four starts would put CI
       far past 150 CPU-minutes.
     - Medium
     - One deck per corner for the pair's lock, phase, amplitude and sequence, mismatch and starts
       at tt in CI and at ss and ff as a recorded make target.
     - Not yet covered. The quadrature mode is not built.
   * - R36
     - Where the mapped array code does not lock a tried band, the band search reads the unlocked
       divider's own rate and can judge the band on the wrong side of 6.4 GHz. At ss_bcs the
       model's cold start ended on the wrong band and had neither lock nor no_lock after 61.8 us.
     - High
     - Every search decision keeps the sign of the VCO's error whether or not the divider locks,
       for example from each code's free-running count taken with the VCO off.
     - The coldstart bench prints search_sign_errors, the reads judged on the wrong side of
       6.4 GHz by more than one count, under the row coldstart_search_sign (0 at tt, ss and ff),
       and the corner crossings note gives 0 at the six crossings with lock at 45.39 us. The
       logic bench's case search_code_unlocked moves the divider 270 MHz against the VCO, so
       that the first read and three later reads are on codes that do not lock. Reads on a code
       that does not lock can still err where the divider sits further from the VCO than at any
       corner, which stays open as search_sign_margin.
   * - R37
     - The README's main job stopped after about 3 minutes with "timestep too small", because
       outside signoff the loop bench built its own header and took the schematic ILFD core.
     - High
     - make loop runs signoff's own loop bench at the corner, and make loop-long takes the header
       and netlist that it leaves.
     - make loop CORNER=tt on a clean clone of commit 6dd70d0 with an empty HOME (every loop row
       met, 5 min 54 s).
