import copy
import json
from pathlib import Path

from gemel import logic

CASES = Path(__file__).parent / "characterize"
GOOD = CASES / "maj3_tt.json"
TH22 = CASES / "th22_tt.json"
DICELAT = CASES / "dicelat_tt.json"


def good():
    return json.loads(GOOD.read_text())


def th22():
    return json.loads(TH22.read_text())


def th23():
    """gemel_th23_1 at tt built from the th22 case until the cell is characterised.

    The family's facts come from gemel.logic as the characteriser takes them. A and B keep the
    tables and capacitance of th22's A and B, C those of B. Leakage is 0.015 nW in every rest
    state.
    """
    result = th22()
    facts = logic.family_logic("th23")
    table = logic.state_table(facts)
    result.update({
        "cell": "gemel_th23_1", "family": "th23", "inputs": list(facts["inputs"]),
        "output": facts["output"], "function": facts["function"], "footprint": "gemel_th23",
        "area_um2": 13.7632,  # 11 sites
        "statetable": {"node": facts["statetable"]["node"],
                       "table": list(facts["statetable"]["table"])},
        "netlist": "gemel_th23_1.spice",
    })
    result["leakage"] = sorted(
        ({"when": logic.when({**values, facts["output"]: table.output_level(values, state)}),
          "value_nw": 0.015} for values, state in table.reachable()),
        key=lambda state: state["when"])
    result["pins"]["C"] = copy.deepcopy(result["pins"]["B"])

    tables = {arc["pin"]: arc["tables"] for arc in result["arcs"]}
    tables["C"] = tables["B"]
    result["arcs"] = []
    for arc in logic.state_arcs(table):
        sides = arc["sides"]
        middle = {edge: tables[arc["pin"]][edge]["delay_ns"][3][3] for edge in sides}
        result["arcs"].append({
            "pin": arc["pin"], "output": facts["output"], "sense": arc["sense"],
            "side": {edge: logic.when(sides[edge][0]) for edge in sides},
            "probe": {edge: [middle[edge]] * len(sides[edge]) for edge in sides},
            "tables": copy.deepcopy(tables[arc["pin"]]),
        })
    return result


def th23_next(values, present):
    """TH23 by its definition: set on a majority, reset only with every input low, else held."""
    high = sum(values.values())
    return 1 if high >= 2 else 0 if high == 0 else present


def th23_mismatches(table):
    """Each input vector and present state in which `table` leaves TH23."""
    found = []
    for values in logic.vectors(table.inputs):
        for present in (0, 1):
            following = table.next_states[table.vector(values), present]
            if following != th23_next(values, present):
                found.append(f"{logic.when(values)} with {table.node}={present}: {following}, "
                             f"TH23 gives {th23_next(values, present)}")
    return found


def dicelat():
    return json.loads(DICELAT.read_text())


def saved(tmp_path, result, name="maj3_tt.json"):
    path = tmp_path / name
    path.write_text(json.dumps(result))
    return path
