ilfd_core layout: the extracted core simulated four times slower
================================================================

With 2 um fingers the ilfd_core bench took 8.7 CPU-minutes at tt on the extracted core, against 1.8
on the schematic. The free-running survey alone took 38 s against 11 s.

Cause: Magic gives every finger its own device, so the core came out as 150 MOS devices where the
schematic has 13. With all fingers merged the same survey took 14 s, so the device count, not the
wiring capacitors, set the time.

Fix: The quad and pair fingers are 4 um, the switch fingers 3.75 to 7.5 um and the tail fingers
4.25 um, which leaves 55 devices. The survey takes about 20 s.
