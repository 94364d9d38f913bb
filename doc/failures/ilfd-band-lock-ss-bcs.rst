ilfd: no array code holds the lock band at ss with bcs passives
================================================================

At ss_bcs (ss, 1.14 V, 125 C, bcs passives) the VCO bench chose band 23, which runs from 6.323
to 6.470 GHz over vctrl 0 V to vdd. The ILFD bench took array code 4, which locked from 6.360 to
6.560 GHz at the VCO's swing of 0.284 V, so band_lock_margin_mhz was -36.7
(``python3 python/pictil/bench.py ilfd --corner ss_bcs``, schematic). The covered span of the
array, 6.003 to 7.029 GHz, still holds the whole band.

Cause: Code 4 locks over 200 MHz and the band spans 146 MHz, so one code holds the band only
when the band's centre lies within about 27 MHz of the middle of that code's range. Near
6.4 GHz the free-running inputs of the codes are 123 to 175 MHz apart (code 4 at 6.487 GHz and
code 5 at 6.364 GHz at ss_bcs). At this crossing the band's centre, 6.396 GHz, falls about
64 MHz below the middle of code 4's range, and code 5 locks from 6.241 to 6.438 GHz, which
misses the top of the band by 31.6 MHz (``python3 -m pictil.ilfd_bench --corner ss_bcs --code 5
--swing 0.283719``, real cells). The bench itself does not measure code 5, because it tries a
neighbour only where the band's two margins differ by more than one array step. The ILFD's tank
moves with the bcs capacitors and the VCO band with its own, so where the band falls against
the array changes from corner to corner. At tt, ss and ff it falls well inside one code.

Fix: Not mended. The remedy is a finer array step or a wider lock range at the least swing, in
ilfd_core, or a narrower band span in the VCO, each of which moves the specification rows at
tt, ss and ff. The miss stood in the crossing record and as ilfd_ss_bcs in signoff/pending
while the core was schematic.

On the drawn core: With the capacitance-only extraction of the drawn and resized ilfd_core
(commit 0d4ac40), code 4 locks from 6.322 to 6.514 GHz at ss_bcs and band 23 runs from 6.324 to
6.471 GHz, so band_lock_margin_mhz is 2.5 and the case is met. Code 4 starts 38 MHz lower than on
the schematic core, partly because the drawn wiring does not fall with the bcs capacitors. The
cause above still holds, and at ff_wcs it now gives a miss (ilfd: no array code holds the lock
band at ff with wcs passives, on the drawn core).
