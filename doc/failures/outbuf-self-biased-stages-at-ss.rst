outbuf: self-biased stages lost swing at ss
===========================================

Self-biased inverter middle and driver stages gave 1.44 Vpp at tt but 0.70 Vpp at ss and 0.47 Vpp at ss, 6.55 GHz, 0.2 V input.

Cause: Their current at the trip point falls sharply at slow, hot, 1.14 V.

Fix: The PMOS current of each stage is mirrored from ibias and each NMOS gate is held at its output level, so the stage current is set over corners.
