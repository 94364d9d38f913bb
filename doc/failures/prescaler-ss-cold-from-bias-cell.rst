prescaler: no division at ss_cold once the bias cell feeds the ILFD
===================================================================

With the ilfd deck's blocks fed from the bias cell, the hardest point of the prescaler at ss_cold
(ss, 1.14 V, -40 C, wcs passives) became 3.37 GHz from 0.23 V a side, and the prescaler did not
divide there. On the 50 uA sources it had been 3.36 GHz from 0.26 V, which divided with less than
20 mV of swing to spare (failure note "prescaler: no division from the least ILFD swing at the top
frequency, ss_cold").

Cause: The bias cell gives 45.9 uA at ss_cold, because its current is the bandgap over an rppd,
which is high at wcs. The ILFD core mirrors that current into its tail, and the free-running
swing of its weakest code (code 7) falls from 0.269 to 0.237 V a side. The prescaler is
unchanged, and its clock inverters still need about 0.26 V at 3.36 GHz at this corner (the same
note gives the cause). Each code's own pair of frequency and swing still divides: code 7 runs
free at 2.80 GHz with 0.237 V, and the prescaler divides at 2.86 GHz from 0.23 V, and up to
3.0 GHz from that swing.

Fix: Not mended here. The miss lies between the ILFD's swing and the prescaler's input
sensitivity, and either cell's owner can close it: more tail current in the ILFD's weakest codes,
or a prescaler clock path with more gain at ss and -40 C. The crossing record lists the miss.

Runs (commit f649cef, schematic cells with the capacitance-only extraction of ilfd_core):

- free-running swing and frequency of each code: ``free_running`` in python/pictil/ilfd_bench.py
  through ``Bench("ilfd_free", "ss_cold")`` with ``SIGNOFF_NETLIST`` set to that netlist, half the
  peak-to-peak of dp and of dn over the last 2 ns of each code, the lesser of the two
- ``python3 -m pictil.spice benches/prescaler.sp --corner ss_cold --param fin=3.37e9 --param
  vin=0.23``: no division by 16 at the nominal point
- the same with ``--param fin=2.86e9``: division, ratio 16.0004, and with ``--param sweep=1``
  added, division up to 3.0 GHz and down to 0.23 V
