outbuf: 0.77 Vpp at ss from the bias cell's current
===================================================

Driven by vcobuf at the VCO's swing and fed by the bias cell as in the loop, outbuf gave 0.771 Vpp
into 200 fF a side at ss and 6.55 GHz, and 0.796 Vpp at 6.4 GHz. The block testbench, fed from
50 uA sources, had not shown it.

Cause: The bias cell gives 44.7 uA at ss, because its current is the bandgap over an rppd, which
is 10 % high at wcs. Every stage of outbuf mirrors that current, and the VCO and vcobuf lose swing
with it. The pre-driver was the narrowest stage, with a gain of 0.94 from its gates to its
drains at ss.

Fix: The pre-driver tail carries 1.7 mA instead of 1.3 mA, the middle stage's gate couplings are
twice as large, and the driver is 10 % smaller, which keeps outbuf within its 8.4 mW at tt. The
least swing at ss is 0.836 Vpp. A 200 fF input coupling would have given 0.889 Vpp, but it
loaded vcobuf and took 2.5 % from the ILFD's injection, so it was not kept.
