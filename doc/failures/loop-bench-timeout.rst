loop testbench: signoff timed out the tt run
============================================

A signoff sim of the loop at tt was stopped at 40 minutes with no figure.

Cause: The closed-loop transistor run takes 29 to 35 minutes a corner, and the bench's short VCO and ILFD runs add about 6 minutes, beyond the bench's 40-minute limit when the machine is loaded.

Fix: The loop bench's limit is 100 minutes in signoff/pictil.toml. The run time itself is still above the plan's 25 minutes and is listed in signoff/pending.
