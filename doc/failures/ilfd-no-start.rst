ilfd_core: divider never started
================================

The divider sat at its balanced point and never oscillated, in its own testbench and later in the loop.

Cause: The symmetric circuit has no differential seed in a noiseless transient.

Fix: The testbenches start it with a small imbalance (a 100 uA, 100 ps pulse into dp, or an initial condition of 20 mV in the loop), as noise would.
