# Routed logic: one li1 sliver in the final DRC

With the 63-wire code, the 64-bit clean map and the loss watch, the logic grew to about 5,500 cells, and the final DRC of the routed block (the check that the flow bench runs on 6_final) finds one li1 "NS Metal" sliver of about 0.11 by 0.04 um on a signal net. The detailed router itself reports no violation, so the sliver is left by a pin-access patch that the router does not check again.

Four placements were tried, each a full run of the stock flow with timing met at both library corners:

| Run | CORE_UTILIZATION | PLACE_DENSITY | Slivers | Setup, slow (ns) | Hold, fast (ns) |
|---|---|---|---|---|---|
| 3 | 35 | 0.45 | 1 (net _1904_) | 0.0733 | 0.166 |
| 4 | 30 | 0.45 | 3 | 0.1458 | 0.1058 |
| 5 | 35 | 0.40 | 1 (net _0627_) | 0.169 | 0.136 |
| 6 | 35 | 0.50 | 0 | 0.0276 | 0.1158 |

The sliver moves from net to net with the placement, so it is not a fault of one cell's pin. Run 6 (PLACE_DENSITY 0.50, one core) routed with no violation, no antenna and timing met, so it is the committed configuration. Its setup slack at the slow library corner (0.0276 ns) is the smallest of the four, so a later growth of the logic will need the placement chosen again, or a router setting that keeps pin access off li1 patches.

The cell padding and the layer adjustments described in "Flow run time" have since changed the placement and the routes. The final DRC of that run (run 7 there) found no sliver.
