import pytest

from gemel import logic
from cases.results import th23_mismatches, th23_next

MAJ3 = "(A&B) | (A&C) | (B&C)"


def test_majority_truth_table():
    tree = logic.parse(MAJ3, ("A", "B", "C"))
    table = [logic.evaluate(tree, v) for v in logic.vectors(("A", "B", "C"))]
    assert table == [0, 0, 0, 1, 0, 1, 1, 1]


def test_precedence_not_and_xor_or():
    tree = logic.parse("!A&B | A^B", ("A", "B"))
    table = [logic.evaluate(tree, v) for v in logic.vectors(("A", "B"))]
    assert table == [0, 1, 1, 0]
    assert logic.verilog(tree) == "((~A & B) | (A ^ B))"


def test_majority_arcs_are_positive_with_two_side_states_each():
    arcs = logic.arcs(("A", "B", "C"), MAJ3)
    assert [a["pin"] for a in arcs] == ["A", "B", "C"]
    assert all(a["sense"] == "positive_unate" for a in arcs)
    assert arcs[0]["sides"] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]


def test_inverting_and_non_unate_senses():
    assert logic.arcs(("A",), "!A")[0]["sense"] == "negative_unate"
    assert logic.arcs(("A", "B"), "A^B")[0]["sense"] == "non_unate"


def test_when_strings():
    assert logic.when({"A": 1, "B": 0, "C": 1}) == "A&!B&C"


@pytest.mark.parametrize("expression", ["A&", "(A|B", "A|D", "A$B"])
def test_garbled_functions_fail(expression):
    with pytest.raises(logic.LogicError):
        logic.parse(expression, ("A", "B", "C"))


def test_unknown_family_fails():
    with pytest.raises(logic.LogicError, match="nokit"):
        logic.family_logic("nokit")


# STATE-HOLDING CELLS
TH22 = ("L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N")
TH23 = ("H H - : - : H", "H - H : - : H", "- H H : - : H", "L L L : - : L",
        "H L L : - : N", "L H L : - : N", "L L H : - : N")


def test_c_element_next_state_and_power_up():
    table = logic.state_table(logic.family_logic("th22"))
    assert table.power_up() == ({"A": 0, "B": 0}, 0)
    assert table.settle({"A": 1, "B": 1}, 0) == 1
    assert table.settle({"A": 0, "B": 1}, 1) == 1
    assert table.settle({"A": 0, "B": 1}, 0) == 0
    assert table.settle({"A": 0, "B": 0}, 1) == 0
    assert len(table.reachable()) == 6


def test_c_element_arcs_set_and_reset_from_the_held_state():
    arcs = logic.state_arcs(logic.state_table(logic.family_logic("th22")))
    assert arcs == [
        {"pin": "A", "sense": "positive_unate",
         "sides": {"rise": [{"B": 1, "IQ": 0}], "fall": [{"B": 0, "IQ": 1}]}},
        {"pin": "B", "sense": "positive_unate",
         "sides": {"rise": [{"A": 1, "IQ": 0}], "fall": [{"A": 0, "IQ": 1}]}}]


def test_th23_as_data_sets_on_a_majority_and_resets_on_all_low():
    table = logic.StateTable(("A", "B", "C"), "IQ", TH23, "IQ")
    arcs = {arc["pin"]: arc for arc in logic.state_arcs(table)}
    assert sorted(arcs) == ["A", "B", "C"]
    assert all(arc["sense"] == "positive_unate" for arc in arcs.values())
    assert arcs["A"]["sides"] == {"rise": [{"B": 0, "C": 1, "IQ": 0}, {"B": 1, "C": 0, "IQ": 0}],
                                  "fall": [{"B": 0, "C": 0, "IQ": 1}]}
    assert arcs["C"]["sides"]["fall"] == [{"A": 0, "B": 0, "IQ": 1}]
    # one input high holds either value
    assert table.settle({"A": 1, "B": 0, "C": 0}, 1) == 1
    assert table.settle({"A": 1, "B": 0, "C": 0}, 0) == 0


def test_th23_family_sets_on_a_majority_and_resets_only_at_all_low():
    table = logic.state_table(logic.family_logic("th23"))
    assert table.inputs == ("A", "B", "C")
    assert th23_mismatches(table) == []
    assert table.power_up() == ({"A": 0, "B": 0, "C": 0}, 0)
    # all low at 0, each majority at 1, each single high input at either
    assert len(table.reachable()) == 11


def test_inverted_output_gives_negative_arcs():
    table = logic.StateTable(("A", "B"), "IQ", TH22, "!IQ")
    assert {arc["sense"] for arc in logic.state_arcs(table)} == {"negative_unate"}


@pytest.mark.parametrize("rows, message", [
    (TH22[:3], r"no row for A&!B with IQ=0"),
    ((*TH22[:3], "H L : - : H", "H L : L : L"), r"rows disagree for A&!B with IQ=0"),
    ((*TH22[:3], "H L : - : Q"), r"unknown next state 'Q'"),
    ((*TH22[:3], "H R : - : N"), r"unknown symbol 'R'"),
    ((*TH22[:3], "H L : N"), r"expected inputs : IQ : next IQ"),
    ((*TH22[:3], "H L H : - : N"), r"expected 2 input symbols"),
])
def test_garbled_statetables_fail(rows, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.StateTable(("A", "B"), "IQ", rows, "IQ")


def test_table_that_never_rests_fails():
    rows = ("L L : - : L", "H H : - : H", "L H : L : H", "L H : H : L", "H L : - : N")
    table = logic.StateTable(("A", "B"), "IQ", rows, "IQ")
    with pytest.raises(logic.LogicError, match=r"does not rest at !A&B"):
        table.settle({"A": 0, "B": 1}, 0)


def test_table_with_no_setting_vector_fails():
    table = logic.StateTable(("A", "B"), "IQ", ("- - : - : N",), "IQ")
    with pytest.raises(logic.LogicError, match=r"no input vector sets the state"):
        table.power_up()


# LATCHES
def test_latch_follows_data_while_enabled_and_holds_otherwise():
    table = logic.state_table(logic.family_logic("dicelat"))
    assert table.rows == ("L H : - : L", "H H : - : H", "- L : - : N")
    for present in (0, 1):
        assert table.settle({"D": 1, "GATE": 1}, present) == 1
        assert table.settle({"D": 0, "GATE": 1}, present) == 0
        assert table.settle({"D": 1, "GATE": 0}, present) == present
    assert table.power_up() == ({"D": 0, "GATE": 1}, 0)


def test_latch_arcs_data_positive_and_enable_opening_either_way():
    arcs = {arc["pin"]: arc for arc in logic.state_arcs(
        logic.state_table(logic.family_logic("dicelat")))}
    assert arcs["D"]["sense"] == "positive_unate"
    assert arcs["D"]["sides"] == {"rise": [{"GATE": 1, "IQ": 0}], "fall": [{"GATE": 1, "IQ": 1}]}
    assert arcs["GATE"]["sense"] == "non_unate"
    assert arcs["GATE"]["sides"] == {"rise": [{"D": 1, "IQ": 0}], "fall": [{"D": 0, "IQ": 1}]}


@pytest.mark.parametrize("latch, message", [
    ({"enable": "CLK", "data_in": "D"}, r"latch enable 'CLK' is not an input \(D GATE\)"),
    ({"enable": "GATE", "data_in": "Q"}, r"latch data_in 'Q' is not an input"),
    ({"enable": "GATE", "data_in": "GATE"}, r"latch enable and data_in are both GATE"),
])
def test_latch_with_wrong_pins_fails(latch, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.latch_rows(latch, ("D", "GATE"))


# THE NCL-E GATE
def th23e_mismatches(table):
    """Each input vector and present state in which `table` leaves TH23 with EN high, or
    changes its state with EN low."""
    found = []
    for values in logic.vectors(table.inputs):
        data = {pin: level for pin, level in values.items() if pin != "EN"}
        for present in (0, 1):
            following = table.next_states[table.vector(values), present]
            wanted = th23_next(data, present) if values["EN"] else present
            if following != wanted:
                found.append(f"{logic.when(values)} with {table.node}={present}: {following}, "
                             f"not {wanted}")
    return found


def test_th23e_is_th23_with_en_high_and_holds_with_en_low():
    table = logic.state_table(logic.family_logic("th23e"))
    assert table.inputs == ("A", "B", "C", "EN")
    assert th23e_mismatches(table) == []


@pytest.mark.parametrize("old, new", [("- - - L : - : N", "- - - L : - : L"),
                                      ("L L L H : - : L", "L L L H : - : N"),
                                      ("H L L H : - : N", "H L L H : - : H")])
def test_a_wrong_th23e_row_is_found(old, new):
    rows = [new if row == old else row
            for row in logic.family_logic("th23e")["statetable"]["table"]]
    table = logic.StateTable(("A", "B", "C", "EN"), "IQ", rows, "IQ")
    assert th23e_mismatches(table)


def test_a_th23e_row_that_disagrees_with_another_is_refused():
    rows = [*logic.family_logic("th23e")["statetable"]["table"], "H H H L : - : H"]
    with pytest.raises(logic.LogicError):
        logic.StateTable(("A", "B", "C", "EN"), "IQ", rows, "IQ")


def test_en_sets_x_at_data_and_resets_it_at_null():
    table = logic.state_table(logic.family_logic("th23e"))
    arcs = {arc["pin"]: arc for arc in logic.state_arcs(table)}
    enable = arcs["EN"]
    assert enable["sense"] == "non_unate"
    assert all(side["IQ"] == 0 and side["A"] + side["B"] + side["C"] >= 2
               for side in enable["sides"]["rise"])
    assert enable["sides"]["fall"] == [{"A": 0, "B": 0, "C": 0, "IQ": 1}]
    assert all(arcs[pin]["sense"] == "positive_unate" for pin in "ABC")
