spur testbench: secant search for the lock point did not settle
===============================================================

The first tt spur run stopped after eight secant steps with no lock point.

Cause: The pump's net charge per cycle against the reference-to-feedback skew is flat near zero skew (about -4 fC from 0 to 20 ps) and then rises at the pump's 0.3 fC/ps, so a secant step from the flat part overshoots.

Fix: The search walks out from zero skew in 25 ps steps until the charge changes sign, then bisects to 0.5 ps, and takes the ripple at the point of least net charge.
