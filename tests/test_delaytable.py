import shutil
from pathlib import Path

import pytest

from gemel import delaytable

CASES = Path(__file__).parent / "cases" / "delaytable"
BENCH = "kitcmp_th22_1"


def run_folder(tmp_path, logs, report=True):
    """A sign-off run folder holding one command.log for each corner named in `logs`."""
    if report:
        shutil.copy(CASES / "report.json", tmp_path / "report.json")
    for corner, log in logs.items():
        folder = tmp_path / "spec" / BENCH / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / log, folder / "command.log")
    return tmp_path


def table_of(run, config="library.toml"):
    path = CASES / config
    return delaytable.rows(delaytable.read_config(path), path, run)


@pytest.mark.parametrize("log, pin", [("a_slower.txt", "A"), ("b_slower.txt", "B")])
def test_slowest_input_in_both_orders(tmp_path, log, pin):
    table, verdict = table_of(run_folder(tmp_path, {"tt": log, "ss": log}))
    assert verdict == "OPEN"
    assert [row["cell"] for row in table] == ["gemel_th22_1"]
    for corner in ("tt", "ss"):
        assert table[0][corner]["input"] == pin
        assert table[0][corner]["tpd"] == pytest.approx(400.0)


def test_ratio_is_ours_over_the_kits(tmp_path, capsys):
    run = run_folder(tmp_path, {"tt": "a_slower.txt", "ss": "b_slower.txt"})
    table, _ = table_of(run)
    assert table[0]["tt"]["ratio"] == pytest.approx({"maj3_1": 0.8, "dlxtp_1": 0.5})
    assert delaytable.main([str(CASES / "library.toml"), "--run", str(run)]) == 0
    row = capsys.readouterr().out.splitlines()[-1]
    assert row == ("| gemel_th22_1 | A | 400.0 | B | 400.0 | 500.0 | 500.0 | 800.0 | 800.0 "
                   "| 0.800 | 0.800 | 0.500 | 0.500 |")


@pytest.mark.parametrize("logs, config, says", [
    ({"tt": "a_slower.txt", "ss": "no_kit.txt"}, "library.toml", "no maj3_1_kit_tpd_ps"),
    ({"tt": "a_slower.txt", "ss": "a_slower.txt"}, "no_bench.toml", "gemel_maj3_1 needs"),
    ({"tt": "garbled.txt", "ss": "a_slower.txt"}, "library.toml", "garbled line"),
    ({"tt": "a_slower.txt"}, "library.toml", "ss/command.log"),
    ({"tt": "tpd_disagrees.txt", "ss": "a_slower.txt"}, "library.toml", "slowest input A"),
])
def test_missing_or_garbled_figures_fail(tmp_path, capsys, logs, config, says):
    run = run_folder(tmp_path, logs)
    with pytest.raises(delaytable.DelayTableError, match=says):
        table_of(run, config)
    assert delaytable.main([str(CASES / config), "--run", str(run)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert says in printed.err


def test_missing_report_fails(tmp_path):
    run = run_folder(tmp_path, {"tt": "a_slower.txt", "ss": "a_slower.txt"}, report=False)
    with pytest.raises(delaytable.DelayTableError, match="no sign-off report"):
        table_of(run)
