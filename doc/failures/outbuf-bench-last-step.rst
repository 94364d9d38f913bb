outbuf testbench: run stopped at its last time point
====================================================

At ss the driven run stopped at 14 ns, its stop time, with a time step of 5e-24 s on the bias
feed of vcobuf. The same deck ran to 14.002 ns and to 14.5 ns without a fault.

Cause: The stop time was a whole number of 4 ps maximum steps, so the last step was left with
little more than the rounding error of the time sum.

Fix: The run stops half a step after the last measurement window, and the drive's last segment
runs 50 ps beyond that, so its phase has no kink inside the run.
