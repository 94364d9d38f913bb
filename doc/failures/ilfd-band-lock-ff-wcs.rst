ilfd: no array code holds the lock band at ff with wcs passives, on the drawn core
==================================================================================

At ff_wcs (ff, 1.26 V, -40 C, wcs passives) the ilfd bench on the capacitance-only extraction of
ilfd_core chose band 5, which runs from 6.346 to 6.525 GHz over vctrl 0 V to vdd. Array code 0
locked from 6.353 to 6.674 GHz at the VCO's swing of 0.397 V, so band_lock_margin_mhz was -6.9
(``python3 python/pictil/bench.py ilfd --corner ff_wcs`` with SIGNOFF_NETLIST set to the extracted
netlist, commit 0d4ac40). Code 1, which the bench tried first, locked from 6.179 to 6.514 GHz and
missed the band's top by 11.2 MHz (``python3 python/pictil/ilfd_codes.py --corner ff_wcs --band 5
--codes 1``, same netlist). The lower edge is the lowest locked frequency of a 6.25 MHz bracket,
so the miss lies between 0.6 and 6.9 MHz. On the schematic core of the earlier crossing record
code 0 locked from 6.339 to 6.670 GHz and held the band by 5.9 MHz.

Cause: Two neighbouring codes hold every position of a band only where their lock ranges overlap
by at least the band's span. At ff_wcs codes 0 and 1 overlap from 6.353 to 6.514 GHz, 161 MHz,
and band 5 spans 179 MHz, so a band whose bottom lies between 6.335 and 6.353 GHz is held by no
code. Band 5's bottom lies at 6.346 GHz. The low band codes that the wcs capacitors call for have
the widest spans (179 MHz here against 146 MHz for band 23 at ss_bcs). On the drawn core code 0
starts 14 MHz higher and locks over 10 MHz less than on the schematic. The drawn wiring is a
fixed capacitance that does not rise with the wcs capacitors (ilfd_core layout: band lock margin
at ss), and the drawn gate wiring narrows the lock range (ilfd_core layout: the drawn gate wiring
narrowed the lock range).

Fix: Not mended, since the cure lies in ilfd_core or in the VCO's bands. Moving the whole array
about 8 MHz lower (the fixed capacitor) would leave about 1 MHz here, but code 4's upper edge
binds at ff_hot_low (9.9 MHz) and ff (14.9 MHz), which would keep about 2 and 7 MHz. A lasting
cure needs codes 0 and 1 to overlap by at least 18 MHz more at this corner, by a finer array step
or a wider lock range at the VCO's swing, or a band span of at most 161 MHz. The miss is listed
in the crossing record and as ilfd_ff_wcs in signoff/pending.
