# Flow: repair after global routing

After the sequencer gained its calibration state, the flow stopped in global routing with GRT-0232, routing congestion too high. The first global route of the layout had finished with 27 % of the routing resources in use and no overflow on any layer. The error came from the incremental routes inside the timing repair that the stock flow runs after global routing, which had inserted 13 buffers and resized 74 cells by then (clean-clone run of e830537).

A run with ROUTING_LAYER_ADJUSTMENT at 0.12, as the router's warning suggested, stopped at the same place. With SKIP_INCREMENTAL_REPAIR set, timing is repaired once, after the clock tree in flow/post_cts.tcl, and the layout routed with no violation. Setup is still far from met (-14.13 ns at the slow corner against -13.66 before), and hold held at 0.122 ns at the fast corner (flow bench through signoff sim, four threads). The repair after global routing had moved the worst setup slack by less than 0.5 ns in the log of the failed run, so little is lost while the logic misses setup by a whole period.
