import math

import numpy as np
import pytest

from gemel import kitcmp, logic
from gemel.characterize import measure
from gemel.characterize.combinational import Waves

NETLIST = """* nokit
.subckt nokit_maj3 A B C VGND VNB VPB VPWR X
.ends
"""


def test_slowest_input_in_both_orders():
    assert kitcmp.slowest_input({"A": {"rise": 200, "fall": 400},
                                 "B": {"rise": 220, "fall": 410}}) == ("B", 315)
    assert kitcmp.slowest_input({"A": {"rise": 220, "fall": 410},
                                 "B": {"rise": 200, "fall": 400}}) == ("A", 315)
    with pytest.raises(kitcmp.KitcmpError):
        kitcmp.slowest_input({})


def test_instance_keeps_the_port_order_and_its_own_supply(tmp_path):
    netlist = tmp_path / "nokit.spice"
    netlist.write_text(NETLIST)
    line = kitcmp.instance("XG", "nokit_maj3", netlist, "g", ("A", "B", "C"))
    assert line == "XG A B C 0 0 vpwr_g vpwr_g x_g nokit_maj3"


def maj3_figures():
    """A maj3 bench's figures, ours (g) and the kit's twin (k), and the kit latch's."""
    found = {
        "g": {"A": {"rise": 200.0, "fall": 400.0, "rise_energy_fj": 40.0, "fall_energy_fj": 20.0}},
        "k": {"A": {"rise": 250.0, "fall": 450.0, "rise_energy_fj": 50.0, "fall_energy_fj": 10.0},
              "B": {"rise": 100.0, "fall": 300.0, "rise_energy_fj": 1.0, "fall_energy_fj": 1.0}},
    }
    latch = {"d_q_rise": 300.0, "d_q_fall": 320.0, "gate_q_rise": 340.0, "gate_q_fall": 380.0,
             "d_q_rise_energy_fj": 42.0, "d_q_fall_energy_fj": 40.0}
    return found, latch


def test_ratios_against_hand_figures():
    found, latch = maj3_figures()
    printed = kitcmp.figures_of("gemel_maj3_1", found, latch)
    assert printed["tpd_ps"] == pytest.approx(300.0)
    assert printed["maj3_1_kit_tpd_ps"] == pytest.approx(350.0)
    assert printed["delay_ratio"] == pytest.approx(300.0 / 350.0)
    assert printed["energy_ratio"] == pytest.approx(30.0 / 30.0)
    assert printed["dlxtp_1_kit_d_q_ps"] == pytest.approx(310.0)
    assert printed["dlxtp_1_kit_tpd_ps"] == pytest.approx(360.0)
    assert printed["dlxtp_1_kit_energy_fj"] == pytest.approx(41.0)


def test_latch_sequence_opens_on_a_changed_d():
    for name, (k, pin, rising) in kitcmp.LATCH_EDGES.items():
        levels = kitcmp.LATCH_D if pin == "D" else kitcmp.LATCH_GATE
        assert (levels[k], levels[k + 1]) == ((0, 1) if rising else (1, 0))
        d_after = kitcmp.LATCH_D[k + 1]
        assert d_after == (1 if name.endswith("rise") else 0)
        assert kitcmp.LATCH_GATE[k + 1] == 1


def test_outside_sign_off_it_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert kitcmp.main(["gemel_maj3_1"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_missing_kit_netlist_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert kitcmp.main(["gemel_maj3_1", "--kit-netlists", str(tmp_path)]) == 1
    assert "no kit netlist" in capsys.readouterr().err


# STATE-HOLDING CELLS
TH22_NETLIST = """* nokit
.subckt nokit_th22 A B VGND VNB VPB VPWR X
.ends
"""


def test_th22_deck_gives_the_kit_twin_its_own_third_input(tmp_path):
    ours, kit, latch = tmp_path / "ours.spice", tmp_path / "kit.spice", tmp_path / "latch.spice"
    ours.write_text(TH22_NETLIST.replace("nokit_th22", "gemel_th22_1"))
    kit.write_text(NETLIST.replace("nokit_maj3", kitcmp.KIT + "maj3_1"))
    latch.write_text(".subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q\n.ends\n")
    text = kitcmp.deck_text("gemel_th22_1", tmp_path / "header.spice", ours, [kit, latch],
                            ("A", "B"), "X", logic.family_logic("maj3"), 8)
    assert "XG A B 0 0 vpwr_g vpwr_g x_g gemel_th22_1" in text
    assert "XK A B C 0 0 vpwr_k vpwr_k x_k sky130_fd_sc_hd__maj3_1" in text
    assert [line.split()[0] for line in text.splitlines() if line.startswith("V") and
            "pwl" in line] == ["VA", "VB", "VC", "VD", "VGATE"]
    assert kitcmp.sources(("A", "B"), ("A", "B", "C")) == ("A", "B", "C", "D", "GATE")
    assert "VSENSE" not in text
    assert "XL D GATE 0 0 vpwr_l vpwr_l q_l sky130_fd_sc_hd__dlxtp_1" in text


class ScriptedBench:
    """TH23-like sides: two for the rise of A, so the slowest must be kept."""

    def __init__(self, delays):
        rows = ("H H - : - : H", "H - H : - : H", "- H H : - : H", "L L L : - : L",
                "H L L : - : N", "L H L : - : N", "L L H : - : N")
        self.table = logic.StateTable(("A", "B", "C"), "IQ", rows, "IQ")
        self.delays = delays

    def arc_pair(self, pin, sides, slew_ns, load_pf, output, supply):
        assert (slew_ns, load_pf, output, supply) == (0.1, 0.01, "X_g", "vvpwr_g")
        return {edge: {"delay_ns": self.delays.get((pin, logic.when(sides[edge])), 0.2),
                       "supplied_pj": 0.02 if edge == "rise" else 0.01}
                for edge in ("rise", "fall")}


@pytest.mark.parametrize("first, second", [(0.21, 0.23), (0.23, 0.21)])
def test_state_holding_keeps_the_slowest_set_in_both_orders(first, second):
    found = kitcmp.state_holding(ScriptedBench({("A", "!B&C&!IQ"): first,
                                                ("A", "B&!C&!IQ"): second}), "X", "g")
    assert found["g"]["A"]["rise"] == pytest.approx(1e3 * max(first, second))
    assert found["g"]["A"]["fall"] == pytest.approx(200.0)
    assert found["g"]["A"]["rise_energy_fj"] == pytest.approx(20.0)
    assert sorted(found["g"]) == ["A", "B", "C"]


def test_th22_figures_sit_beside_the_kit_maj3_and_latch():
    found = {
        "g": {"A": {"rise": 180.0, "fall": 290.0, "rise_energy_fj": 30.0, "fall_energy_fj": 10.0},
              "B": {"rise": 170.0, "fall": 280.0, "rise_energy_fj": 1.0, "fall_energy_fj": 1.0}},
        "k": {"A": {"rise": 220.0, "fall": 440.0, "rise_energy_fj": 40.0, "fall_energy_fj": 20.0},
              "C": {"rise": 210.0, "fall": 430.0, "rise_energy_fj": 1.0, "fall_energy_fj": 1.0}},
    }
    latch = {"d_q_rise": 300.0, "d_q_fall": 320.0, "gate_q_rise": 340.0, "gate_q_fall": 380.0,
             "d_q_rise_energy_fj": 42.0, "d_q_fall_energy_fj": 40.0}
    printed = kitcmp.figures_of("gemel_th22_1", found, latch)
    assert printed["tpd_ps"] == pytest.approx(235.0)
    assert printed["maj3_1_kit_tpd_ps"] == pytest.approx(330.0)
    assert printed["delay_ratio"] == pytest.approx(235.0 / 330.0)
    assert printed["energy_fj"] == pytest.approx(20.0)
    assert printed["energy_ratio"] == pytest.approx(20.0 / 30.0)
    assert printed["b_rise_ps"] == 170.0 and printed["maj3_1_kit_c_fall_ps"] == 430.0
    assert printed["dlxtp_1_kit_tpd_ps"] == pytest.approx(360.0)


MAJ3_PRINTED = [
    "tpd_ps", "tpd_rise_ps", "tpd_fall_ps", "energy_fj", "a_rise_ps", "a_fall_ps", "a_energy_fj",
    "maj3_1_kit_tpd_ps", "maj3_1_kit_tpd_rise_ps", "maj3_1_kit_tpd_fall_ps",
    "maj3_1_kit_energy_fj", "maj3_1_kit_a_rise_ps", "maj3_1_kit_a_fall_ps",
    "maj3_1_kit_a_energy_fj", "maj3_1_kit_b_rise_ps", "maj3_1_kit_b_fall_ps",
    "maj3_1_kit_b_energy_fj", "dlxtp_1_kit_d_q_ps", "dlxtp_1_kit_gate_q_ps",
    "dlxtp_1_kit_tpd_ps", "dlxtp_1_kit_energy_fj", "delay_ratio", "energy_ratio"]


def test_maj3_prints_the_same_figures_in_the_same_order():
    found, latch = maj3_figures()
    assert list(kitcmp.figures_of("gemel_maj3_1", found, latch)) == MAJ3_PRINTED


def test_latch_ratios_over_the_kit_latch_against_hand_figures():
    found = {"k": {"A": {"rise": 250.0, "fall": 450.0, "rise_energy_fj": 50.0,
                         "fall_energy_fj": 10.0}}}
    ours = {"d_q_rise": 190.0, "d_q_fall": 176.0, "gate_q_rise": 200.0, "gate_q_fall": 170.0,
            "d_q_rise_energy_fj": 50.0, "d_q_fall_energy_fj": 30.0,
            "gate_q_rise_energy_fj": 44.0, "gate_q_fall_energy_fj": 36.0, "d_cap_ff": 21.6}
    kit = {"d_q_rise": 400.0, "d_q_fall": 300.0, "gate_q_rise": 380.0, "gate_q_fall": 340.0,
           "d_q_rise_energy_fj": 60.0, "d_q_fall_energy_fj": 40.0,
           "gate_q_rise_energy_fj": 70.0, "gate_q_fall_energy_fj": 50.0, "d_cap_ff": 1.8}
    printed = kitcmp.latch_figures_of("gemel_dicelat_1", found, {"g": ours, "l": kit})
    assert printed["d_q_ps"] == pytest.approx(183.0)
    assert printed["gate_q_ps"] == pytest.approx(185.0)
    assert printed["tpd_ps"] == pytest.approx(185.0)
    assert printed["dlxtp_1_kit_d_q_ps"] == pytest.approx(350.0)
    assert printed["dlxtp_1_kit_gate_q_ps"] == pytest.approx(360.0)
    assert printed["d_q_ratio"] == pytest.approx(183.0 / 350.0)
    assert printed["gate_q_ratio"] == pytest.approx(185.0 / 360.0)
    assert printed["energy_fj"] == pytest.approx(40.0)
    assert printed["dlxtp_1_kit_energy_fj"] == pytest.approx(50.0)
    assert printed["energy_ratio"] == pytest.approx(40.0 / 50.0)
    assert printed["maj3_1_kit_tpd_ps"] == pytest.approx(350.0)
    # each edge and each pin's energy, as kitref reads them
    assert (printed["gate_rise_ps"], printed["gate_fall_ps"]) == (200.0, 170.0)
    assert printed["d_energy_fj"] == pytest.approx(40.0)
    assert printed["dlxtp_1_kit_gate_energy_fj"] == pytest.approx(60.0)
    assert "delay_ratio" not in printed
    assert printed["d_cap_ff"] == 21.6 and printed["dlxtp_1_kit_d_cap_ff"] == 1.8
    assert printed["d_cap_ratio"] == pytest.approx(12.0)
    assert list(printed)[-3:] == ["d_cap_ff", "dlxtp_1_kit_d_cap_ff", "d_cap_ratio"]


# D CAPACITANCE
@pytest.mark.parametrize("ours, kit, ratio", [(21.6, 1.8, 12.0), (1.8, 3.6, 0.5)])
def test_d_cap_ratio_is_ours_over_the_kit(ours, kit, ratio):
    printed = kitcmp.capacitance_printed({"g": {"d_cap_ff": ours}, "l": {"d_cap_ff": kit}})
    assert printed["d_cap_ratio"] == pytest.approx(ratio)


@pytest.mark.parametrize("latches, message", [
    ({"g": {}, "l": {"d_cap_ff": 1.8}}, "no d_cap_ff"),
    ({"g": {"d_cap_ff": 21.6}, "l": {}}, "no dlxtp_1_kit_d_cap_ff"),
    ({"g": {"d_cap_ff": math.nan}, "l": {"d_cap_ff": 1.8}}, "d_cap_ff is nan"),
    ({"g": {"d_cap_ff": 21.6}, "l": {"d_cap_ff": 0.0}}, "dlxtp_1_kit_d_cap_ff is 0"),
])
def test_missing_or_garbled_d_capacitance_fails(latches, message):
    with pytest.raises(kitcmp.KitcmpError, match=message):
        kitcmp.capacitance_printed(latches)


def sensed_waves(rise_fc, fall_fc, name="vsense_d_g#branch"):
    """Waves of the latch sequence's first two windows, 1 ns each, with a 0.2 ns square of
    current into D after each edge carrying the given charge.
    """
    time = np.linspace(0.0, 2.1e-9, 2101)
    current = np.zeros_like(time)
    current[(time >= 0.15e-9) & (time < 0.35e-9)] = rise_fc * 1e-15 / 0.2e-9
    current[(time >= 1.15e-9) & (time < 1.35e-9)] = fall_fc * 1e-15 / 0.2e-9
    return Waves({"time": time, name: current}, [0.1e-9, 1.1e-9], 1.8, 0.01, "nokit.cir",
                 "D=01 GATE=11")


def test_d_capacitance_is_the_mean_charge_over_swing():
    # (20 fC + 16 fC) / 2 / 1.8 V
    capacitance = kitcmp.d_capacitance_ff(sensed_waves(20.0, -16.0), "g")
    assert capacitance == pytest.approx(10.0, rel=1e-3)


@pytest.mark.parametrize("waves, message", [
    (sensed_waves(20.0, -16.0, name="vsense_d_l#branch"), "no vector vsense_d_g#branch"),
    (sensed_waves(20.0, 16.0), "over the D fall"),
    (sensed_waves(0.0, -16.0), "over the D rise"),
    (sensed_waves(math.nan, -16.0), "not a number"),
])
def test_missing_or_garbled_d_charge_fails(waves, message):
    with pytest.raises(measure.MeasureError, match=message):
        kitcmp.d_capacitance_ff(waves, "g")


def test_latch_deck_senses_d_of_each_latch_alone(tmp_path):
    ours, kit, latch = tmp_path / "ours.spice", tmp_path / "kit.spice", tmp_path / "latch.spice"
    ours.write_text(".subckt gemel_dicelat_1 D GATE VGND VNB VPB VPWR Q\n.ends\n")
    kit.write_text(NETLIST.replace("nokit_maj3", kitcmp.KIT + "maj3_1"))
    latch.write_text(".subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q\n.ends\n")
    text = kitcmp.deck_text("gemel_dicelat_1", tmp_path / "header.spice", ours, [kit, latch],
                            ("D", "GATE"), "Q", logic.family_logic("maj3"), 8, kitcmp.SENSED)
    lines = text.splitlines()
    assert "VSENSE_D_g D d_g 0" in lines and "VSENSE_D_l D d_l 0" in lines
    assert "XG d_g GATE 0 0 vpwr_g vpwr_g q_g gemel_dicelat_1" in lines
    assert "XL d_l GATE 0 0 vpwr_l vpwr_l q_l sky130_fd_sc_hd__dlxtp_1" in lines
    assert "XK A B C 0 0 vpwr_k vpwr_k x_k sky130_fd_sc_hd__maj3_1" in lines
    assert kitcmp.sense_current("D", "g") == "vsense_d_g#branch"


def test_gate_to_q_is_the_slower_in_either_order():
    slow_gate = {"d_q_rise": 100.0, "d_q_fall": 100.0, "gate_q_rise": 150.0,
                 "gate_q_fall": 150.0, "d_q_rise_energy_fj": 1.0, "d_q_fall_energy_fj": 1.0}
    slow_data = {**slow_gate, "d_q_rise": 200.0, "d_q_fall": 200.0}
    assert kitcmp.latch_printed(slow_gate, "")["tpd_ps"] == 150.0
    assert kitcmp.latch_printed(slow_data, "")["tpd_ps"] == 200.0


# DRIVES ABOVE 1
def drive_figures():
    """Our maj3 and the kit's drive twin (d) at the drive's load, slower than at 10 fF."""
    return {"g": {"A": {"rise": 260.0, "fall": 460.0, "rise_energy_fj": 60.0,
                        "fall_energy_fj": 40.0}},
            "d": {"A": {"rise": 240.0, "fall": 400.0, "rise_energy_fj": 70.0,
                        "fall_energy_fj": 50.0}}}


@pytest.mark.parametrize("cell, twin, tag", [("gemel_maj3_2", "maj3_2", "20ff"),
                                             ("gemel_maj3_4", "maj3_4", "40ff")])
def test_a_maj3_drive_takes_its_ratio_over_the_kit_drive_at_its_load(cell, twin, tag):
    found, latch = maj3_figures()
    printed = kitcmp.figures_of(cell, found, latch, drive_figures())
    assert printed["delay_ratio"] == pytest.approx(360.0 / 320.0)
    assert printed["energy_ratio"] == pytest.approx(50.0 / 60.0)
    assert printed["delay_ratio_10ff"] == pytest.approx(300.0 / 350.0)
    assert printed[f"tpd_{tag}_ps"] == pytest.approx(360.0)
    assert printed[f"{twin}_kit_tpd_{tag}_ps"] == pytest.approx(320.0)
    assert printed["tpd_ps"] == pytest.approx(300.0)
    assert printed["maj3_1_kit_tpd_ps"] == pytest.approx(350.0)
    assert f"delay_ratio_{tag}" not in printed


def test_a_th22_drive_keeps_its_ratio_over_maj3_1_and_prints_maj3_2_at_20_ff():
    found, latch = maj3_figures()
    printed = kitcmp.figures_of("gemel_th22_2", found, latch, drive_figures())
    assert printed["delay_ratio"] == pytest.approx(300.0 / 350.0)
    assert printed["delay_ratio_20ff"] == pytest.approx(360.0 / 320.0)
    assert printed["maj3_2_kit_tpd_20ff_ps"] == pytest.approx(320.0)
    assert printed["dlxtp_1_kit_tpd_ps"] == pytest.approx(360.0)


def test_a_drive_without_its_drive_figures_fails():
    found, latch = maj3_figures()
    with pytest.raises(kitcmp.KitcmpError, match="drive's load"):
        kitcmp.figures_of("gemel_maj3_4", found, latch)


def test_the_deck_holds_the_drive_twin_on_its_own_supply_and_load(tmp_path):
    netlists = []
    for name in ("maj3_1", "dlxtp_1", "maj3_2"):
        path = tmp_path / f"{name}.spice"
        path.write_text(NETLIST.replace("nokit_maj3", kitcmp.KIT + name))
        netlists.append(path)
    ours = tmp_path / "ours.spice"
    ours.write_text(NETLIST.replace("nokit_maj3", "gemel_maj3_2"))
    facts = logic.family_logic("maj3")
    text = kitcmp.deck_text("gemel_maj3_2", tmp_path / "header.spice", ours, netlists,
                            facts["inputs"], facts["output"], facts, 2)
    assert f"XD A B C 0 0 vpwr_d vpwr_d x_d {kitcmp.KIT}maj3_2" in text
    assert "CD x_d 0 {cload}" in text
    assert "VVPWR_d vpwr_d 0 {vdd}" in text
    assert kitcmp.kit_names("gemel_maj3_1") == ["maj3_1", "dlxtp_1"]
