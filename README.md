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

Every figure below is from the schematic (transistors with junction areas and estimated wire loads),
from the run named beside it. `bench.py MODE --corner C` is `python3 python/pictil/bench.py`, the
script that signoff runs for each bench. Figures that are not met are listed in `signoff/pending`.

RESULTS_TABLE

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
