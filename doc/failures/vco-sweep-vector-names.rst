vco testbench: wrong figures in the band sweep
==============================================

The 0 V to vdd sweep printed wrong frequencies.

Cause: After tran, control vectors named like nodes were read as node voltages.

Fix: The testbench nodes and vectors were renamed.
