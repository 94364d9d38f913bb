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

Fix: Not mended. Three changes to ilfd_core were tried on its drawn and extracted layout, and
none was kept, because none holds the band by 6 MHz at every corner (the dwell tests' bracket is
6.25 MHz). Code 4 binds at ss_bcs (lower edge) and at ff_hot_low (upper edge). Moving the array
shifts margin from one of these corners to the other, and their sum stayed between 11.8 and
12.8 MHz in every case run, so at best both keep about 6 MHz, with less to spare than the
brackets' spread. A lasting cure needs a wider lock range at the VCO's least swing, or VCO bands
of at most 161 MHz span at ff_wcs. The miss is listed in the crossing record and as ilfd_ff_wcs
in signoff/pending.

Attempts on the drawn core
--------------------------

Every figure below is from the ilfd bench on the capacitance-only extraction of the drawn
ilfd_core (``python3 python/pictil/bench.py ilfd --corner CORNER`` with SIGNOFF_NETLIST set to the
cells file that ``signoff sim signoff/pictil.toml outbuf --corner tt -j 1 --samples 0`` wrote
after ``make layout``, and SIGNOFF_HEADER unset), on the tree of commit c63c87b with the change in
question. The reference is the crossing record's run on commit 0d4ac40. Each margin is the
bench's own and can be up to 6.25 MHz better, since each edge is the outermost locked point of its
bracket.

* Re-centring. The fixed capacitor halves go from 9.6 to 9.62 um. Code 0 moves 10 MHz lower at
  ff_wcs and code 4 7 to 8 MHz lower at ss_bcs, ff_hot_low and ff. ff_wcs is held by 3.3 MHz and
  ss_bcs by 10.0 MHz, but ff_hot_low falls to 2.8 MHz. Not kept.
* More injection. On top of the re-centring, the coupling capacitors go from 12 by 12 um to 12 by
  18 um (216 to 323 fF). The lock range of code 0 at ff_wcs came out at 317 MHz against 322 MHz
  with the smaller capacitors, a difference within one bracket, so the larger divider ratio at
  the gates (about 5 % more gate swing) gave no gain that the bench resolves. The cause was not
  examined. The heavier load costs vcobuf swing, since the outbuf bench at tt, which drives the
  core from vcobuf, gives 1.664 Vpp at its weakest point against 1.680. Its supply power is
  unchanged (8.12 against 8.14 mW), stress at ff_wcs rose from 1.350 to 1.360 V and the cell
  grows 6 um taller. ff_wcs misses by 4.0 MHz, so no other corner was run. Not kept.
* Smaller array step. The array capacitors go from 6.1, 8.7 and 12.42 um to 6.055, 8.635 and
  12.33 um (1.5 % less capacitance), and the fixed halves to 9.635 um. Code 0 moves 14 to 16 MHz
  lower and code 4 1 to 2 MHz lower. ff_wcs is held by 9.1 MHz, but ss_bcs only by 3.6 MHz.
  ilfd_core_cover holds with 334.4, 88.7 and 396.0 MHz at tt, ss and ff (``signoff run
  signoff/ilfd.toml -j 1``). The same run fails DRC on two via4 at the array plate risers
  (V4.a), because half of 8.635 um is off the 5 nm grid and the drawing does not snap the branch
  centres. ss_cold, tt_wcs and tt_bcs were not run. Not kept.

The smaller step leaves the code-to-band relation as it was. At every corner run, the same code
as before holds the lock band (code 0 for band 5 at ff_wcs, code 4 for bands 21 and 23, code 1 for
band 7 and code 2 for band 13), so calibration still finds it among the code below the mapped
one, the mapped code and the one above. A step small enough to close the gap at ff_wcs by
overlap alone (about 15 % less array capacitance) would, by estimate, move the end codes about
80 MHz against the middle ones, and the code that holds a band at the bcs and wcs corners would
then lie further from the mapped code. That case was not run.

======================  ======  ======  ==========  ======  ======  ======
Band lock margin (MHz)  ff_wcs  ss_bcs  ff_hot_low  ff      ss      tt
======================  ======  ======  ==========  ======  ======  ======
Crossing record         -6.9    2.5     9.9         14.9    13.2    38.5
Re-centring             3.3     10.0    2.8         7.7     22.3    47.1
More injection          -4.0
Smaller array step      9.1     3.6     8.2         13.1    23.4    45.6
======================  ======  ======  ==========  ======  ======  ======

==================  ==========  ====  =====================  ========
Run                 Corner      Code  Lock edges (GHz)       CPU min
==================  ==========  ====  =====================  ========
Re-centring         ff_wcs      0     6.343 to 6.665         7.55
Re-centring         ss_bcs      4     6.314 to 6.507         6.61
Re-centring         ff_hot_low  4     6.271 to 6.500         4.65
Re-centring         ff          4     6.207 to 6.515         5.89
Re-centring         ss          1     6.286 to 6.492         5.43
Re-centring         tt          2     6.285 to 6.566         6.04
More injection      ff_wcs      0     6.351 to 6.668         8.01
Smaller array step  ff_wcs      0     6.337 to 6.660         7.62
Smaller array step  ss_bcs      4     6.321 to 6.513         7.22
Smaller array step  ff_hot_low  4     6.277 to 6.506         4.66
Smaller array step  ff          4     6.213 to 6.520         6.64
Smaller array step  ss          1     6.284 to 6.490         5.96
Smaller array step  tt          2     6.287 to 6.567         5.35
==================  ==========  ====  =====================  ========

CPU minutes are user plus system time of the whole bench command, on a machine shared with other
simulations. The ILFD signoff run of the smaller step took 11.5 CPU minutes.
