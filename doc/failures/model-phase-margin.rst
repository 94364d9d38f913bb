model: phase margin under 55 degrees
====================================

The model bench gives 53.5 degrees at ss (band 7 at its lock point, 4.61 MHz), 53.6 at ff (band
22 where it meets its vdd/2 frequency plus the search error, 5.33 MHz) and 55.00 at tt (54.996,
at the lock point), against the specification's 55 degrees.

Cause: The plan's 61.7 degrees counted only the filter and the detector's sampling. At ss the
filter alone gives 64.8 degrees at 4.63 MHz. Half a reference period of sampling takes 4.2 of
them, the detector's dn delay and the prescaler's delay (1.39 ns) take 2.3, and the ILFD's Adler
pole at 54 MHz (array code 1 locks 6.294 to 6.510 GHz) takes 4.8. The VCO's gain at the lock
point, 232 to 235 MHz/V at tt and ss, puts the crossover above 4.6 MHz, where the filter gives
less phase. The shares come from the loop equation of the model bench, evaluated with the values
that it fitted at each corner.

Fix: The loop filter is scaled for the gain that the VCO gives, about 230 MHz/V in place of
the plan's 200 MHz/V. R1 becomes 12.35 kohm (0.87 times), C1 16.1 pF (1.15 times, so the zero
keeps its place below the crossover) and lpf's own part of C2 0.30 pF. By the same equation, with
the values fitted at each corner before the change, the least phase margin over the lock point
and both ends of the search error is 60.5 degrees at tt, 60.1 at ss and 58.8 at ff, and the
bandwidth lies between 3.6 and 4.8 MHz. The model bench's own figures after the change are in the
results table of the PICTIL overview, section Results.
