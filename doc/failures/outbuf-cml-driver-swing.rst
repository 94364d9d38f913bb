outbuf: CML driver could not swing 0.8 Vpp into 200 fF
======================================================

A CML pre-driver into a CML driver with rppd loads gave 0.52 to 0.63 Vpp at about 6.8 mW.

Cause: With 200 fF a side the load impedance is at most about 95 ohm at 6.4 GHz, and 1.2 V leaves too little headroom for a larger I x R.

Fix: The driver is an AC-coupled push-pull stage, which gives about twice the gm per mA.
