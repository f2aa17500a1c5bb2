import pytest

from gemel import logic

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
