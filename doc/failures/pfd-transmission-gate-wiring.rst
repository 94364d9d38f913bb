pfd: up/upb skew of 70 to 80 ps
===============================

up and upb crossed 70 to 80 ps apart.

Cause: The always-on transmission gates had their gates on qup instead of vdd and vss.

Fix: Rewired, which gives 2 to 3 ps.
