vco: first tank ran at 10 GHz
=============================

The first cut oscillated at about 10 GHz.

Cause: The bank, pair and varactor gave only about 250 fF differential, where 1 nH needs about 620 fF at 6.4 GHz.

Fix: A fixed cap_cmim across the tank.
