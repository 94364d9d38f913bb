pfd: reset straight from the NOR gives a charge gain of 1.56
============================================================

With the reset NOR driving the flops directly (no inverters between them), the pfd bench gave shortest pulses of 171, 240 and 120 ps at tt, ss and ff, but the spur bench at tt read a charge gain of 1.56 of Icp and a static offset of 10.8 ps (schematic, signoff sim spur at tt), against 1.07 and 7.5 ps with two inverters in the reset path.

Cause: The loop from the later flop's qb edge through the NOR and back to its own qb is only three stages long, so the reset arrives while the later flop is still switching. Its pulse is cut short by an amount that depends on the skew, and near zero skew both pulses change with it.

Fix: The two inverters stay in the reset path (shortest pulse 234 ps at tt). A shorter reset needs a loop that waits for both qb nodes to settle, which the reset from the flops' true outputs does (see "pfd: reset from the flops' true outputs", tried and not taken into the cell).
