ilfd_core layout: implant gaps between plate resistor pieces
============================================================

DRC gave pSD.b and EXTB.b errors between every pair of neighbouring plate resistor pieces.

Cause: The pieces sit at a 0.9 um pitch, so the PCells' pSD and EXTBlock stop 0.04 um apart.

Fix: One pSD and one EXTBlock rectangle cover each column, as a bent resistor's own layers do.
