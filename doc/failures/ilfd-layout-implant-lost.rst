ilfd_core layout: substrate ties read as n+ active
==================================================

The first DRC run gave 28 LU.b errors: every switch lay more than 20 um from a substrate tie.

Cause: The p+ implant of the tie rings was passed to gdstk's boolean by position, so its layer went
in as the precision and the rings were written without pSD. The rings were then n+ active.

Fix: The implant is passed by keyword (layer, datatype), and the rings are p+ ties.
