# Gives vote0's pin A a gate area of 0.0005 um2 in place of its LEF's 0.252, so that the wire to
# it breaks the kit's ratios, and writes the antenna report as the route step does.
read_db $::env(RESULTS_DIR)/6_final.odb
set master [[ord::get_db] findMaster gemel_maj3_1]
set mterm [$master findMTerm A]
set model [$mterm createDefaultAntennaModel]
$model addGateAreaEntry 0.0005
check_antennas -report_file antennas_tiny_gate.rpt
