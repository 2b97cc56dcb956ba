# Routed logic: one li1 sliver in the final DRC

With the 63-wire code, the 64-bit clean map and the loss watch, the logic grew to about 5,500 cells, and the final DRC of the routed block (the check that the flow bench runs on 6_final) finds one li1 "NS Metal" sliver of about 0.11 by 0.04 um on a signal net. The detailed router itself reports no violation, so the sliver is left by a pin-access patch that the router does not check again.

Three placements were tried, each a full run of the stock flow with timing met at both library corners:

| Run | CORE_UTILIZATION | PLACE_DENSITY | Slivers | Setup, slow (ns) | Hold, fast (ns) |
|---|---|---|---|---|---|
| 3 | 35 | 0.45 | 1 (net _1904_) | 0.0733 | 0.166 |
| 4 | 30 | 0.45 | 3 | 0.1458 | 0.1058 |
| 5 | 35 | 0.40 | 1 (net _0627_) | 0.169 | 0.136 |

The sliver moves from net to net with the placement, so it is not a fault of one cell's pin. The row route_violations stays in the pending list, and the committed configuration is run 3's. The next step is a router setting that keeps pin access off li1 patches, or a check of the kit's li1 minimum-area rule against the patch that the router draws.
