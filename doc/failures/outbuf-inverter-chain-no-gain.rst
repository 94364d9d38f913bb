outbuf: inverter chain had no gain at 6.4 GHz
=============================================

An all-inverter chain (self-biased input inverter, then tapered inverters) sat with its outputs near the rails.

Cause: At the trip point an inverter reaches unity gain at only about 1.4 GHz at fanout 2 (FO4 78 ps at tt), so every stage had a gain of about 1 or less at 6.4 GHz.

Fix: The first stage is an NMOS CML pre-driver at 45 uA/um.
