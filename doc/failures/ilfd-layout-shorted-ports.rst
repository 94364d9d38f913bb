ilfd_core layout: dp shorted to dn and sp to sn
===============================================

LVS gave dp and dn as one net, and sp and sn as one net, after the bars were made to exchange heights
at the axis.

Cause: The right half's bar ends were drawn at the left half's heights. After the exchange the right
half's dn bar sits where the left half's dp bar does, so each end joined the other net.

Fix: The right half's bar ends take the right half's heights.
