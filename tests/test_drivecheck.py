import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gemel import drivecheck, topologies
from gemel.cdl import parse_cdl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "drivecheck"
CELLS = ["gemel_maj3_1", "gemel_maj3_2", "gemel_maj3_4", "gemel_th22_1", "gemel_th22_2",
         "gemel_th23_1", "gemel_th23_2", "gemel_dicelat_1"]
DICE = ("x0", "x1", "x2", "x3")


def run_case(name, inputs, storage=()):
    subckt = parse_cdl(CASES / f"{name}.cdl")[name]
    return drivecheck.check(subckt, inputs, storage, ("X",))


# DRAWN CELLS
@pytest.mark.parametrize("cell", CELLS)
def test_every_drawn_cell_passes(cell):
    result = drivecheck.check_cell(cell)
    assert result.passed, result.problems
    assert result.summary().endswith(", pass")


def test_stored_states_of_the_drawn_cells():
    counts = {cell: drivecheck.check_cell(cell) for cell in
              ("gemel_maj3_1", "gemel_th22_1", "gemel_th23_1", "gemel_dicelat_1")}
    # th22 holds two states at A != B, th23 at one or none of three, the latch while GATE is low
    assert {cell: (r.combinations, r.stored) for cell, r in counts.items()} == {
        "gemel_maj3_1": (8, 1 * 8), "gemel_th22_1": (4, 2 + 2 + 1 + 1),
        "gemel_th23_1": (8, 3 * 2 + 5), "gemel_dicelat_1": (4, 2 * 2 + 2)}


def test_command_line_passes_the_drawn_cells(capsys):
    assert drivecheck.main(CELLS) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "gemel_maj3_1: 8 input combinations, no storage node, pass"
    assert lines[-1] == "gemel_dicelat_1: 4 input combinations, 6 stored states, pass"
    assert len(lines) == len(CELLS)


# FLOATING AND FIGHTING NODES
def test_th23e_with_th23_hold_networks_leaves_zb_floating_while_en_is_low():
    result = run_case("th23e_floating", ("A", "B", "C", "EN"), ("Zb",))
    assert not result.passed
    assert "Zb floating at A=1 B=1 C=0 EN=0, state Zb=1" in result.problems   # X = 0 at DATA
    assert "Zb floating at A=0 B=0 C=0 EN=0, state Zb=0" in result.problems   # X = 1 at NULL
    assert all(problem.startswith("Zb floating") and "EN=0" in problem
               for problem in result.problems)


def test_th23e_with_en_in_its_hold_networks_passes():
    result = run_case("th23e", ("A", "B", "C", "EN"), ("Zb",))
    assert result.passed, result.problems


def test_cr7_write_stacks_on_every_dice_node_leave_no_stored_state():
    result = run_case("dicec22_cr7", ("A", "B"), DICE)
    assert not result.passed
    assert [problem.split(":")[0] for problem in result.problems] == [
        "no stored state at A=0 B=0", "no stored state at A=1 B=1"]


def test_dicec22_writing_one_parity_passes():
    result = run_case("dicec22", ("A", "B"), DICE)
    assert result.passed, result.problems
    assert result.stored == 2 + 2 + 1 + 1


def test_storage_node_pulled_both_ways_leaves_no_stored_state():
    result = run_case("th22_both_ways", ("A", "B"), ("y",))
    assert [problem.split(":")[0] for problem in result.problems] == [
        "no stored state at A=1 B=0"]


def test_combinational_node_pulled_both_ways_fails():
    result = run_case("maj3_both_ways", ("A", "B", "C"))
    assert result.problems == ["X undecided (hangs on y) at A=0 B=0 C=1",
                               "y pulled both ways at A=0 B=0 C=1"]


def test_floating_combinational_node_fails_but_series_nodes_are_not_judged():
    result = run_case("maj3_floating", ("A", "B", "C"))
    assert [p for p in result.problems if p.startswith("y ")] == [
        "y floating at A=0 B=1 C=1", "y floating at A=1 B=0 C=1"]
    assert not any(p.startswith(("n1 ", "n2 ", "p1 ", "p2 ")) for p in result.problems)


def test_storage_node_missing_from_the_storage_list_is_undecided():
    result = run_case("th23e", ("A", "B", "C", "EN"))
    assert not result.passed
    assert any(p.startswith("Zb undecided (hangs on X)") for p in result.problems)


def test_patched_latch_with_a_cut_interlock_floats_x2(tmp_path):
    copy = patched_copy(tmp_path)
    result = drivecheck.check_cell("gemel_dicelat_1", copy / "cells")
    assert result.problems == [f"x2 floating at D={d} GATE=0, state x0=0 x1=1 x2=0 x3=1"
                               for d in (0, 1)]


# NETLISTS THE SWITCH MODEL CANNOT TAKE
def test_unknown_device_fails():
    result = run_case("maj3_unknown_device", ("A", "B", "C"))
    assert not result.passed and result.combinations == 0
    assert result.problems[0].startswith("device MPX: sky130_fd_pr__pfet_01v8 is not a switch")


def test_unconnected_gate_fails():
    result = run_case("maj3_unconnected_gate", ("A", "B", "C"))
    assert result.problems == ["device MNX: gate net yb is driven by nothing "
                               "(no input, rail or diffusion)"]


def test_input_on_a_diffusion_and_storage_nodes_off_the_netlist_fail():
    subckt = parse_cdl(CASES / "th23e.cdl")["th23e"]
    result = drivecheck.check(subckt, ("A", "B", "C", "EN", "Zb"), (), ("X",))
    assert "device MNEN: input pin Zb on a diffusion; the switch model takes inputs on gates " \
           "only" in result.problems
    result = drivecheck.check(subckt, ("A", "B", "C", "EN"), ("Z",), ("X",))
    assert result.problems == ["storage node Z is on no diffusion of th23e"]


def test_missing_or_garbled_cdl_fails(tmp_path, capsys):
    result = drivecheck.check_cell("gemel_maj3_1", tmp_path)
    assert not result.passed and "no such file" in result.problems[0]
    garbled = (ROOT / "cells" / "maj3.cdl").read_text().replace("W=0.42 L=0.15", "W=0.42", 1)
    (tmp_path / "maj3.cdl").write_text(garbled)
    assert "no L= parameter" in drivecheck.check_cell("gemel_maj3_1", tmp_path).problems[0]
    assert drivecheck.main(["gemel_maj3_1", "--cdl-dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == (
        "gemel_maj3_1: 0 input combinations, no storage node, FAIL (1 problem)")


def test_unknown_cell_and_missing_storage_list_fail(monkeypatch):
    assert drivecheck.check_cell("gemel_maj3_3").problems == [
        f"no .SUBCKT gemel_maj3_3 in {ROOT / 'cells' / 'maj3.cdl'}"]
    assert not drivecheck.check_cell("gemel_nokit_1").passed
    monkeypatch.delattr(topologies.load("th22"), "STORAGE")
    assert drivecheck.check_cell("gemel_th22_1").problems == [
        "no STORAGE in the topology table of th22"]


# CUT-INTERLOCK FAULT
def patched_copy(tmp_path):
    copy = tmp_path / "project"
    for tree in ("gemel", "cells"):
        shutil.copytree(ROOT / tree, copy / tree,
                        ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    patch = ROOT / "tests" / "faults" / "dicelat_cut_interlock.patch"
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                   check=True, capture_output=True, text=True)
    return copy


def test_patched_latch_still_builds_its_gds(tmp_path):
    """The drive check is not part of the GDS build, so the cut fault builds and is left to its
    seu bench."""
    copy = patched_copy(tmp_path)
    gds = tmp_path / "gemel_dicelat_1.gds"
    script = ("import sys, gemel, gemel.pcell as pcell; print(gemel.__file__); "
              "pcell.write_gds('gemel_dicelat_1', sys.argv[1])")
    run = subprocess.run([sys.executable, "-c", script, str(gds)], cwd=tmp_path,
                         env=dict(os.environ, PYTHONPATH=str(copy)),
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert Path(run.stdout.strip()) == copy / "gemel" / "__init__.py"
    assert gds.stat().st_size > 0
