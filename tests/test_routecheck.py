import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from gemel import routecheck
from gemel.routecheck import Item, Limit, Marker, Results, RouteError

PROJECT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).parent / "fixtures" / "routecheck"
CASES = Path(__file__).parent / "cases" / "routecheck"

LIMITS = [Limit("utilisation_pct", "min", 70, 80), Limit("pin_access_violations", "max", 0),
          Limit("route_violations", "max", 0), Limit("swapped_cells", "max", 0),
          Limit("antenna_violations", "max", 0)]
ACCESS = Limit("access_points", "min", 3, 4)


def text(path):
    return Path(path).read_text()


def probe():
    return json.loads(text(FIXTURES / "block_mini.json"))


def netlist():
    return json.loads(text(FIXTURES / "netlist_mini.json"))


def antenna(log=FIXTURES / "route_mini_log.txt", report=FIXTURES / "antennas_mini.rpt"):
    return (routecheck.antenna_log_count(text(log), log), routecheck.antenna_nets(text(report), report))


def judged(block=None, source=None, log=FIXTURES / "route_mini_log.txt", drc=FIXTURES / "route_drc_mini.rpt",
           metric=None, limits=LIMITS, antennas=None):
    block = block or probe()
    route_log = routecheck.route_log_figures(text(log), log)
    markers = routecheck.drc_markers(text(drc), block["dbu_per_micron"], drc)
    if metric is None:
        metric = routecheck.placed_metric(text(FIXTURES / "place_dp_mini.json"), "place_dp_mini.json")
    items, rows, notes = routecheck.judge_block("mini", limits, ACCESS, block, source or netlist(),
                                                route_log, markers, metric, {}, antennas or antenna())
    return {item.name: item for item in items}, rows, notes


def record(block, instance, pin):
    return next(entry for entry in block["access"] if entry["instance"] == instance and entry["pin"] == pin)


def keep_on_track(block, instance, pin, count):
    inst = next(inst for inst in block["instances"] if inst["name"] == instance)
    target = record(block, instance, pin)
    on_track, others = [], []
    for point in target["points"]:
        single = dict(target, points=[point])
        found = routecheck.on_track_points(single, inst, block["tracks"], block["dbu_per_micron"])
        (on_track if found else others).append(point)
    target["points"] = on_track[:count] + others


# MINI BLOCK
def test_mini_block_figures():
    items, rows, _ = judged()
    assert items["utilisation_pct"].measured == "3.866" and items["utilisation_pct"].state == "miss"
    assert items["route_violations"].state == "pass" and items["route_violations"].measured == "0"
    assert items["pin_access_violations"].state == "pass"
    assert items["swapped_cells"].state == "pass"
    assert items["antenna_violations"].measured == "0" and items["antenna_violations"].state == "pass"
    assert items["antenna_violations"].note.endswith("all 5 gemel input pins carry ANTENNAGATEAREA")
    assert items["access_points"].measured == "3 (complete0/A)" and items["access_points"].state == "pass"
    assert ("mini", "vote0", "gemel_maj3_1", "MX", "no", "A 3, B 5, C 3, X 6") in rows
    assert ("mini", "complete0", "gemel_th22_1", "R0", "no", "A 3, B 5, X 8") in rows


@pytest.mark.parametrize("cells, state", [(700_000_000, "pass"), (699_999_999, "miss")])
def test_utilisation_at_and_just_below_the_limit(cells, state):
    block = probe()
    core = 1_000_000_000
    block["utilisation"] = {"report_design_area": cells / core, "routed": {"cells": cells, "core": core},
                            "placed": {"cells": cells, "core": core}}
    items, _, _ = judged(block, metric=cells / core)
    assert items["utilisation_pct"].state == state


def test_utilisation_sources_must_agree():
    block = probe()
    block["utilisation"]["report_design_area"] *= 1.01
    with pytest.raises(RouteError, match="report_design_area"):
        judged(block)
    with pytest.raises(RouteError, match="detailedplace__design__instance__utilization"):
        judged(metric=0.0390)


# ACCESS POINTS
def test_least_of_two_pins_in_both_orders():
    three, two = [(1, 1), (2, 2), (3, 3)], [(1, 1), (2, 2)]
    assert routecheck.least_pin({("u0", "A"): three, ("u1", "B"): two}) == ("u1/B", 2)
    assert routecheck.least_pin({("u1", "B"): two, ("u0", "A"): three}) == ("u1/B", 2)
    assert routecheck.least_pin({("u0", "A"): two, ("u1", "B"): three}) == ("u0/A", 2)
    with pytest.raises(RouteError):
        routecheck.least_pin({})


@pytest.mark.parametrize("instance, pin", [("vote0", "B"), ("complete0", "B")])
def test_least_pin_of_the_block_is_found(instance, pin):
    block = probe()
    keep_on_track(block, instance, pin, 2)
    items, _, _ = judged(block)
    assert items["access_points"].measured == f"2 ({instance}/{pin})"
    assert items["access_points"].state == "miss"


def test_on_track_points_leave_out_rails_and_off_grid_points():
    inst = {"name": "u0", "orient": "MX", "bbox": [460, 2720, 4600, 5440], "width": 4140, "height": 2720}
    tracks = {"li1_x": [230, 460, 20], "met1_y": [170, 340, 16]}
    shapes = [["li1", 600, 2720, 780, 5440]]
    points = [[230, 170, "li1"], [230, 510, "li1"], [230, 850, "met1"], [240, 1190, "li1"],
              [230, 2210, "li1"], [230, 2550, "li1"]]
    record = {"instance": "u0", "pin": "A", "shapes": shapes, "points": points}
    assert routecheck.on_track_points(record, inst, tracks, 1000) == [(230, 510), (230, 2210)]


def test_instance_off_the_track_grid_is_noted():
    inst = {"name": "u0", "orient": "MX", "bbox": [460, 2720, 4600, 5440], "width": 4140, "height": 2720}
    tracks = {"li1_x": [230, 460, 20], "met1_y": [170, 340, 16]}
    assert routecheck.grid_offset(inst, tracks, 1000) is None
    inst["bbox"] = [690, 2720, 4830, 5440]
    assert routecheck.grid_offset(inst, tracks, 1000) == (0, 170)
    inst.update(orient="MY", bbox=[690, 2890, 4830, 5610])
    assert routecheck.grid_offset(inst, tracks, 1000) == (0, 0)


def test_access_point_off_its_pin_is_an_error():
    block = probe()
    vote = next(inst for inst in block["instances"] if inst["name"] == "vote0")
    vote["bbox"] = [vote["bbox"][0] + 460, vote["bbox"][1], vote["bbox"][2] + 460, vote["bbox"][3]]
    with pytest.raises(RouteError, match="off the pin"):
        judged(block)


def test_pin_at_the_count_bound_is_an_error():
    block = probe()
    target = record(block, "vote0", "B")
    target["points"] = (target["points"] * 10)[:routecheck.COUNT_BOUND]
    with pytest.raises(RouteError, match="reach the bound"):
        judged(block)


def test_tracks_other_than_the_spec_are_an_error():
    block = probe()
    block["tracks"]["li1_x"][0] = 0
    with pytest.raises(RouteError, match="li1_x"):
        judged(block)


MAJ3_CROSSINGS = {"A": [(2990, 850), (2990, 1190), (2990, 1530)],
                  "B": [(3450, y) for y in (850, 1190, 1530, 1870, 2210)],
                  "C": [(2070, 1190), (2070, 1530), (2070, 1870)],
                  "X": [(230, y) for y in (510, 850, 1190, 1530, 1870, 2210)]}


def test_alone_counts_every_orientation():
    alone = json.loads(text(FIXTURES / "alone_gemel_maj3_1.json"))
    item, rows, notes = routecheck.judge_alone("gemel_maj3_1", alone, MAJ3_CROSSINGS, ACCESS)
    assert item.state == "pass" and item.measured == "3 (A)"
    assert rows == [("gemel_maj3_1", "A", 3, 3, 3, 3, 3, 8), ("gemel_maj3_1", "B", 5, 5, 5, 5, 5, 26),
                    ("gemel_maj3_1", "C", 3, 3, 3, 3, 3, 10), ("gemel_maj3_1", "X", 6, 6, 6, 6, 6, 23)]
    assert notes == []


def test_difference_from_the_geometric_count_is_explained():
    # Pin A drawn 5 nm short at its top: the mcon at (2.99, 1.53) leaves the pin by 5 nm.
    alone = json.loads(text(FIXTURES / "alone_short_a.json"))
    geometric = dict(MAJ3_CROSSINGS, A=[(2990, 850), (2990, 1190)])
    _, rows, notes = routecheck.judge_alone("gemel_maj3_1", alone, geometric, ACCESS)
    assert rows[0] == ("gemel_maj3_1", "A", 3, 3, 3, 3, 2, 9)
    assert notes[0].startswith("gemel_maj3_1 alone R0 pin A: OpenROAD 3, geometric 2; "
                               "OpenROAD only (2.990,1.530), where the mcon is not wholly on the pin's li1")
    geometric["C"] = [(2070, 850), (2070, 1190), (2070, 1530)]
    _, _, notes = routecheck.judge_alone("gemel_maj3_1", alone, geometric, ACCESS)
    assert ("gemel_maj3_1 alone R0 pin C: OpenROAD 3, geometric 3; OpenROAD only (2.070,1.870), where "
            "the GDS has met1 or mcon too near for the geometric count; geometric only (2.070,0.850), "
            "where FlexPA finds no valid via") in notes


def test_flexpa_total_matches_the_database():
    assert routecheck.flexpa_total(text(FIXTURES / "block_mini.out"), "block_mini.out") \
        == probe()["access_points_total"]
    assert routecheck.flexpa_total(text(FIXTURES / "alone_gemel_maj3_1.out"), "alone") == 266
    with pytest.raises(RouteError, match="stdCellValidViaAp"):
        routecheck.flexpa_total("#stdCellValidPlanarAp  = 0\n", "garbled")


@pytest.mark.parametrize("damage", ["mode", "no_access", "short_point", "no_utilisation", "bad_track",
                                    "no_antenna", "gate_area_text"])
def test_probe_result_is_read_strictly(damage):
    block = probe()
    if damage == "mode":
        block["mode"] = "alone"
    elif damage == "no_access":
        del block["access"]
    elif damage == "short_point":
        block["access"][0]["points"][0] = [230]
    elif damage == "no_utilisation":
        del block["utilisation"]["placed"]
    elif damage == "bad_track":
        block["tracks"]["met1_y"] = [170, 340]
    elif damage == "no_antenna":
        del block["antenna"]
    elif damage == "gate_area_text":
        block["antenna"]["gemel_maj3_1"]["A"]["gate_area"] = "0.252"
    with pytest.raises(RouteError):
        routecheck.check_probe(block, "block", "block_mini.json")


def lef_crossings(lef, pin):
    # Hand count from the LEF: li1/met1 crossings, rails excluded, whose mcon square lies inside the pin.
    body = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", lef, re.S).group(1)
    li1 = db.Region()
    for rect in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", body):
        li1.insert(db.Box(*(round(float(value) * 1000) for value in rect)))
    width = round(float(re.search(r"SIZE ([\d.]+) BY", lef).group(1)) * 1000)
    points = []
    for x in range(230, width, 460):
        for y in range(510, 2211, 340):
            mcon = db.Region(db.Box(x - 85, y - 85, x + 85, y + 85))
            if (mcon - li1.merged()).is_empty():
                points.append((x, y))
    return points


def test_openroad_count_matches_the_lef_at_pin_b():
    lef = PROJECT / "views" / "lef" / "gemel_maj3_1.lef"
    expected = lef_crossings(lef.read_text(), "B")
    assert expected == [(3450, 850), (3450, 1190), (3450, 1530), (3450, 1870), (3450, 2210)]
    alone = routecheck.probe_alone("gemel_maj3_1", lef, routecheck.platform_files())
    counts = routecheck.access_counts(alone)
    for orient in routecheck.ORIENTS:
        assert counts[(f"gemel_maj3_1_{orient}", "B")] == expected


# ROUTER REPORTS
def test_one_violation_fails():
    items, _, _ = judged(log=CASES / "route_one_violation_log.txt", drc=CASES / "route_drc_one_violation.rpt")
    assert items["route_violations"].measured == "1" and items["route_violations"].state == "miss"
    assert items["route_violations"].note == "Metal Spacing on met1"


def test_violations_left_by_the_router_are_counted():
    items, _, _ = judged(log=FIXTURES / "route_overlap_log.txt", drc=FIXTURES / "route_drc_overlap.rpt")
    assert items["route_violations"].measured == "2" and items["route_violations"].state == "miss"
    assert items["pin_access_violations"].measured == "0"


def test_log_and_report_must_agree():
    with pytest.raises(RouteError, match="counts 0 violations"):
        judged(drc=FIXTURES / "route_drc_overlap.rpt")


@pytest.mark.parametrize("case, match", [
    ("empty", "no completed detailed routing"),
    ("unparsed", "unparsed line"),
    ("not_complete", "no completed detailed routing"),
    ("no_pin_summary", "stdCellPinNoAp"),
])
def test_unreadable_router_log_fails(case, match):
    log = text(FIXTURES / "route_mini_log.txt")
    if case == "empty":
        log = ""
    elif case == "unparsed":
        log = log.replace("Number of violations = 0.", "Number of violations = none.")
    elif case == "not_complete":
        log = log.replace("[INFO DRT-0198] Complete detail routing.", "")
    elif case == "no_pin_summary":
        log = re.sub(r"^#stdCellPinNoAp.*$", "", log, flags=re.M)
    with pytest.raises(RouteError, match=match):
        routecheck.route_log_figures(log, "5_2_route.log")


@pytest.mark.parametrize("damage", ["stray", "bbox", "source", "no_box"])
def test_unparsed_router_report_fails(damage):
    report = text(FIXTURES / "route_drc_overlap.rpt")
    if damage == "stray":
        report += "total violations: 2\n"
    elif damage == "bbox":
        report = report.replace("on Layer met1", "on met1")
    elif damage == "source":
        report = report.replace("net:X", "pin X", 1)
    elif damage == "no_box":
        report = "\n".join(report.splitlines()[:2])
    with pytest.raises(RouteError):
        routecheck.drc_markers(report, 1000, "5_route_drc.rpt")


def flow_tree(tmp_path):
    inputs = routecheck.BlockInputs.of(tmp_path / "build", tmp_path / "blocks", "mini")
    copies = {inputs.route_log: FIXTURES / "route_mini_log.txt", inputs.metrics: FIXTURES / "place_dp_mini.json",
              inputs.drc_report: FIXTURES / "route_drc_mini.rpt", inputs.antenna_report: FIXTURES / "antennas_mini.rpt",
              inputs.source: CASES / "mini" / "mini.v"}
    for target, origin in copies.items():
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text(origin))
    for target in (inputs.database, inputs.placed):
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(b"")
    return inputs


def test_flow_reports_are_read(tmp_path):
    route_log, metric, drc_text, antennas = routecheck.read_flow_reports(flow_tree(tmp_path))
    assert route_log == (0, 0) and metric == pytest.approx(0.0386555) and drc_text == ""
    assert antennas == (0, {})


@pytest.mark.parametrize("missing", ["route_log", "metrics", "drc_report", "antenna_report", "placed",
                                     "source"])
def test_missing_flow_report_fails(tmp_path, missing):
    inputs = flow_tree(tmp_path)
    getattr(inputs, missing).unlink()
    with pytest.raises(RouteError, match="cannot read"):
        routecheck.read_flow_reports(inputs)


def test_empty_router_log_fails(tmp_path):
    inputs = flow_tree(tmp_path)
    inputs.route_log.write_text("")
    with pytest.raises(RouteError, match="no completed detailed routing"):
        routecheck.read_flow_reports(inputs)


# ANTENNA CHECK
def test_one_violating_net_fails():
    items, _, _ = judged(antennas=antenna(FIXTURES / "antennas_tiny_gate.out", FIXTURES / "antennas_tiny_gate.rpt"))
    assert items["antenna_violations"].measured == "1" and items["antenna_violations"].state == "miss"
    assert items["antenna_violations"].note == "A[0] (vote0/A)"


def test_report_lists_each_violating_pin():
    nets = routecheck.antenna_nets(text(FIXTURES / "antennas_tiny_gate.rpt"), "drt_antennas.log")
    assert nets == {"A[0]": ["vote0/A"]}


@pytest.mark.parametrize("damage", ["stray", "ratio", "no_net", "unmarked", "twice"])
def test_garbled_antenna_report_fails(damage):
    report = text(FIXTURES / "antennas_tiny_gate.rpt")
    if damage == "stray":
        report += "Found 1 violations\n"
    elif damage == "ratio":
        report = report.replace("Partial area ratio:", "Partial ratio:", 1)
    elif damage == "no_net":
        report = report.replace("Net: A[0]", "")
    elif damage == "unmarked":
        report = report.replace(" (VIOLATED)", "")
    elif damage == "twice":
        report += report
    with pytest.raises(RouteError):
        routecheck.antenna_nets(report, "drt_antennas.log")


@pytest.mark.parametrize("case, match", [("none", "no antenna check"), ("garbled", "unparsed line")])
def test_route_log_without_its_antenna_count_fails(case, match):
    log = text(FIXTURES / "route_mini_log.txt")
    if case == "none":
        log = re.sub(r"^.*ANT-0002.*$", "", log, flags=re.M)
    else:
        log = log.replace("Found 0 net violations.", "Found no net violations.")
    with pytest.raises(RouteError, match=match):
        routecheck.antenna_log_count(log, "5_2_route.log")


def test_antenna_log_and_report_must_agree():
    with pytest.raises(RouteError, match="counts 0 nets, its report lists 1"):
        judged(antennas=antenna(report=FIXTURES / "antennas_tiny_gate.rpt"))


def test_input_pin_without_gate_area_blinds_the_count():
    block = probe()
    block["antenna"]["gemel_maj3_1"]["A"]["gate_area"] = 0.0
    items, _, _ = judged(block)
    assert items["antenna_violations"].state == "error"
    assert "vote0/A (gemel_maj3_1)" in items["antenna_violations"].note
    assert routecheck.verdict(Results(items=list(items.values())))[0] == 2


def test_output_pin_without_gate_area_is_not_blind():
    block = probe()
    block["antenna"]["gemel_maj3_1"]["X"]["gate_area"] = 0.0
    assert routecheck.blind_inputs(block) == (5, [])


# PIN ACCESS VIOLATIONS
def pins():
    return [{"instance": "u0", "pin": "A", "net": "a", "shapes": [["li1", 0, 0, 170, 1000]], "preferred": 1},
            {"instance": "u0", "pin": "B", "net": "b", "shapes": [["li1", 500, 0, 670, 1000]], "preferred": 1},
            {"instance": "u1", "pin": "A", "net": "c", "shapes": [["li1", 0, 0, 170, 1000]], "preferred": 0}]


def test_pin_access_violations():
    over_b = Marker("Metal Spacing", [("inst", "u0"), ("net", "x")], (600, 400, 700, 500), "met1")
    clear = Marker("Metal Spacing", [("inst", "u0"), ("net", "x")], (200, 400, 400, 500), "met1")
    on_pin = Marker("Short", [("iterm", "u2/Y"), ("net", "y")], (0, 0, 10, 10), "li1")
    found = routecheck.pin_access_violations(pins(), [over_b, clear, on_pin], 1, "log")
    assert found == {("u1", "A"): "no access point", ("u0", "B"): "Metal Spacing on met1",
                     ("u2", "Y"): "Short on li1"}


def test_no_access_point_in_the_log_but_not_the_database_is_an_error():
    clean = [dict(pin, preferred=1) for pin in pins()]
    with pytest.raises(RouteError, match="no access point"):
        routecheck.pin_access_violations(clean, [], 2, "log")


# SWAPPED CELLS
def test_swapped_cell_is_counted():
    source = netlist()
    next(inst for inst in source["instances"] if inst["name"] == "vote0")["master"] = "sky130_fd_sc_hd__maj3_1"
    items, _, _ = judged(source=source)
    assert items["swapped_cells"].measured == "1" and items["swapped_cells"].state == "miss"
    assert items["swapped_cells"].note == "vote0: sky130_fd_sc_hd__maj3_1 -> gemel_maj3_1"


def test_swapped_cells_counts_gemel_instances_only():
    source = [{"name": "v", "master": "gemel_maj3_1"}, {"name": "k", "master": "sky130_fd_sc_hd__buf_1"},
              {"name": "gone", "master": "gemel_th22_1"}]
    routed = [{"name": "v", "master": "sky130_fd_sc_hd__maj3_1"}, {"name": "k", "master": "sky130_fd_sc_hd__buf_2"},
              {"name": "new", "master": "gemel_maj3_1"}]
    assert routecheck.swapped_cells(source, routed) == [
        ("gone", "gemel_th22_1", "absent"), ("new", "absent", "gemel_maj3_1"),
        ("v", "gemel_maj3_1", "sky130_fd_sc_hd__maj3_1")]


# SPECIFICATION AND PENDING
def test_project_spec_is_read():
    spec = routecheck.read_spec(routecheck.DEFAULT_SPEC)
    assert (spec.access.value, spec.access.stretch) == (3, 4)
    assert set(spec.blocks) == {"tmr4", "ncle"}
    assert [limit.item for limit in spec.blocks["ncle"]][-1] == "handshake_codes"


@pytest.mark.parametrize("body", ["[pin_access]\nmin_access_points = 3\n[block.x]\nutilisation_min = 70\n",
                                  "[pin_access]\nmin_access_points = 3\n[routing]\n",
                                  "[pin_access\n", "[block.x]\nroute_violations_max = 0\n",
                                  "[pin_access]\nmin_access_points = \"3\"\n"])
def test_bad_spec_fails(tmp_path, body):
    path = tmp_path / "routing.toml"
    path.write_text(body)
    with pytest.raises(RouteError):
        routecheck.read_spec(path)


def test_measure_not_made_here_is_a_miss():
    limits = LIMITS + [Limit("handshake_codes", "min", 8)]
    items, _, _ = judged(limits=limits)
    assert items["handshake_codes"].state == "miss"
    assert items["handshake_codes"].measured == "not measured by this check"


def test_pending_rows_excuse_only_what_they_name():
    results = Results(items=[
        Item("routing:tmr4:utilisation_pct", "tmr4", "utilisation_pct", "69", state="miss"),
        Item("routing:tmr4:route_violations", "tmr4", "route_violations", "1", state="miss"),
        Item("routing:tmr40:swapped_cells", "tmr40", "swapped_cells", "1", state="miss"),
        Item("routing:pin_access:gemel_maj3_1", "gemel_maj3_1", "access_points", "2", state="miss"),
        Item("routing:ncle:route_violations", "ncle", "route_violations", "0"),
        Item("routing:ncle", "ncle", "block", "cannot be measured", state="error")])
    routecheck.apply_pending(results, ["routing:tmr4:utilisation_pct", "routing:pin_access", "routing:ncle"])
    assert [item.state for item in results.items] == ["pending", "miss", "miss", "pending", "pass", "error"]
    assert results.pending == {"routing:tmr4:utilisation_pct": ["routing:tmr4:utilisation_pct"],
                               "routing:pin_access": ["routing:pin_access:gemel_maj3_1"],
                               "routing:ncle": []}
    assert routecheck.verdict(results)[0] == 2
    assert "`routing:ncle` | no measured item fails" in routecheck.render(results, "origin")


def test_block_row_excuses_its_block_only():
    assert routecheck.covers("routing:tmr4", "routing:tmr4:route_violations")
    assert not routecheck.covers("routing:tmr4", "routing:tmr40:route_violations")
    assert not routecheck.covers("routing:tmr4:route_violations", "routing:tmr4:swapped_cells")
    assert routecheck.covers("routing:tmr4:*", "routing:tmr4:swapped_cells")


def test_project_pending_rows():
    rows = routecheck.read_pending(routecheck.DEFAULT_PENDING)
    assert rows and all(row.startswith("routing:") for row in rows)


def test_unbuilt_block_is_a_miss_unless_pending():
    limits = routecheck.read_spec(routecheck.DEFAULT_SPEC).blocks["ncle"]
    results = Results(items=routecheck.unbuilt_block("ncle", limits, ACCESS, Path("6_final.odb")))
    assert {item.measured for item in results.items} == {"no database"}
    assert routecheck.verdict(results)[0] == 1
    routecheck.apply_pending(results, ["routing:ncle"])
    assert routecheck.verdict(results) == (0, "routecheck: PASS")


# COMMAND
def test_short_copy_says_where_it_comes_from():
    results = Results(items=[Item("routing:pin_access:gemel_maj3_1", "gemel_maj3_1", "access_points", "3 (A)")])
    origin = "Generated by `python -m gemel.routecheck --doc doc/routing.md` from commit abc1234; do not edit."
    short = routecheck.render_short(results, origin)
    assert short.startswith("# Routing\n\n" + origin)
    assert short.rstrip().endswith("routecheck: PASS")


def test_missing_spec_exits_2(tmp_path):
    assert routecheck.main(["--spec", str(tmp_path / "absent.toml"), "--report", str(tmp_path / "r.md")]) == 2

