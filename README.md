# PICTIL

PICTIL is a 6.4 GHz local-oscillator synthesizer IP for the 6 GHz band of a wireless transceiver,
on IHP SG13G2 at 1.2 V (±5 %) over -40 to 125 °C. It is an integer-N charge-pump PLL with a
200 MHz reference and a fixed divide of 32. The VCO is an NMOS cross-coupled LC oscillator with a
5-bit capacitor bank (32 bands), and its first divider is a transformer-feedback injection-locked
divide-by-2 (TF-ILFD) with a 3-bit capacitor array, whose drains and sources swing beyond the rails
through the transformer at low current.

```
 ref 200 MHz                                       vctrl
 ---->[refbuf]--ref-->[pfd]--up/dn, hold-->[cp]--+-->[lpf]
          |            ^                         |
          |            | fb 200 MHz              +-->[vco]-->[vcobuf]--+-->[outbuf]--> lo_p/lo_n 6.4 GHz
          |            |                             ^ band<4:0>       |    (own pre-driver)
          |      [prescaler /16]<--3.2 GHz--[ilfd_core + xfmr]<--------+ (AC-coupled)
          |            |                          ^ array<2:0>
          |         [div2]--fbclk 100 MHz--+
          |                                |
          +--ref_clk------------------>[pictil_ctrl]--> band, array, icp, cp_hold, vctrl_pre, en, vco_en, status
 [bias] feeds every analog block; coils are pi models outside the cells
```

Every analog block is a SPICE subcircuit of kit devices, written as a netlist in `circuits/`, and
`circuits/pictil.spice` joins them with the coils of `circuits/coils.spice` (VCO coil 1.0 nH, Q 11
at 6.4 GHz; ILFD transformer 5.0 nH to 1.25 nH, N = 2, k = 0.7, Q 11 at 3.2 GHz). The loop filter
is R1 = 12.35 kOhm, C1 = 16.1 pF and C2 = 0.30 pF. The control logic is `rtl/pictil_ctrl.sv`
(design note "pictil_ctrl"), and `model/` holds the behavioural loop that is fitted to the
transistor blocks at each corner (note "Behavioural loop model").

<!-- least swing: written by python/pictil/records.py from the last signoff run -->
The output buffer drives a mixer input of 200 fF on each side with at least 0.846 Vpp differential
at every corner from 6.25 to 6.55 GHz, the least at ss, in the clean-clone CI run of commit 16eea38
(note "Output buffer").
<!-- end of least swing -->

The ILFD core and its capacitor array are drawn by `layout/ilfd_core.py` with gdstk and the kit's
own capacitor and resistor PCells (`make layout` writes `build/gds/ilfd_core.gds`). The quad and
the cross-coupled pair share one interdigitated row whose halves mirror each other, and the
transformer stays a coupled pi model outside the cell. `signoff/ilfd.toml` holds the drawn core to
the kit's DRC deck and to LVS, and every bench that holds the divider simulates its extraction
(capacitance only). The cell is 73.3 um by 91.4 um (6,700 um2) and carries 320 fF of wiring
capacitance, 45 fF of it on each primary end, in the extraction of the clean-clone CI run of
commit 407fea8. The ILFD figures in the table below come from benches that hold that extracted
core.

The logic goes through the stock OpenROAD flow on ihp-sg13g2 (`make flow`, settings in `flow/`),
routed with no violation and with positive slack at the slow and fast corners under a 5 % derate.
The PICTIL datasheet gives the pins, registers and operating conditions, every
specification row at tt, ss and ff with the run and netlist that made it, the power by block and
what is not met. Its tables are written by `make datasheet` from the last signoff run.

## Results

<!-- results table: written by python/pictil/results.py from the last signoff run -->
Figures of the clean-clone CI run of commit 16eea38.

| Figure | Limit | tt | ss | ff | Samples, worst | State | Run | Source |
|---|---|---|---|---|---|---|---|---|
| Least reach of any band below its mid-vctrl frequency, at vctrl 0.3 V (MHz) | at least 40 | 51.5 | 45.78 | 49.64 |  | met | bench.py vco | schematic, ilfd_core extracted |
| Least reach of any band above its mid-vctrl frequency, at vctrl vdd - 0.3 V (MHz) | at least 40 | 55.64 | 45.97 | 69.48 |  | met | bench.py vco | schematic, ilfd_core extracted |
| Reach left at the other temperature end for a band chosen at this corner's temperature with the worst search error (MHz) | at least 0 | 23.04 | 10.32 | 29.34 |  | met | bench.py vco | schematic, ilfd_core extracted |
| Time from vco_en's fall until vcobuf's differential output stays below 1 % of its swing before the fall, lock band at vctrl vdd/2 (ns) | at most 160 | 2.213 | 2.216 | 2.223 |  | met | bench.py vco | schematic, ilfd_core extracted |
| Time from vco_en's rise until the tank's amplitude stays within 2 % and its frequency within 1 MHz of the run's settled end, with a kick of a tenth of the thermal-noise charge (ns) | at most 320 | 12.14 | 20.78 | 9.549 |  | met | bench.py vco | schematic, ilfd_core extracted |
| Margin by which one array code locks the whole range of the band nearest 6.4 GHz, vctrl 0 V to vdd (MHz) | at least 0 | 39.82 | 7.917 | 26.04 |  | met | bench.py ilfd | schematic, ilfd_core extracted |
| Worst peak \|VGS\|, \|VGD\| or \|VDS\| of any MOS device in vco, vcobuf and ilfd_core, vctrl 0 V to vdd on the lock band and bands 0 and 31 (V) | at most 1.65 | 1.506 | 1.37 | 1.61 |  | met | bench.py vco | schematic, ilfd_core extracted |
| Static phase offset, the size of the real reference-to-feedback skew at zero net pump charge (ps) | at most 10 | 0.3303 | 2.252 | 1.561 |  | met | bench.py spur | schematic, ilfd_core extracted |
| Static phase offset under mismatch, every sample (ps) | at most 10 |  |  |  | 5.106 of 10 | met | bench.py spur | schematic, ilfd_core extracted |
| Pump charge per unit skew about the zero-charge skew, over Icp measured in the same run | 0.8 to 1.2 | 0.9982 | 0.987 | 0.9617 |  | met | bench.py spur | schematic, ilfd_core extracted |
| Pump charge gain over Icp under mismatch, every sample | 0.8 to 1.2 |  |  |  | 0.9734 of 10 | met | bench.py spur | schematic, ilfd_core extracted |
| Worst peak \|VGS\|, \|VGD\| or \|VDS\| of any device in vcobuf and ilfd_core at the ILFD bench's drive (V) | at most 1.65 | 1.263 | 1.195 | 1.313 |  | met | bench.py ilfd | schematic, ilfd_core extracted |
| Worst peak \|VGS\|, \|VGD\| or \|VDS\| of any MOS device in vco, vcobuf and ilfd_core over the transistor loop run (V) | at most 1.65 | 1.46 | 1.339 | 1.553 |  | met | bench.py loop | schematic, ilfd_core extracted |
| Least differential peak-to-peak swing into 200 fF a side at 6.25, 6.4 and 6.55 GHz, from vcobuf at the VCO swing (V) | at least 0.8 | 1.682 | 0.8462 | 2.354 |  | met | bench.py outbuf | schematic, ilfd_core extracted |
| outbuf's own supply power, the highest of the three points, against its share of the power budget (mW) | at most 8.4 | 8.143 |  |  |  | met | bench.py outbuf | schematic, ilfd_core extracted |
| Worst peak \|VGS\|, \|VGD\| or \|VDS\| of any MOS device in outbuf at the three points (V) | at most 1.65 | 1.106 | 0.9639 | 1.247 |  | met | bench.py outbuf | schematic, ilfd_core extracted |
| Band search reads of every cold start run judged on the other side of 6.4 GHz from the band's error at mid vctrl in the model's band table, counted where that error exceeds one count of the read (25 MHz over 256 cycles, 12.5 MHz over 512) | at most 0 | 0 | 0 | 0 |  | met | bench.py coldstart | model |
| VCO range covered by its bands, lower end of the contiguous span holding 6.4 GHz (GHz) | at most 6.25 | 5.865 | 5.64 | 6.106 |  | met | bench.py vco | schematic, ilfd_core extracted |
| VCO range covered by its bands, upper end of the contiguous span holding 6.4 GHz (GHz) | at least 6.55 | 6.922 | 6.705 | 7.142 |  | met | bench.py vco | schematic, ilfd_core extracted |
| Least overlap of adjacent bands, in band steps (steps) | at least 0.3334 | 2.427 | 1.857 | 3.095 |  | met | bench.py vco | schematic, ilfd_core extracted |
| ILFD input range locked by some array code, lower end of the contiguous span holding 6.4 GHz (GHz) | at most 6.25 | 5.637 | 5.484 | 5.846 |  | met | bench.py ilfd | schematic, ilfd_core extracted |
| ILFD input range locked by some array code, upper end of the contiguous span holding 6.4 GHz (GHz) | at least 6.55 | 6.895 | 6.661 | 7.133 |  | met | bench.py ilfd | schematic, ilfd_core extracted |
| Transistor loop at typical, VCO cycles between the feedback edges after the first and last reference edges of the run, less 32 for each reference cycle (cycles) | 0 | 0 |  |  |  | met | bench.py loop | schematic, ilfd_core extracted |
| Transistor loop at typical, sign of the first correction (1 is right) | at least 1 | 1 |  |  |  | met | bench.py loop | schematic, ilfd_core extracted |
| Transistor loop, VCO cycles between the feedback edges after the first and last reference edges of the run, less 32 for each reference cycle (cycles) | 0 | 0 | 0 | 0 |  | met | bench.py loop | schematic, ilfd_core extracted |
| Transistor loop, sign of the first correction (1 is right) | at least 1 | 1 | 1 | 1 |  | met | bench.py loop | schematic, ilfd_core extracted |
| Model settling run, VCO cycles between the feedback edges after the first and last of its final 40 reference edges, less 1280 (cycles) | 0 | 0 | 0 | 0 |  | met | bench.py model | model |
| Model settling run, peak phase error about its final value over the last 20 reference cycles (ps) | at most 10 | 0.04617 | 0.2384 | 0.1082 |  | met | bench.py model | model |
| Model against transistors on the 200 ps phase-step response, peak difference as a share of the step (%) | at most 20 | 2.327 | 2.843 | 3.097 |  | met | bench.py loop | model against schematic |
| Loop bandwidth (open-loop unity-gain frequency) (MHz) | 2.8 to 5.2 | 4.242 | 4.35 | 4.754 |  | met | bench.py model | model |
| Phase margin (deg) | at least 55 | 60.46 | 59.08 | 59.91 |  | met | bench.py model | model |
| Integrated jitter 10 kHz to 100 MHz, estimated from device noise and sensitivities (ps) | at most 1.5 | 0.2452 |  |  |  | met | bench.py noise | schematic, ilfd_core extracted |
| Power-on to lock, with band search and array calibration, read from the phase error (us) | at most 60 | 45.39 | 45.39 | 45.39 |  | met | bench.py coldstart | model |
| Reference spur from the detector and pump bench with the VCO gain (dBc) | at most -40 | -72.11 | -66.7 | -73.33 |  | met | bench.py spur | schematic, ilfd_core extracted |
| Reference spur under mismatch, every sample (dBc) | at most -40 |  |  |  | -70.98 of 10 | met | bench.py spur | schematic, ilfd_core extracted |
| Reference spur at typical, stretch (dBc) | at most -45 (stretch) | -72.11 |  |  |  | stretch, met on the schematic | bench.py spur | schematic, ilfd_core extracted |
| Power of the analog blocks in the transistor loop run (mW) | at most 35 | 18.35 |  |  |  | met | bench.py loop | schematic, ilfd_core extracted |
| Power of the routed logic at 100 MHz (mW) | at most 35 | 3.548 |  |  |  | met | flow_bench.py | routed layout, extracted |
| Failed checks of the self-checking logic bench, calibration-failure case included | at most 0 | 0 |  |  |  | met | bench.py logic | model |
| Scenarios run by the logic bench | at least 6 | 30 |  |  |  | met | bench.py logic | model |
| Outputs that are unknown after reset in Icarus | at most 0 | 0 |  |  |  | met | bench.py logic | model |
| Violations left after detailed routing | at most 0 | 0 |  |  |  | met | flow_bench.py | routed layout, extracted |
| Worst setup slack, slow corner, 5 % derate (ns) | at least 0 | 0.7276 |  |  |  | met | flow_bench.py | routed layout, extracted |
| Worst hold slack, slow corner, 5 % derate (ns) | at least 0 | 0.3087 |  |  |  | met | flow_bench.py | routed layout, extracted |
| Worst setup slack, fast corner, 5 % derate (ns) | at least 0 | 2.666 |  |  |  | met | flow_bench.py | routed layout, extracted |
| Worst hold slack, fast corner, 5 % derate (ns) | at least 0 | 0.1011 |  |  |  | met | flow_bench.py | routed layout, extracted |
| Least distance by which the contiguous input span that holds 6.4 GHz, locked by some array code, reaches beyond 6.25 GHz below and 6.55 GHz above (MHz) | at least 0 | 350.8 | 104.5 | 420.6 |  | met | bench.py ilfd_core | extracted layout |
<!-- end of results table -->

The table is written by `make records` (or `make results` alone) from the folders that the last
`signoff run` of each configuration leaves under `build/signoff/`, so every figure equals that run.
The figures come from `spec/values.csv`. The State column says met where the run's `report.json`
passed the row, open with its reason where a failed row stands in `signoff/pending` as it is when
the table is written, and miss where a failed row does not stand there. A stretch row, which
gates nothing, gives the report's own words. The Run column names the bench, and the Source column says whether the figure comes from the schematic (transistors with
junction areas and estimated wire loads), from the schematic with the extraction of the cells
that the run's `netlists/` folder holds in place of their schematics, from a drawn and extracted
layout, or from the behavioural model fitted at that corner. Mismatch rows give the sample nearest
its limit. Rows that are not met, or whose bench or layout is not built yet, are listed in
`signoff/pending` with their best figure. The clean-clone CI run of commit 6dd70d0 took 23 min
22 s real and 134.5 CPU-minutes on 8 cores with nothing else running, inside the budget of 30
minutes and 150 CPU-minutes. Earlier runs took up to 163 CPU-minutes (note "Long runs", section CI time).

The loop bench runs the whole transistor loop for ten reference cycles after a 200 ps step, from a
start in lock that it finds and checks itself. The forty-cycle run (`make loop-long CORNER=tt`)
and the reasons for two lengths are in the note "Long runs", section Forty-cycle runs. Every block's shortest bench was also run at
the corner crossings (cold and hot ends with the other process and passive corners), and
the note "Corner crossings" records the figures with the commands that made them.

Jitter and phase noise are estimates, because ngspice has no periodic noise analysis. The noise
bench takes each block's `.noise` at its operating point and the VCO's impulse sensitivity from a
kicked transient, and shapes them by the model's loop at the same corner (note "Noise budget and
jitter estimate"). In the clean-clone CI run of commit 6dd70d0 the estimate at tt is 0.25 ps rms from
10 kHz to 100 MHz, against the specification's 1.5 ps, from the schematic with the extracted ILFD
core and the model's loop.

| Source (estimate, tt) | Jitter (ps rms) |
|---|---|
| pump, through the overlap of up and dn (242 ps) | 0.171 |
| reference buffer | 0.142 |
| bias | 0.061 |
| loop filter resistor | 0.055 |
| VCO | 0.048 |
| ILFD and prescaler | 0.042 |
| total, root sum of squares | 0.245 |

![Tuning curves](doc/plots/tuning_tt.png)

![Lock transient](doc/plots/lock_tt.png)

![Cold start, model](doc/plots/coldstart_tt.png)

![Phase noise by source, estimate](doc/plots/phase_noise_tt.png)

![ILFD core layout](doc/plots/ilfd_core_layout.png)

## Using it

On a fresh machine with the tools of this workplace (ngspice 45, the IHP SG13G2 kit in
`$PDK_ROOT`, OpenVAF, Verilator, Icarus, Yosys, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, KLayout with its Python module in `$PYTHON_EXE`, Magic, netgen, Python 3 with pip),
from the repository's root:

```
bash .ci/setup && make loop CORNER=tt   # installs what is missing, then the main job: the whole transistor loop at typical
bash .ci/run                            # the tests and signoff on every configuration, then signoff/pending
```

`make loop` builds the model, the logic and the ILFD core's GDS and runs the signoff loop bench
at the corner (`signoff sim signoff/pictil.toml loop --corner tt`), so the loop runs on signoff's
header and netlist, with the ILFD core extracted from the GDS, and prints the bench's figures and
rows. On a clean clone of commit 6dd70d0 with an empty HOME the first line took 5 min 54 s, the
loop bench 5.6 minutes of it on one core, and printed count_error 0, correction_sign 1 and
18.35 mW with every loop row met. The second line is the CI run that the results table gives.
`make loop-long CORNER=tt` then runs the same loop for 40 reference cycles on the header and
netlist that `make loop` left at that corner, and the model from the same start, and prints the
peak difference between them and the ratio of their decay rates (note "Long runs", section Forty-cycle runs).

`make check` is the test command that `.ci/run` calls after `.ci/setup`. It builds the kit tables,
the model's compiled oscillator, the logic (lint, synthesis, co-simulation library) and the ILFD
core's GDS, runs the pytest suite, runs `signoff run` on every configuration in `signoff/`, and
prints `signoff/pending`. Block testbenches run alone with `make bench-NAME CORNER=tt` (for example
`make bench-pfd`), and one signoff bench at one corner with
`signoff sim signoff/pictil.toml NAME --corner tt`. After a signoff run,
`make records RUN="name of the run"` rewrites every table written from it (the table above, the
least swing, the datasheet's tables and the output buffer's and ten-cycle loop's tables), and
`make plots RUN="name of the run" LOCK_RUN="name of the loop-long run"` the plots in `doc/plots/`.

The runs recorded here used these versions:

| Tool | Version |
|---|---|
| ngspice | 45 (KLU) |
| IHP SG13G2 kit | as installed in `$PDK_ROOT/ihp-sg13g2` (its own versions.txt lists the tools it was qualified with) |
| OpenVAF | OpenVAF-reloaded (prints no version number) |
| Verilator | 5.046 |
| Icarus Verilog | 13.0 |
| Yosys | 0.69 |
| OpenROAD | 26Q2, with the flow scripts in `$FLOW_HOME` |
| KLayout | 0.30.8 |
| Magic | 8.3.629 |
| netgen | 1.5.321 |
| signoff | 1.6c |
| Python | 3.11.7 with numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2, gdstk 1.0.2, pytest 9.2.0 |

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on the PATH. It judges what the
project builds against the locked limits in `signoff/pictil.limits.toml` (the whole IP) and
`signoff/ilfd.limits.toml` (the ILFD core), which are exact copies of the locked files and are
never edited here. Only its last line, `SIGNOFF PASS`, is signed off. While
rows stand in `signoff/pending` it ends `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | leaf cells, coils and the top level |
| benches/ | plain ngspice testbenches, one for each block, and the loop deck |
| python/pictil/ | kit tables, the bench script for signoff, measurements, plots |
| rtl/ | control logic (SystemVerilog) and its lint and synthesis |
| layout/ | gdstk script of the ILFD core, its kit PCells through KLayout, and its plot |
| flow/ | the logic's OpenROAD flow settings, constraints, per-corner timing script and activity testbench |
| model/ | behavioural loop (Verilog-A oscillator, XSPICE dividers and detector, the logic through d_cosim) and the phase-domain deck |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | pytest suite, test cases and the planted faults |
| doc/ | datasheet, design review, logic, model, noise and output buffer notes, long runs, corner crossings, design failures, plots |
