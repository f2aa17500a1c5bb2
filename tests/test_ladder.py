import copy
import json

import pytest

from gemel import ladder
from gemel.liberty import write_library
from cases.results import good


# PENDING LIST
def pending(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{row}  a reason\n" for row in rows))
    return path


# JUDGE
@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_the_slower_drive_above_fails_in_both_orders(order):
    figures = {1: ("A", 300.0, 3.0), 2: ("B", 320.0, 4.0)}
    faults = ladder.judge({drive: figures[drive] for drive in order})
    assert faults == ["drive 2 is no faster than drive 1: 320.0 ps against 300.0 ps"]


@pytest.mark.parametrize("order", [(1, 2, 4), (4, 2, 1)])
def test_a_falling_ladder_passes_in_either_order(order):
    figures = {1: ("A", 500.0, 3.0), 2: ("A", 320.0, 5.5), 4: ("A", 250.0, 10.0)}
    assert ladder.judge({drive: figures[drive] for drive in order}) == []


def test_a_drive_drawn_as_the_one_below_fails():
    assert ladder.judge({1: ("A", 300.0, 3.0), 2: ("A", 300.0, 3.0)}) == [
        "drive 2 is no faster than drive 1: 300.0 ps against 300.0 ps"]


@pytest.mark.parametrize("capacitance, failed", [(6.01, True), (5.99, False)])
def test_input_capacitance_just_past_the_drive_ratio_fails(capacitance, failed):
    faults = ladder.judge({2: ("A", 300.0, 3.0), 4: ("A", 200.0, capacitance)})
    assert bool(faults) == failed
    if failed:
        assert "input capacitance is 2.00x" in faults[0]


def test_families_group_and_order_the_drives():
    assert ladder.families(["gemel_maj3_4", "gemel_th22_1", "gemel_maj3_1", "gemel_maj3_2"]) == {
        "maj3": [(1, "gemel_maj3_1"), (2, "gemel_maj3_2"), (4, "gemel_maj3_4")],
        "th22": [(1, "gemel_th22_1")]}


# FROM A LIBERTY
def two_drives(tmp_path, scale):
    """gemel_maj3_1 of the maj3 case and a drive 2 with every delay times `scale` and its pin
    capacitance doubled, in one library."""
    first = good()
    second = copy.deepcopy(first)
    second["cell"] = "gemel_maj3_2"
    for arc in second["arcs"]:
        for edge in arc["tables"].values():
            edge["delay_ns"] = [[value * scale for value in row] for row in edge["delay_ns"]]
    for pin in second["pins"].values():
        for key in pin:
            pin[key] *= 2
    paths = []
    for result in (first, second):
        path = tmp_path / f"{result['cell']}.json"
        path.write_text(json.dumps(result))
        paths.append(path)
    return write_library(paths, tmp_path / "lib.lib")


def test_figures_against_a_hand_interpolation(tmp_path):
    liberty = two_drives(tmp_path, 0.8)
    result = good()
    loads, slews = result["loads_pf"], result["slews_ns"]
    # 40 fF lies between 23 and 59.8 fF; 0.1 ns between 0.0531 and 0.1225 ns
    u = (0.1 - slews[2]) / (slews[3] - slews[2])
    v = (0.04 - loads[4]) / (loads[5] - loads[4])
    means = {}
    for arc in result["arcs"]:
        value = 0.0
        for edge in ("rise", "fall"):
            rows = arc["tables"][edge]["delay_ns"]
            value += ((1 - u) * (1 - v) * rows[2][4] + u * (1 - v) * rows[3][4]
                      + (1 - u) * v * rows[2][5] + u * v * rows[3][5])
        means[arc["pin"]] = 500.0 * value
    pin = max(means, key=means.get)
    found = ladder.cell_figures(liberty, "gemel_maj3_1")
    assert found[0] == pin
    assert found[1] == pytest.approx(means[pin], rel=1e-3)
    # the Liberty's capacitance is the mean of the rise and fall figures
    largest = max(sum(p.values()) / 2 for p in result["pins"].values())
    assert found[2] == pytest.approx(1e3 * largest, rel=1e-3)


@pytest.mark.parametrize("scale, code", [(0.8, 0), (1.0, 1), (1.1, 1)])
def test_the_command_fails_a_drive_no_faster_than_the_one_below(tmp_path, scale, code):
    liberty = two_drives(tmp_path, scale)
    out = tmp_path / "ladder.md"
    assert ladder.main(["gemel_maj3_1", "gemel_maj3_2", "--lib", f"tt={liberty}",
                        "--out", str(out), "--pending", str(pending(tmp_path, []))]) == code
    assert "gemel_maj3_2" in out.read_text()


def test_a_missing_library_or_a_garbled_argument_fails(tmp_path):
    empty = ["--pending", str(pending(tmp_path, []))]
    assert ladder.main(["gemel_maj3_1", "--lib", f"tt={tmp_path / 'none.lib'}",
                        "--out", str(tmp_path / "l.md"), *empty]) == 1
    assert ladder.main(["gemel_maj3_1", "--lib", "tt", "--out", str(tmp_path / "l.md"),
                        *empty]) == 1
    liberty = two_drives(tmp_path, 0.8)
    assert ladder.main(["gemel_maj3_4", "--lib", f"tt={liberty}",
                        "--out", str(tmp_path / "l.md"), *empty]) == 1


# LISTED MISSES
@pytest.mark.parametrize("rows, code", [((), 1), (("miss:ladder_maj3",), 0),
                                        (("miss:ladder_th22",), 1)])
def test_a_failing_family_passes_only_when_pending_lists_it(tmp_path, rows, code):
    liberty = two_drives(tmp_path, 1.1)
    out = tmp_path / "ladder.md"
    assert ladder.main(["gemel_maj3_1", "gemel_maj3_2", "--lib", f"tt={liberty}", "--out",
                        str(out), "--pending", str(pending(tmp_path, rows))]) == code
    if code == 0:
        assert "listed miss (miss:ladder_maj3" in out.read_text()


def test_a_listed_miss_with_nothing_failing_under_it_fails(tmp_path):
    liberty = two_drives(tmp_path, 0.8)
    assert ladder.main(["gemel_maj3_1", "gemel_maj3_2", "--lib", f"tt={liberty}", "--out",
                        str(tmp_path / "l.md"), "--pending",
                        str(pending(tmp_path, ["miss:ladder_maj3"]))]) == 1


def test_a_missing_or_garbled_pending_list_fails(tmp_path):
    liberty = two_drives(tmp_path, 0.8)
    arguments = ["gemel_maj3_1", "gemel_maj3_2", "--lib", f"tt={liberty}", "--out",
                 str(tmp_path / "l.md"), "--pending"]
    assert ladder.main(arguments + [str(tmp_path / "none")]) == 1
    assert ladder.main(arguments + [str(pending(tmp_path, ["miss:ladder_"]))]) == 1
