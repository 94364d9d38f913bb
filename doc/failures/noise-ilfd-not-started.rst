noise testbench: the ILFD in the VCO's load did not oscillate
=============================================================

The first sensitivity run gave the divider a share of 1390 ps. The ILFD's output amplitude read 16 uV over the cycles before the first kick.

Cause: vcobuf's loads were taken as the vco bench has them, with no start-up kick for the ILFD, which then sits at its balanced point and only grows from numerical asymmetry over some 30 ns. The prescaler's input slope and the ILFD's peak charge came out near zero. Kicked, the ILFD still needs about 8 ns to reach its 0.70 V differential amplitude at tt. The vco bench's runs of 3 to 4 ns a band carry the same unstarted ILFD in vcobuf's load.

Fix: Both copies get the ILFD bench's 1 mA kick into dp, the kicks start after 4 ns, and the frequency, the amplitudes and the 24 points of the cycle are read from the unkicked copy's last 20 cycles, where the ILFD has settled. The divider's share is now 0.031 ps at tt.
