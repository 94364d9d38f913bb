flow: routing on the platform's tracks took twice the CPU time
==============================================================

With the platform's own routing tracks the flow took 22.4 CPU-minutes to the routed database
(5.7 in global routing, 15.3 in detailed routing), against 9.9 (0.9 and 7.7) with the tracks
below, with every other setting the same.

Cause: The platform's tracks do not fall on the standard cells' grid (0.48 um across, 0.42 um up
a row of 3.78 um), so many pins lie between the tracks that pin access and the router use.

Fix: flow/tracks.tcl puts Metal1 to Metal5 on 0.48 um in x and 0.42 um in y, and
flow/fastroute.tcl sets a layer adjustment of 0.3 for global routing.
