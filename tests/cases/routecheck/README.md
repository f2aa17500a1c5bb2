# Cases of the routing check

route_one_violation_log.txt and route_drc_one_violation.rpt are cut down from the fixtures
route_overlap_log.txt and route_drc_overlap.rpt: the pin access summary as the router printed it,
then a detailed routing that ends with one violation, the first of the fixture's two.

mini/ is the block from which the fixtures in tests/fixtures/routecheck/ were made, and
overlap.tcl the script that left two violations after the router's first pass.

antenna_tiny_gate.tcl is the script that made the fixtures antennas_tiny_gate.rpt and .out from
the routed mini: it gives vote0's pin A a gate area of 0.0005 um2 in place of its LEF's 0.252,
so that check_antennas flags the net A[0] alone.
