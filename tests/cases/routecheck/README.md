# Cases of the routing check

route_one_violation_log.txt and route_drc_one_violation.rpt are cut down from the fixtures
route_overlap_log.txt and route_drc_overlap.rpt: the pin access summary as the router printed it,
then a detailed routing that ends with one violation, the first of the fixture's two.

mini/ is the block from which the fixtures in tests/fixtures/routecheck/ were made, and
overlap.tcl the script that left two violations after the router's first pass.
