import json

import pytest

from gemel import kitref
from gemel.liberty import library_text, write_library
from gemel.liberty_reader import LibertyError, read_library
from cases.results import DICELAT, TH22, dicelat, th22

INDEX_1 = [0.05, 0.1, 0.2]
INDEX_2 = [0.005, 0.02]
ROWS = [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]


def test_interpolation_against_hand_figures():
    assert kitref.interpolate(INDEX_1, INDEX_2, ROWS, 0.1, 0.005) == pytest.approx(3.0)
    # halfway in both: the mean of the four corners
    assert kitref.interpolate(INDEX_1, INDEX_2, ROWS, 0.15, 0.0125) == pytest.approx(4.5)
    assert kitref.interpolate(INDEX_1, INDEX_2, ROWS, 0.2, 0.02) == pytest.approx(6.0)
    assert kitref.interpolate(INDEX_1, INDEX_2, ROWS, 0.075, 0.02) == pytest.approx(3.0)


def test_point_outside_the_table_fails():
    with pytest.raises(kitref.KitrefError, match="outside"):
        kitref.interpolate(INDEX_1, INDEX_2, ROWS, 0.25, 0.01)
    with pytest.raises(kitref.KitrefError, match="outside"):
        kitref.interpolate(INDEX_1, INDEX_2, ROWS, 0.1, 0.001)


def test_fifteen_percent_passes_and_just_past_fails():
    table = {"A": {"rise": 200.0, "fall": 400.0}}
    rows = kitref.compare({"A": {"rise": 229.9, "fall": 400.0}}, table, True)
    assert all(row[6] for row in rows)
    rows = kitref.compare({"A": {"rise": 230.1, "fall": 400.0}}, table, True)
    assert rows[0][:2] == ("A", "rise") and not rows[0][6]


def test_swapped_edges_fail():
    table = {"A": {"rise": 214.6, "fall": 409.7}}
    rows = kitref.compare({"A": {"rise": 409.7, "fall": 214.6}}, table, True)
    assert not any(row[6] for row in rows)


def test_worst_first_in_both_orders():
    table = {"A": {"rise": 100.0, "fall": 100.0}}
    assert kitref.compare({"A": {"rise": 105.0, "fall": 90.0}}, table, True)[0][1] == "fall"
    assert kitref.compare({"A": {"rise": 90.0, "fall": 105.0}}, table, True)[0][1] == "rise"


def test_missing_measurement_fails():
    with pytest.raises(kitref.KitrefError, match="no measured fall of A"):
        kitref.compare({"A": {"rise": 100.0}}, {"A": {"rise": 100.0, "fall": 100.0}}, True)
    with pytest.raises(kitref.KitrefError, match="printed no b_rise_ps"):
        kitref.measured_delays({"a_rise_ps": 1.0, "a_fall_ps": 2.0}, "", ["A", "B"])


def test_energy_less_the_load_against_hand_figures():
    # 2 x 30 fJ a transition, less 0.01 pF x 1.8 V x 1.8 V = 32.4 fJ
    energy = kitref.measured_energy({"a_energy_fj": 30.0}, "", ["A"], 1.8, 0.01)
    assert energy["A"]["energy"] == pytest.approx(27.6)


def test_kitcmp_output_is_parsed_strictly():
    assert kitref.parse_figures("tpd_ps = 327.1\ndelay_ratio = 0.98\n") == {
        "tpd_ps": 327.1, "delay_ratio": 0.98}
    for garbled in ("", "tpd_ps 327.1", "tpd_ps = fast"):
        with pytest.raises(kitref.KitrefError):
            kitref.parse_figures(garbled)


def test_missing_and_garbled_liberty_fail(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        kitref.table_delays_ps(tmp_path / "none.lib", "nokit_cell", "X", ["A"], 0.1, 0.01)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library (nokit) {\n cell ("nokit_cell") {\n pin (X) {\n')
    with pytest.raises(LibertyError, match="not closed"):
        kitref.table_delays_ps(garbled, "nokit_cell", "X", ["A"], 0.1, 0.01)
    empty = tmp_path / "empty.lib"
    empty.write_text('library (nokit) {\n cell ("nokit_cell") {\n pin (X) { }\n }\n}\n')
    with pytest.raises(LibertyError, match="0 groups timing"):
        kitref.table_delays_ps(empty, "nokit_cell", "X", ["A"], 0.1, 0.01)


def test_th22_is_read_against_its_own_liberty_and_the_kit_maj3_against_the_kit(
        monkeypatch, tmp_path):
    write_library([TH22], tmp_path / "gemel_tt.lib")
    figures = {f"{prefix}{pin}_{edge}_ps": 100.0 for prefix, pins in (("", "ab"),
                                                                      ("maj3_1_kit_", "abc"))
               for pin in pins for edge in ("rise", "fall")}
    figures.update({f"{prefix}{pin}_energy_fj": 20.0 for prefix, pins in (("", "ab"),
                                                                          ("maj3_1_kit_", "abc"))
                    for pin in pins})
    monkeypatch.setattr(kitref, "run_kitcmp", lambda cell, corner, netlists, folder: figures)
    sections = kitref.report("gemel_th22_1", ["tt"], tmp_path, tmp_path, tmp_path / "runs")
    (kit_title, kit_rows), (own_title, own_rows) = sections
    assert kit_title.startswith("sky130_fd_sc_hd__maj3_1 at tt")
    assert {row[0] for row in kit_rows} == {"A", "B", "C"}
    assert own_title == "gemel_th22_1 at tt, 10 fF, against gemel_tt.lib"
    assert {row[0] for row in own_rows} == {"A", "B"}
    # 0.1 ns and 10 fF lie between slews 2 and 3 and between loads 3 and 4
    table = th22()["arcs"][0]["tables"]["rise"]["delay_ns"]
    around = [table[i][j] * 1e3 for i in (2, 3) for j in (3, 4)]
    rise_a = next(row for row in own_rows if row[:2] == ("A", "rise"))
    assert min(around) < rise_a[3] < max(around)


def test_dicelat_is_read_against_its_own_liberty_and_the_kit_latch_against_the_kit(
        monkeypatch, tmp_path):
    write_library([DICELAT], tmp_path / "gemel_tt.lib")
    monkeypatch.setattr(kitref, "run_kitcmp",
                        lambda cell, corner, netlists, folder: dicelat_figures())
    sections = kitref.report("gemel_dicelat_1", ["tt"], tmp_path, tmp_path, tmp_path / "runs")
    (kit_title, kit_rows), (own_title, own_rows) = sections
    assert kit_title.startswith("sky130_fd_sc_hd__dlxtp_1 at tt")
    assert own_title == "gemel_dicelat_1 at tt, 10 fF, against gemel_tt.lib"
    timing = {(pin, figure) for pin in ("D", "GATE") for figure in ("rise", "fall", "energy")}
    assert {row[:2] for row in kit_rows} == timing
    assert {row[:2] for row in own_rows} == timing | {("D", "capacitance")}
    # the table's energy of GATE holds its own two rises besides the output's rise and fall
    result = dicelat()
    arc = next(arc for arc in result["arcs"] if arc["pin"] == "GATE")
    own = result["input_power"]["GATE"]["rise"]
    energy = next(row for row in own_rows if row[:2] == ("GATE", "energy"))[3]
    around = [(arc["tables"]["rise"]["energy_pj"][i][j] + arc["tables"]["fall"]["energy_pj"][i][j]
               + 2 * own[i]) * 1e3 for i in (2, 3) for j in (3, 4)]
    assert min(around) < energy < max(around)


def test_a_drive_is_read_at_its_own_load_too_and_its_tagged_figures_are_taken(
        monkeypatch, tmp_path):
    result = th22()
    result["cell"] = "gemel_th22_2"
    case = tmp_path / "th22_2.json"
    case.write_text(json.dumps(result))
    write_library([case], tmp_path / "gemel_tt.lib")
    figures = {}
    for tag, kit, rise in (("", "maj3_1", 100.0), ("_20ff", "maj3_2", 300.0)):
        for prefix, pins in (("", "ab"), (f"{kit}_kit_", "abc")):
            for pin in pins:
                figures.update({f"{prefix}{pin}_{edge}{tag}_ps": rise for edge in ("rise", "fall")})
                figures[f"{prefix}{pin}_energy{tag}_fj"] = 20.0
    monkeypatch.setattr(kitref, "run_kitcmp", lambda cell, corner, netlists, folder: figures)
    sections = kitref.report("gemel_th22_2", ["tt"], tmp_path, tmp_path, tmp_path / "runs")
    titles = [title for title, _ in sections]
    assert titles[2].startswith("sky130_fd_sc_hd__maj3_2 at tt, 20 fF")
    assert titles[3] == "gemel_th22_2 at tt, 20 fF, against gemel_tt.lib"
    own_rows = sections[3][1]
    rise_a = next(row for row in own_rows if row[:2] == ("A", "rise"))
    assert rise_a[2] == 300.0
    # 0.1 ns and 20 fF lie between slews 2 and 3 and between loads 3 and 4
    table = result["arcs"][0]["tables"]["rise"]["delay_ns"]
    around = [table[i][j] * 1e3 for i in (2, 3) for j in (3, 4)]
    assert min(around) < rise_a[3] < max(around)
    del figures["a_rise_20ff_ps"]
    with pytest.raises(kitref.KitrefError, match="a_rise_20ff_ps"):
        kitref.report("gemel_th22_2", ["tt"], tmp_path, tmp_path, tmp_path / "runs")


def dicelat_figures(d_cap_ff=10.0):
    figures = {f"{prefix}{pin}_{edge}_ps": 200.0 for prefix in ("", "dlxtp_1_kit_")
               for pin in ("d", "gate") for edge in ("rise", "fall")}
    figures.update({f"{prefix}{pin}_energy_fj": 20.0 for prefix in ("", "dlxtp_1_kit_")
                    for pin in ("d", "gate")})
    if d_cap_ff is not None:
        figures["d_cap_ff"] = d_cap_ff
    return figures


# D CAPACITANCE
@pytest.mark.parametrize("liberty_ff, passed", [
    (22.99, True), (23.01, False), (17.01, True), (16.99, False)])
def test_capacitance_within_fifteen_percent_of_the_bench_either_side(liberty_ff, passed):
    row = kitref.compare_capacitance("D", 20.0, liberty_ff)
    assert row[:4] == ("D", "capacitance", 20.0, liberty_ff)
    assert row[4] == pytest.approx(100.0 * (liberty_ff - 20.0) / 20.0)
    assert row[5] is True and row[6] is passed


def test_capacitance_of_the_bench_zero_or_garbled_fails():
    for measured in (0.0, float("nan")):
        with pytest.raises(kitref.KitrefError, match="capacitance of D"):
            kitref.compare_capacitance("D", measured, 20.0)


def test_liberty_capacitance_is_the_mean_of_rise_and_fall_in_ff(tmp_path):
    write_library([DICELAT], tmp_path / "gemel_tt.lib")
    pin = dicelat()["pins"]["D"]
    expected = 0.5 * (pin["rise_capacitance_pf"] + pin["fall_capacitance_pf"]) * 1e3
    assert kitref.liberty_capacitance_ff(tmp_path / "gemel_tt.lib", "gemel_dicelat_1",
                                         "D") == pytest.approx(expected, rel=1e-6)


LIBERTY = """library (nokit) {
    capacitive_load_unit (1, "UNIT");
    cell ("nokit_latch") {
        pin ("D") {
            direction : "input";
            CAPACITANCE
        }
    }
}
"""


@pytest.mark.parametrize("unit, capacitance, ff", [
    ("pf", "capacitance : 0.0123;", 12.3), ("ff", "capacitance : 12.3;", 12.3)])
def test_liberty_capacitance_follows_the_load_unit(tmp_path, unit, capacitance, ff):
    path = tmp_path / "nokit.lib"
    path.write_text(LIBERTY.replace("UNIT", unit).replace("CAPACITANCE", capacitance))
    assert kitref.liberty_capacitance_ff(path, "nokit_latch", "D") == pytest.approx(ff)


@pytest.mark.parametrize("unit, capacitance, pin, error, message", [
    ("pf", "capacitance : 0.0123;", "GATE", LibertyError, "0 groups pin GATE"),
    ("pf", "", "D", kitref.KitrefError, "has no capacitance"),
    ("pf", "capacitance : small;", "D", kitref.KitrefError, "is 'small'"),
    ("pf", "capacitance : 0;", "D", kitref.KitrefError, "is 0"),
    ("kohm", "capacitance : 0.0123;", "D", kitref.KitrefError, "no capacitive_load_unit"),
])
def test_missing_liberty_pin_or_garbled_capacitance_fails(tmp_path, unit, capacitance, pin,
                                                          error, message):
    path = tmp_path / "nokit.lib"
    path.write_text(LIBERTY.replace("UNIT", unit).replace("CAPACITANCE", capacitance))
    with pytest.raises(error, match=message):
        kitref.liberty_capacitance_ff(path, "nokit_latch", pin)


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(kitref.KitrefError, match="cannot read"):
        kitref.liberty_capacitance_ff(tmp_path / "none.lib", "nokit_latch", "D")


def test_missing_d_capacitance_from_kitcmp_fails(monkeypatch, tmp_path):
    write_library([DICELAT], tmp_path / "gemel_tt.lib")
    monkeypatch.setattr(kitref, "run_kitcmp",
                        lambda cell, corner, netlists, folder: dicelat_figures(None))
    with pytest.raises(kitref.KitrefError, match="printed no d_cap_ff"):
        kitref.report("gemel_dicelat_1", ["tt"], tmp_path, tmp_path, tmp_path / "runs")


def test_capacitance_past_fifteen_percent_fails_with_both_numbers(monkeypatch, tmp_path,
                                                                  capsys):
    write_library([DICELAT], tmp_path / "gemel_tt.lib")
    pin = dicelat()["pins"]["D"]
    liberty_ff = 0.5 * (pin["rise_capacitance_pf"] + pin["fall_capacitance_pf"]) * 1e3
    monkeypatch.setattr(kitref, "run_kitcmp",
                        lambda cell, corner, netlists, folder: dicelat_figures(2.0 * liberty_ff))
    out = tmp_path / "kitref.md"
    assert kitref.main(["gemel_dicelat_1", "--corners", "tt", "--netlists", str(tmp_path),
                        "--views", str(tmp_path), "--runs", str(tmp_path / "runs"),
                        "--out", str(out)]) == 1
    said = capsys.readouterr().err
    assert (f"gemel_tt.lib: D capacitance: kitcmp {2.0 * liberty_ff:.4g}, "
            f"Liberty {liberty_ff:.4g} (-50.0 %)") in said
    assert "| D | capacitance |" in out.read_text()


def test_own_energy_of_an_edge_arc_is_two_rises():
    cell = read_library(library_text([DICELAT])).find("cell", "gemel_dicelat_1")
    slews = dicelat()["slews_ns"]
    own = dicelat()["input_power"]["GATE"]
    assert kitref.own_energy_fj(cell, "GATE", "rising_edge", slews[3]) == pytest.approx(
        2 * own["rise"][3] * 1e3)
    assert kitref.own_energy_fj(cell, "GATE", "combinational", slews[3]) == pytest.approx(
        (own["rise"][3] + own["fall"][3]) * 1e3)


def test_one_dimensional_interpolation_inside_its_index_only():
    assert kitref.interpolate_line([0.1, 0.3], [1.0, 3.0], 0.2) == pytest.approx(2.0)
    with pytest.raises(kitref.KitrefError, match="outside the index"):
        kitref.interpolate_line([0.1, 0.3], [1.0, 3.0], 0.31)
