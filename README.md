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
          +--ref_clk------------------>[pictil_ctrl]--> band, array, icp, cp_hold, vctrl_pre, en, status
 [bias] feeds every analog block; coils are pi models outside the cells
```

Every analog block is a hand-written SPICE subcircuit of kit devices in `circuits/`, and
`circuits/pictil.spice` joins them with the coils of `circuits/coils.spice` (VCO coil 1.0 nH, Q 11
at 6.4 GHz; ILFD transformer 5.0 nH to 1.25 nH, N = 2, k = 0.7, Q 11 at 3.2 GHz). The control logic
(pictil_ctrl), the behavioural model beyond its first stand-ins, the cold-start and noise benches,
the logic flow and the ILFD layout are not built yet, and are listed in `signoff/pending`.

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire
loads), from one `signoff run signoff/pictil.toml`, which runs `python3 python/pictil/bench.py MODE`
at each corner; the Run column names the mode. Power is of the whole IP in the loop run. Rows that
are not met, or whose bench is not built yet, are listed in `signoff/pending`.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| VCO covered span, low end (GHz) | at most 6.25 | 5.888 | 5.655 | 6.129 | bench.py vco |
| VCO covered span, high end (GHz) | at least 6.55 | 6.944 | 6.726 | 7.165 | bench.py vco |
| Least band overlap (steps) | at least 0.333 | 2.13 | 1.61 | 2.74 | bench.py vco |
| Least reach below / above vmid (MHz) | at least 40 (own row) | 43.9 / 52.3 | 40.4 / 41.3 | 45.2 / 62.0 | bench.py vco |
| Drift reserve, band kept from the other temperature end (MHz) | at least 0 (own row) | 22.4 | 10.6 | 25.3 | bench.py vco |
| KVCO at vmid on the lock band (MHz/V) | 200 ± 15 % (plan) | 219 | 230 | 209 | bench.py vco |
| ILFD covered span (GHz) | 6.25 to 6.55 | 5.90 to 6.90 | 5.95 to 6.70 | 5.95 to 6.90 | bench.py ilfd |
| ILFD lock margin over the lock band, 0 V to vdd (MHz) | at least 0 (own row) | 35.1 | 17.6 | 55.4 | bench.py ilfd |
| Reference spur (dBc) | at most -40 | -68.7 | -71.1 | -72.2 | bench.py spur |
| Reference spur, worst of 10 mismatch samples (dBc) | at most -40 | -62.4 | | | bench.py spur |
| Loop count error (cycles) | 0 | 0 | 0 | 0 | bench.py loop |
| Loop correction sign | 1 | 1 | 1 | 1 | bench.py loop |
| Phase error after 40 cycles from a 200 ps step (ps) | | 15.4 | 7.3 | 8.1 | bench.py loop |
| Power in the loop run (mW) | at most 35 at tt | 17.5 | 13.8 | 21.5 | bench.py loop |
| Closed-loop run time on one core (minutes) | 25 (plan's budget) | 35.1 | 29.5 | 34.4 | bench.py loop |

The loop runs start from the band and vctrl that a short VCO run finds at the same corner, hold the
pump for 10 ns to measure the VCO's own start frequency, step the reference 200 ps ahead of the
feedback and run 40 reference cycles of the whole transistor loop with the TF-ILFD in it. The
closed-loop run took longer than the plan's 25 minutes at every corner, on a machine that was
running other simulations at the same time. The stand-in loop of `model/` gives 4.00 MHz of
bandwidth and 61.7 degrees of phase margin at the nominal values (model, not fitted to the
corners yet). The ILFD coverage ends lie on the 50 MHz grid of its sweep, while the lock edges
that bound the lock band are refined to 6.25 MHz by bisection.

The first cut misses some of the plan's own budgets (varactor stress at ff with vctrl near 0 V,
KVCO at ss, the PFD's reset pulse, the loop run's time). They are listed at the end of
`signoff/pending`.

In the tt loop run, vctrl carries a 2.9 mV tone at 200 MHz over its last 20 cycles, while the phase
error is still settling from 25 ps to 15 ps. At the spur bench's lock point, where the pump's net
charge is zero, the tone is 0.67 mV. The spur figure is the latter, so it holds only for a settled
loop.

![Tuning curves](doc/plots/tuning_tt.png)

![Lock transient](doc/plots/lock_tt.png)

## Using it

On a fresh machine with the tools of this workplace (ngspice 45, the IHP SG13G2 kit in
`$PDK_ROOT`, OpenVAF, Python 3 with pip), from the repository's root:

```
bash .ci/run                  # sets up, runs the tests and signoff whole, prints signoff/pending
make loop CORNER=tt           # the main job alone: the whole transistor loop at typical
```

`make check` is the test command that `.ci/run` calls after installing what it needs. It builds the
kit tables and the model's compiled oscillator, runs the pytest suite, runs `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. Block testbenches run alone with
`make bench-NAME CORNER=tt` (for example `make bench-pfd`).

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace, on the PATH. It judges what the
project builds against the locked limits in `signoff/pictil.limits.toml`, which is an exact copy of
the locked file and is never edited here. Only its last line, `SIGNOFF PASS`, is signed off. While
rows stand in `signoff/pending` it ends `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | leaf cells, coils and the top level |
| benches/ | plain ngspice testbenches, one for each block, and the loop deck |
| python/pictil/ | kit tables, the bench script for signoff, measurements, plots |
| model/ | behavioural stand-ins (Verilog-A oscillator, XSPICE dividers) and the phase-domain deck |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | pytest suite, test cases and the planted faults |
| doc/ | design review, logic design note, design failures, plots |
