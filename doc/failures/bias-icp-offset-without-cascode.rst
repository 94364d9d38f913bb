bias: Icp 2 % high without cascodes
===================================

Icp came out 2 % above 75 uA.

Cause: The reference and output PMOS sat at different drain voltages.

Fix: Every branch is cascoded from a shared gate, which brought Icp to 75.0 uA.
