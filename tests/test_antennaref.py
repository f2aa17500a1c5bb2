from pathlib import Path

import pytest

from gemel import antennaref

ROOT = Path(__file__).resolve().parents[1]
CELL = "gemel_nand2_1"

# A NAND2 driving an inverter: A and B each gate one nfet and one pfet of W 0.42 (0.126 um2),
# X is the drain of one nfet and one pfet (0.17225 + 0.265 um2).
NETLIST = """\
* gemel_nand2_1 in the form Magic extracts
.subckt gemel_nand2_1 A B VGND VNB VPB VPWR X
X0 y A m VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X1 m B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X2 y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.1092 ps=1.36 w=0.42 l=0.15
X3 VPWR B y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.0588 ps=0.7
+ w=0.42 l=0.15
X4 X y VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.097 ps=0.975 w=0.65 l=0.15
X5 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
Cw0 A B 1.7e-16
Cw1 X VGND 2.1e-16
.ends gemel_nand2_1
"""

GOOD = {"A": ("INPUT", 0.126, None), "B": ("INPUT", 0.126, None),
        "X": ("OUTPUT", None, 0.43725)}


def lef_text(pins, cell=CELL):
    """A MACRO of the given signal pins, {name: (direction, gate, diffusion)}, with its rails."""
    lines = ["VERSION 5.7 ;", f"MACRO {cell}", "  CLASS CORE ;"]
    for name, (direction, gate, diffusion) in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
        lines += [f"    ANTENNAGATEAREA {gate:.6f} ;"] if gate is not None else []
        lines += [f"    ANTENNADIFFAREA {diffusion:.6f} ;"] if diffusion is not None else []
        lines += ["    PORT", "      LAYER li1 ;", "        RECT 0.1 0.1 0.2 0.2 ;", "    END",
                  f"  END {name}"]
    for name, use in (("VGND", "GROUND"), ("VPWR", "POWER")):
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;", f"  END {name}"]
    lines += [f"END {cell}", "END LIBRARY", ""]
    return "\n".join(lines)


def run(tmp_path, monkeypatch, pins=GOOD, netlist=NETLIST, extra=()):
    monkeypatch.setattr(antennaref, "commit", lambda: "0000000")
    for folder, suffix, text in (("lef", "lef", lef_text(pins)), ("extracted", "spice", netlist)):
        (tmp_path / folder).mkdir(exist_ok=True)
        (tmp_path / folder / f"{CELL}.{suffix}").write_text(text)
    return antennaref.main([CELL, "--lef-dir", str(tmp_path / "lef"), "--extracted-dir",
                            str(tmp_path / "extracted"), "--out", str(tmp_path / "report.md"),
                            *extra])


def test_hand_written_cell_passes(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch) == 0
    report = (tmp_path / "report.md").read_text()
    assert "commit 0000000" in report
    assert "| X | diffusion | 0.437250 | 0.437250 | +0.00 % | pass |" in report


def test_gemel_maj3_1_gate_areas_from_the_schematic():
    # cells/maj3.cdl: A and B each gate two nfets and two pfets, C one of each, all W 0.42 L 0.15
    ports, devices = antennaref.read_subckt(ROOT / "cells" / "maj3.cdl", "gemel_maj3_1")
    assert antennaref.gate_area(devices, "A") == pytest.approx(0.42 * 0.15 * 4)
    assert antennaref.gate_area(devices, "A") == pytest.approx(0.252)
    assert antennaref.gate_area(devices, "C") == pytest.approx(0.126)
    assert antennaref.gate_area(devices, "X") == 0.0


@pytest.mark.parametrize("area, status", [(0.127250, 0), (0.127270, 1)])
def test_one_percent_passes_and_just_past_fails(tmp_path, monkeypatch, area, status):
    # 0.126 um2 + 1 % is 0.12726: +0.99 % passes, +1.02 % fails
    pins = dict(GOOD, B=("INPUT", area, None))
    assert run(tmp_path, monkeypatch, pins) == status


def test_just_past_one_percent_of_the_output_diffusion_fails(tmp_path, monkeypatch):
    pins = dict(GOOD, X=("OUTPUT", None, 0.43725 * 0.989))
    assert run(tmp_path, monkeypatch, pins) == 1
    pins = dict(GOOD, X=("OUTPUT", None, 0.43725 * 0.991))
    assert run(tmp_path, monkeypatch, pins) == 0


def test_twice_the_netlist_fails(tmp_path, monkeypatch):
    assert run(tmp_path, monkeypatch, dict(GOOD, A=("INPUT", 0.252, None))) == 1
    assert "| A | gate | 0.252000 | 0.126000 | +100.00 % | FAIL |" in (
        tmp_path / "report.md").read_text()


@pytest.mark.parametrize("order", ["AB", "BA"])
def test_worst_of_two_pins_in_either_order(tmp_path, monkeypatch, capsys, order):
    errors = {"A": 0.005, "B": 0.02}
    pins = {name: ("INPUT", 0.126 * (1 + errors[name]), None) for name in order}
    pins["X"] = GOOD["X"]
    assert run(tmp_path, monkeypatch, pins) == 1
    assert "the most the gate of B at +2.00 %" in capsys.readouterr().err
    rows = antennaref.compare(CELL, tmp_path / "lef" / f"{CELL}.lef",
                              tmp_path / "extracted" / f"{CELL}.spice")
    assert antennaref.worst(rows).pin == "B"
    assert [row.passed for row in rows if row.pin in "AB"] == [name == "A" for name in order]


def test_output_gate_without_a_lef_figure_fails(tmp_path, monkeypatch):
    # B becomes an inner net and X drives the gate of X1
    netlist = NETLIST.replace(" A B VGND VNB", " A VGND VNB").replace("X1 m B", "X1 m X")
    pins = {name: GOOD[name] for name in "AX"}
    assert run(tmp_path, monkeypatch, pins, netlist) == 1
    assert "| X | gate | none | 0.063000 | -100.00 % | FAIL |" in (
        tmp_path / "report.md").read_text()


def test_output_diffusion_shared_with_another_gate_is_refused(tmp_path, monkeypatch, capsys):
    netlist = NETLIST.replace("Cw0", "X6 X B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 "
                                     "as=0.097 ps=0.975 w=0.65 l=0.15\nCw0")
    assert run(tmp_path, monkeypatch, netlist=netlist) == 2
    assert "X has diffusions of X4 X6" in capsys.readouterr().err


def finger_netlist():
    """The output stage in two fingers whose shared X diffusion Magic splits: 0.0455 um2 of n
    and 0.07 um2 of p each, beside their outer VGND and VPWR diffusions."""
    fingers = ("X4 X y VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0455 pd=0.465 as=0.17225 ps=1.83 "
               "w=0.65 l=0.15\n"
               "X6 VGND y X VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.0455 ps=0.465 "
               "w=0.65 l=0.15\n"
               "X5 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.07 pd=0.64 as=0.265 ps=2.53 "
               "w=1 l=0.15\n"
               "X7 VPWR y X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.07 ps=0.64 "
               "w=1 l=0.15\n")
    lines = [line for line in NETLIST.splitlines(keepends=True)
             if not line.startswith(("X4 ", "X5 "))]
    return "".join(lines).replace("Cw0", fingers + "Cw0")


@pytest.mark.parametrize("lef_area, code", [(0.231, 0), (0.2333, 0), (0.2334, 1), (0.1155, 1),
                                            (0.462, 1)])
def test_fingers_of_one_output_stage_are_summed(tmp_path, monkeypatch, lef_area, code):
    # 2 x 0.0455 + 2 x 0.07 = 0.231 um2; half or twice of it fails
    pins = dict(GOOD, X=("OUTPUT", None, lef_area))
    assert run(tmp_path, monkeypatch, pins, finger_netlist()) == code


def test_shared_input_diffusion_is_recorded(tmp_path, monkeypatch):
    netlist = NETLIST.replace("X1 m B VGND", "X1 m B A").replace("Cw0", (
        "X6 y VGND A VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=0.15\nCw0"))
    pins = dict(GOOD, A=("INPUT", 0.126, 0.2567))
    assert run(tmp_path, monkeypatch, pins, netlist) == 0
    assert "| A | diffusion | 0.256700 | not compared |  | recorded |" in (
        tmp_path / "report.md").read_text()


def test_kit_figures_beside_ours(tmp_path, monkeypatch):
    kit = tmp_path / "nokit.lef"
    kit.write_text(lef_text({"A": ("INPUT", 0.252, None), "B": ("INPUT", 0.252, None),
                             "X": ("OUTPUT", None, 0.60225)}, "nokit_nand2_1"))
    assert run(tmp_path, monkeypatch, extra=("--kit-lef", str(kit), "--kit-cell",
                                             "nokit_nand2_1")) == 0
    report = (tmp_path / "report.md").read_text()
    assert "| pin | figure | LEF | extraction | nokit_nand2_1 | difference | result |" in report
    assert "| A | gate | 0.126000 | 0.126000 | 0.252000 | +0.00 % | pass |" in report
    assert "| X | diffusion | 0.437250 | 0.437250 | 0.602250 | +0.00 % | pass |" in report

    kit.write_text(lef_text({"A": ("INPUT", 0.252, None), "X": ("OUTPUT", None, 0.6)},
                            "nokit_nand2_1"))
    assert run(tmp_path, monkeypatch, extra=("--kit-lef", str(kit), "--kit-cell",
                                             "nokit_nand2_1")) == 2
    assert run(tmp_path, monkeypatch, extra=("--kit-lef", str(kit), "--kit-cell",
                                             "nokit_maj3_1")) == 2


def test_missing_files_cannot_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(antennaref, "commit", lambda: "0000000")
    assert antennaref.main([CELL, "--lef-dir", str(tmp_path), "--extracted-dir",
                            str(tmp_path), "--out", str(tmp_path / "report.md")]) == 2
    assert "cannot read" in capsys.readouterr().err
    (tmp_path / f"{CELL}.lef").write_text(lef_text(GOOD))
    assert antennaref.main([CELL, "--lef-dir", str(tmp_path), "--extracted-dir",
                            str(tmp_path), "--out", str(tmp_path / "report.md")]) == 2
    assert f"{CELL}.spice" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("pins, netlist, message", [
    (dict(GOOD, B=("INPUT", None, None)), NETLIST, "B has no ANTENNAGATEAREA"),
    (dict(GOOD, X=("OUTPUT", None, None)), NETLIST, "X has no ANTENNADIFFAREA"),
    (dict(GOOD, X=("OUTPUT", 0.1, 0.43725)), NETLIST, "X is on no device gate"),
    (GOOD, NETLIST.replace("X1 m B VGND VNB", "X1 m B VGND"), "X1: 4 of the 5 fields"),
    (GOOD, NETLIST.replace("w=0.65", "w=0.65u"), "w=0.65u is not a plain number"),
    (GOOD, NETLIST.replace("Cw0", "R0 A B 10\nCw0"), "element R0 is not accepted"),
    (GOOD, NETLIST.replace("Cw0 A B 1.7e-16", "Cw0 A B"), "capacitor Cw0"),
    (GOOD, NETLIST.replace("ad=0.1092 pd=1.36 as=0.0567", "ad=0.1092 pd=1.36 as=small"),
     "as=small is not a plain number"),
    (GOOD, NETLIST.replace(" w=1 ", " "), "X5: no W= parameter"),
    (GOOD, NETLIST.replace(" l=0.15\nX5", "\nX5"), "X4: no L= parameter"),
    (GOOD, NETLIST.replace(CELL, "gemel_nor2_1"), f"no .subckt {CELL}"),
    (GOOD, NETLIST.replace(" X\n", " Y\n", 1), "X is not a port"),
])
def test_cannot_run(tmp_path, monkeypatch, capsys, pins, netlist, message):
    assert run(tmp_path, monkeypatch, pins, netlist) == 2
    assert message in capsys.readouterr().err


def test_cell_missing_from_the_lef_cannot_run(tmp_path):
    (tmp_path / "other.lef").write_text(lef_text(GOOD, "gemel_nor2_1"))
    with pytest.raises(antennaref.AntennarefError, match=f"no MACRO {CELL}"):
        antennaref.read_macro(tmp_path / "other.lef", CELL)
