bias: core loop underdamped
===========================

Icp overshot by 80 % on a restart at ff.

Cause: Larger mirror and amplifier loads added a second pole near crossover.

Fix: 7.6u/2u loads and 2 pF with a 7.9 kohm zero. Overshoot is now 1.8 %.
