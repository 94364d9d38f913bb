cp: replica ran 12 % low
========================

The quarter-size replica carried 12 % less than its share.

Cause: It used 3 um fingers against 6 um in the unit sources.

Fix: A half-size replica with the same finger width.
