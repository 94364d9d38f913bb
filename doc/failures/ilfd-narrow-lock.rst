ilfd_core: code 3 locked only 112 MHz wide
==========================================

Array code 3 locked only 112 MHz of input range.

Cause: Too little injection from 4u quad devices.

Fix: Quad devices of 12u and a 1.9 mA tail (250 MHz at tt).
