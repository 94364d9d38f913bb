flow: one spacing marker beside the ring took eight router iterations
======================================================================

The first routed run ended clean, but a Metal3 spacing marker between fbclk and VDD stayed from
the 3rd to the 11th iteration of the detailed router, about 2 of its 7.7 CPU-minutes.

Cause: The pin placer had put fbclk on the left edge at y = 83.48 um. The ring lies between the
die edge and the core there, and each cell row's VDD follow-pin meets it through a via stack whose
Metal3 shape ended at y = 83.305 um, 0.175 um from the pin, under the Metal3 spacing of 0.21 um.
Every pin on the left and right edges has to leave through a row of these stacks.

Fix: PLACE_PINS_ARGS keeps the pins off the left and right edges. On the top and bottom edges the
ring meets only the TopMetal stripes, so the pins have a clear way in. The next run was clean after
the 4th iteration.
