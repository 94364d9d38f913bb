ilfd_core layout: band lock margin at ss
========================================

With every code centred on the schematic's frequencies at tt, the ilfd bench gave band lock margins
of 19.3, -8.6 and 33.5 MHz at tt, ss and ff. At ss array code 1 locked from 6.316 GHz, above the
6.308 GHz at which band 7 starts.

Cause: The extracted wiring is a fixed capacitance, where the wire loads of the schematic and the
capacitors that it replaces follow the capacitor corner. Against the VCO bands, code 1 sat 17 MHz
higher at ss than on the schematic and code 4 15 MHz lower at ff. At ss the lower side binds, at ff
the upper one.

Fix: The fixed capacitor halves go from 9.55 to 9.6 um, which moves every code about 20 MHz lower.
The margins are then 14.1 MHz at ss and 15.4 MHz at ff.
