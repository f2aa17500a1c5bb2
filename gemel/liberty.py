import argparse
import json
import math
import sys
from pathlib import Path

from gemel import logic

PROJECT_ROOT = Path(__file__).resolve().parents[1]

# RESULT FORMAT
SECTIONS = ("cell", "inputs", "output", "function", "footprint", "area_um2", "corner",
            "slews_ns", "loads_pf", "max_transition_ns", "max_capacitance_pf", "leakage",
            "pins", "arcs")
CORNER_KEYS = ("name", "process", "vdd", "temp", "library")
CAPACITANCE_KEYS = ("rise_capacitance_pf", "fall_capacitance_pf")
SENSES = ("positive_unate", "negative_unate")
EDGES = ("rise", "fall")
LATCH_KEYS = ("state", "enable", "data_in")
LATCH_SECTIONS = ("constraints", "pulse_widths", "input_power")
CONSTRAINT_KINDS = ("setup_falling", "hold_falling")
CONSTRAINT_POINTS = 3
TABLE_KEYS = ("delay_ns", "transition_ns", "energy_pj")
SIGNED_TABLES = ("energy_pj",)  # internal energy may come out below zero
GRID_POINTS = 7

# LIBRARY FORMAT
DELAY_TEMPLATE = "del_1_7_7"
POWER_TEMPLATE = "power_outputs_1"
CONSTRAINT_TEMPLATE = "vio_3_3_1"
PULSE_TEMPLATE = "constraint_3_0_1"
INPUT_POWER_TEMPLATE = "power_inputs_1"
TIMING_TABLES = (("cell_rise", "rise", "delay_ns"), ("cell_fall", "fall", "delay_ns"),
                 ("rise_transition", "rise", "transition_ns"),
                 ("fall_transition", "fall", "transition_ns"))
POWER_TABLES = (("rise_power", "rise", "energy_pj"), ("fall_power", "fall", "energy_pj"))
INDENT = "    "


class ResultError(Exception):
    pass


def source_name(path):
    """A path as a generated file names it: from the project root, never a machine path."""
    resolved = Path(path).resolve()
    try:
        return resolved.relative_to(PROJECT_ROOT).as_posix()
    except ValueError:
        return resolved.name


# CHECKS
def _section(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ResultError(f"{where}: missing section '{key}'")
    return mapping[key]


def _text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise ResultError(f"{where}: expected a name, got {value!r}")
    return value


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ResultError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ResultError(f"{where}: non-finite value {value}")
    return value


def _positive(value, where):
    if _number(value, where) <= 0:
        raise ResultError(f"{where}: {value} is not above zero")
    return value


def _axis(values, where, points=GRID_POINTS):
    if not isinstance(values, list) or len(values) != points:
        raise ResultError(f"{where}: expected a list of {points} points")
    for value in values:
        _positive(value, where)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise ResultError(f"{where}: points {values} do not increase")


def _length(value):
    return len(value) if isinstance(value, list) else "no list of"


def _table(rows, where, slews, loads, signed):
    if not isinstance(rows, list) or len(rows) != len(slews):
        raise ResultError(f"{where}: wrong shape, {_length(rows)} rows for {len(slews)} slews")
    for row_index, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != len(loads):
            raise ResultError(f"{where}: wrong shape, row {row_index} has {_length(row)} values "
                              f"for {len(loads)} loads")
        for column, value in enumerate(row):
            point = f"{where} at slew {row_index}, load {column}"
            if value is None:
                raise ResultError(f"{point}: missing point")
            if _number(value, point) < 0 and not signed:
                raise ResultError(f"{point}: negative value {value}")


def _function(expression, inputs, where):
    try:
        return logic.parse(expression, inputs)
    except logic.LogicError as err:
        raise ResultError(f"{where}: {err}") from None


def _latch_table(result, source):
    where = f"{source}: latch"
    latch = result["latch"]
    for key in LATCH_KEYS:
        _section(latch, key, where)
    state = latch["state"]
    if not isinstance(state, list) or len(state) != 2:
        raise ResultError(f"{where}: state: expected the names of the state and its inverse")
    for name in state:
        _text(name, f"{where} state")
        if name in result["inputs"] or name == result["output"]:
            raise ResultError(f"{where}: state {name} is also a pin")
    try:
        rows = logic.latch_rows(latch, result["inputs"])
        return logic.StateTable(result["inputs"], state[0], rows, result["function"])
    except logic.LogicError as err:
        raise ResultError(f"{where}: {err}") from None


def _state_table(result, source):
    """The cell's statetable, that of its latch group, or None for a combinational cell."""
    if "latch" in result:
        if "statetable" in result:
            raise ResultError(f"{source}: both a latch group and a statetable")
        return _latch_table(result, source)
    if "statetable" not in result:
        return None
    where = f"{source}: statetable"
    node = _text(_section(result["statetable"], "node", where), f"{where} node")
    rows = _section(result["statetable"], "table", where)
    if not isinstance(rows, list) or not rows:
        raise ResultError(f"{where}: table: expected a list of rows")
    if node in result["inputs"] or node == result["output"]:
        raise ResultError(f"{where}: node {node} is also a pin")
    try:
        return logic.StateTable(result["inputs"], node, rows, result["function"])
    except logic.LogicError as err:
        raise ResultError(f"{where}: {err}") from None


def _check_arcs(result, source, table):
    inputs, output = result["inputs"], result["output"]
    found = logic.state_arcs(table) if table else logic.arcs(inputs, result["function"])
    expected = {arc["pin"]: arc["sense"] for arc in found}
    timing_types = {result["latch"]["enable"]: "rising_edge"} if "latch" in result else {}
    arcs = result["arcs"]
    if not isinstance(arcs, list) or not arcs:
        raise ResultError(f"{source}: arcs: expected a list of arcs")
    seen = set()
    for arc in arcs:
        pin = _section(arc, "pin", f"{source}: arc")
        where = f"{source}: arc {pin}"
        if pin not in inputs:
            raise ResultError(f"{where}: {pin} is not an input of {result['cell']} "
                              f"({' '.join(inputs)})")
        if pin in seen:
            raise ResultError(f"{where}: second arc from the same pin")
        seen.add(pin)
        if _section(arc, "output", where) != output:
            raise ResultError(f"{where}: output {arc['output']!r}, the cell's is {output}")
        sense = _section(arc, "sense", where)
        timing_type = arc.get("timing_type", "combinational")
        if timing_type != timing_types.get(pin, "combinational"):
            raise ResultError(f"{where}: timing_type {timing_type!r}, the cell's is "
                              f"{timing_types.get(pin, 'combinational')}")
        senses = SENSES + (("non_unate",) if timing_type == "rising_edge" else ())
        if sense not in senses:
            raise ResultError(f"{where}: sense {sense!r} is none of {', '.join(senses)}")
        if pin not in expected:
            raise ResultError(f"{where}: {output} = {result['function']} does not depend on {pin}")
        if sense != expected[pin]:
            raise ResultError(f"{where}: sense {sense}, the function gives {expected[pin]}")
        tables = _section(arc, "tables", where)
        for edge in EDGES:
            edge_tables = _section(tables, edge, f"{where}: tables")
            for key in TABLE_KEYS:
                _table(_section(edge_tables, key, f"{where}: tables {edge}"),
                       f"{where}: {edge} {key}", result["slews_ns"], result["loads_pf"],
                       key in SIGNED_TABLES)
    for pin in expected:
        if pin not in seen:
            raise ResultError(f"{source}: no arc from {pin}, which switches {output}")


def _constraint_axes(entry, where, keys):
    for key in keys:
        _axis(_section(entry, key, where), f"{where}: {key}", CONSTRAINT_POINTS)


def _check_latch(result, source):
    """Setup and hold of the data against the enable's fall, the enable's pulse width and the
    energy of each input's own edges.
    """
    inputs, latch = result["inputs"], result["latch"]
    data, enable = latch["data_in"], latch["enable"]
    for key in LATCH_SECTIONS:
        _section(result, key, source)

    entries = result["constraints"]
    if not isinstance(entries, list):
        raise ResultError(f"{source}: constraints: expected a list")
    seen = set()
    for entry in entries:
        kind = _section(entry, "timing_type", f"{source}: constraint")
        where = f"{source}: constraint {kind}"
        if kind not in CONSTRAINT_KINDS:
            raise ResultError(f"{where}: timing_type is none of {', '.join(CONSTRAINT_KINDS)}")
        pin, related = _section(entry, "pin", where), _section(entry, "related", where)
        if (pin, related) != (data, enable):
            raise ResultError(f"{where}: of {pin} against {related}, the latch's is of {data} "
                              f"against {enable}")
        if kind in seen:
            raise ResultError(f"{where}: given twice")
        seen.add(kind)
        _constraint_axes(entry, where, ("related_slews_ns", "constrained_slews_ns"))
        for edge in EDGES:
            _table(_section(_section(entry, "tables", where), edge, f"{where}: tables"),
                   f"{where}: {edge}", entry["related_slews_ns"], entry["constrained_slews_ns"],
                   signed=True)
    for kind in CONSTRAINT_KINDS:
        if kind not in seen:
            raise ResultError(f"{source}: no {kind} of {data} against {enable}")

    widths = result["pulse_widths"]
    if not isinstance(widths, list) or len(widths) != 1:
        raise ResultError(f"{source}: pulse_widths: expected the one of {enable}")
    where = f"{source}: pulse width"
    entry = widths[0]
    if _section(entry, "pin", where) != enable or _section(entry, "level", where) != "high":
        raise ResultError(f"{where}: of {entry['pin']} {entry['level']}, the latch's is of "
                          f"{enable} high")
    _constraint_axes(entry, where, ("slews_ns",))
    values = _section(entry, "values_ns", where)
    if not isinstance(values, list) or len(values) != CONSTRAINT_POINTS:
        raise ResultError(f"{where}: values_ns: expected a list of {CONSTRAINT_POINTS} points")
    for value in values:
        _positive(value, f"{where}: values_ns")

    power = result["input_power"]
    for pin in inputs:
        entry = _section(power, pin, f"{source}: input_power")
        for edge in EDGES:
            values = _section(entry, edge, f"{source}: input_power {pin}")
            if not isinstance(values, list) or len(values) != GRID_POINTS:
                raise ResultError(f"{source}: input_power {pin} {edge}: expected a list of "
                                  f"{GRID_POINTS} points")
            for value in values:
                _number(value, f"{source}: input_power {pin} {edge}")
    for pin in power:
        if pin not in inputs:
            raise ResultError(f"{source}: input_power: {pin} is not an input "
                              f"({' '.join(inputs)})")


def check_result(result, source):
    if not isinstance(result, dict):
        raise ResultError(f"{source}: not a characterisation result (a JSON object)")
    for key in SECTIONS:
        _section(result, key, source)

    for key in ("cell", "output", "function", "footprint"):
        _text(result[key], f"{source}: {key}")
    inputs = result["inputs"]
    if not isinstance(inputs, list) or not inputs:
        raise ResultError(f"{source}: inputs: expected a list of pin names")
    for pin in inputs:
        _text(pin, f"{source}: inputs")
    if len(set(inputs)) != len(inputs) or result["output"] in inputs:
        raise ResultError(f"{source}: pin names repeat in {inputs} and {result['output']}")
    table = _state_table(result, source)
    states = result["latch"]["state"] if "latch" in result else [table.node] if table else []
    _function(result["function"], [*inputs, *states], f"{source}: function")

    corner = result["corner"]
    for key in CORNER_KEYS:
        _section(corner, key, f"{source}: corner")
    for key in ("name", "process", "library"):
        _text(corner[key], f"{source}: corner {key}")
    _positive(corner["vdd"], f"{source}: corner vdd")
    _number(corner["temp"], f"{source}: corner temp")

    _axis(result["slews_ns"], f"{source}: slews_ns")
    _axis(result["loads_pf"], f"{source}: loads_pf")
    for key in ("area_um2", "max_transition_ns", "max_capacitance_pf"):
        _positive(result[key], f"{source}: {key}")

    leakage = result["leakage"]
    if not isinstance(leakage, list) or not leakage:
        raise ResultError(f"{source}: leakage: expected a list of states")
    for state in leakage:
        when = _text(_section(state, "when", f"{source}: leakage"), f"{source}: leakage when")
        _function(when, [*inputs, *([result["output"]] if table else [])],
                  f"{source}: leakage when")
        _number(_section(state, "value_nw", f"{source}: leakage {when}"),
                f"{source}: leakage {when}")

    pins = result["pins"]
    for pin in inputs:
        for key in CAPACITANCE_KEYS:
            value = _section(_section(pins, pin, f"{source}: pins"), key, f"{source}: pin {pin}")
            if _number(value, f"{source}: pin {pin} {key}") < 0:
                raise ResultError(f"{source}: pin {pin} {key}: negative value {value}")
    for pin in pins:
        if pin not in inputs:
            raise ResultError(f"{source}: pins: {pin} is not an input ({' '.join(inputs)})")

    _check_arcs(result, source, table)
    if "latch" in result:
        _check_latch(result, source)


def read_result(path):
    source = source_name(path)
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise ResultError(f"cannot read {source}: {err}") from None
    try:
        result = json.loads(text)
    except json.JSONDecodeError as err:
        raise ResultError(f"{source}: garbled JSON ({err})") from None
    check_result(result, source)
    return result


# WRITING
def number(value):
    return f"{value:.10g}"


def _values(values):
    return ", ".join(number(value) for value in values)


def _table_lines(attribute, template, rows, slews, loads, depth):
    pad = INDENT * depth
    separator = ", \\\n" + pad + INDENT * 2
    rows_text = separator.join(f'"{_values(row)}"' for row in rows)
    return [f'{pad}{attribute} ("{template}") {{',
            f'{pad}{INDENT}index_1 ("{_values(slews)}");',
            f'{pad}{INDENT}index_2 ("{_values(loads)}");',
            f"{pad}{INDENT}values ({rows_text});",
            f"{pad}}}"]


def _line_lines(attribute, template, values, slews, depth):
    pad = INDENT * depth
    return [f'{pad}{attribute} ("{template}") {{',
            f'{pad}{INDENT}index_1 ("{_values(slews)}");',
            f'{pad}{INDENT}values ("{_values(values)}");',
            f"{pad}}}"]


def conditions_name(corner):
    """The operating conditions as the kit names them (tt_025C_1v80)."""
    temp = corner["temp"]
    temp_text = f"n{-temp:02.0f}" if temp < 0 else f"{temp:03.0f}"
    volts = f"{corner['vdd']:.2f}".replace(".", "v")
    return f"{corner['process']}_{temp_text}C_{volts}"


def header_lines(corner, sources, latches=False):
    """The library's attributes and templates; those of latches only where a cell is one."""
    conditions = conditions_name(corner)
    vdd = number(corner["vdd"])
    temp = number(corner["temp"])
    lines = [
        f"/* {corner['library']}: generated by make characterize (python -m gemel.liberty) "
        f"from {' '.join(sources)}; do not edit. */",
        f'library ("{corner["library"]}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    leakage_power_unit : "1nW";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "pf");',
        "",
    ]
    for name, value in (("input_threshold", 50), ("output_threshold", 50),
                        ("slew_lower_threshold", 20), ("slew_upper_threshold", 80)):
        lines += [f"    {name}_pct_{edge} : {value};" for edge in EDGES]
    lines += [
        "    slew_derate_from_library : 1;",
        "",
        # Process stays 1 at every corner, as in the kit: the conditions' name carries it.
        "    nom_process : 1;",
        f"    nom_voltage : {vdd};",
        f"    nom_temperature : {temp};",
        f'    operating_conditions ("{conditions}") {{',
        "        process : 1;",
        f"        voltage : {vdd};",
        f"        temperature : {temp};",
        '        tree_type : "balanced_tree";',
        "    }",
        f'    default_operating_conditions : "{conditions}";',
        '    in_place_swap_mode : "match_footprint";',
        f'    voltage_map ("VPWR", {vdd});',
        '    voltage_map ("VGND", 0);',
        f'    voltage_map ("VPB", {vdd});',
        '    voltage_map ("VNB", 0);',
        "",
    ]
    index = ", ".join(str(point) for point in range(1, GRID_POINTS + 1))
    for group, template, variable_1 in (
            ("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
            ("power_lut_template", POWER_TEMPLATE, "input_transition_time")):
        lines += [f'    {group} ("{template}") {{',
                  f'        variable_1 : "{variable_1}";',
                  '        variable_2 : "total_output_net_capacitance";',
                  f'        index_1 ("{index}");',
                  f'        index_2 ("{index}");',
                  "    }"]
    if latches:
        points = ", ".join(str(point) for point in range(1, CONSTRAINT_POINTS + 1))
        lines += [f'    lu_table_template ("{CONSTRAINT_TEMPLATE}") {{',
                  '        variable_1 : "related_pin_transition";',
                  '        variable_2 : "constrained_pin_transition";',
                  f'        index_1 ("{points}");',
                  f'        index_2 ("{points}");',
                  "    }",
                  f'    lu_table_template ("{PULSE_TEMPLATE}") {{',
                  '        variable_1 : "related_pin_transition";',
                  f'        index_1 ("{points}");',
                  "    }",
                  f'    power_lut_template ("{INPUT_POWER_TEMPLATE}") {{',
                  '        variable_1 : "input_transition_time";',
                  f'        index_1 ("{index}");',
                  "    }"]
    return lines


def _mean(values):
    return sum(values) / len(values)


def cell_lines(result):
    slews, loads = result["slews_ns"], result["loads_pf"]
    leakage = [state["value_nw"] for state in result["leakage"]]
    lines = [
        "",
        f'    cell ("{result["cell"]}") {{',
        f"        area : {number(result['area_um2'])};",
        f'        cell_footprint : "{result["footprint"]}";',
        f"        cell_leakage_power : {number(_mean(leakage))};",
    ]
    for state in result["leakage"]:
        lines += ["        leakage_power () {",
                  f'            when : "{state["when"]}";',
                  f"            value : {number(state['value_nw'])};",
                  "        }"]

    # SUPPLIES
    for name, kind, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
                             ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB")):
        lines += [f'        pg_pin ("{name}") {{',
                  f'            pg_type : "{kind}";',
                  f'            voltage_name : "{name}";']
        if bias:
            lines.append(f'            related_bias_pin : "{bias}";')
        else:
            lines.append('            physical_connection : "device_layer";')
        lines.append("        }")

    # STATE
    if "latch" in result:
        latch = result["latch"]
        lines += [f'        latch ("{latch["state"][0]}", "{latch["state"][1]}") {{',
                  f'            enable : "{latch["enable"]}";',
                  f'            data_in : "{latch["data_in"]}";',
                  "        }"]
    if "statetable" in result:
        pad = " " * len('            table : "')
        rows = f", \\\n{pad}".join(result["statetable"]["table"])
        lines += [f'        statetable ("{" ".join(result["inputs"])}", '
                  f'"{result["statetable"]["node"]}") {{',
                  f'            table : "{rows}";',
                  "        }"]

    # INPUTS
    for pin in result["inputs"]:
        rise = result["pins"][pin]["rise_capacitance_pf"]
        fall = result["pins"][pin]["fall_capacitance_pf"]
        lines += [f'        pin ("{pin}") {{',
                  '            direction : "input";',
                  *(['            clock : "true";'] if pin == result.get("latch", {}).get("enable")
                    else []),
                  f"            capacitance : {number(_mean([rise, fall]))};",
                  f"            rise_capacitance : {number(rise)};",
                  f"            fall_capacitance : {number(fall)};",
                  f"            max_transition : {number(result['max_transition_ns'])};",
                  '            related_power_pin : "VPWR";',
                  '            related_ground_pin : "VGND";']
        if "latch" in result:
            lines += latch_pin_lines(result, pin)
        lines.append("        }")

    # OUTPUT
    lines += [f'        pin ("{result["output"]}") {{',
              '            direction : "output";',
              f'            function : "{result["function"]}";',
              *([f'            internal_node : "{result["statetable"]["node"]}";']
                if "statetable" in result else []),
              f"            max_capacitance : {number(result['max_capacitance_pf'])};",
              f"            max_transition : {number(result['max_transition_ns'])};",
              '            power_down_function : "(!VPWR + VGND)";',
              '            related_power_pin : "VPWR";',
              '            related_ground_pin : "VGND";']
    for arc in result["arcs"]:
        lines += ["            timing () {",
                  f'                related_pin : "{arc["pin"]}";',
                  f'                timing_sense : "{arc["sense"]}";',
                  f'                timing_type : "{arc.get("timing_type", "combinational")}";']
        for attribute, edge, key in TIMING_TABLES:
            lines += _table_lines(attribute, DELAY_TEMPLATE, arc["tables"][edge][key],
                                  slews, loads, 4)
        lines.append("            }")
    for arc in result["arcs"]:
        lines += ["            internal_power () {",
                  f'                related_pin : "{arc["pin"]}";']
        for attribute, edge, key in POWER_TABLES:
            lines += _table_lines(attribute, POWER_TEMPLATE, arc["tables"][edge][key],
                                  slews, loads, 4)
        lines.append("            }")
    lines += ["        }", "    }"]
    return lines


def latch_pin_lines(result, pin):
    """An input's own energy, and the setup, hold and pulse width that it is constrained by."""
    lines = ["            internal_power () {"]
    for edge in EDGES:
        lines += _line_lines(f"{edge}_power", INPUT_POWER_TEMPLATE,
                             result["input_power"][pin][edge], result["slews_ns"], 4)
    lines.append("            }")
    for entry in result["constraints"]:
        if entry["pin"] != pin:
            continue
        lines += ["            timing () {",
                  f'                related_pin : "{entry["related"]}";',
                  f'                timing_type : "{entry["timing_type"]}";']
        for edge in EDGES:
            lines += _table_lines(f"{edge}_constraint", CONSTRAINT_TEMPLATE, entry["tables"][edge],
                                  entry["related_slews_ns"], entry["constrained_slews_ns"], 4)
        lines.append("            }")
    for entry in result["pulse_widths"]:
        if entry["pin"] != pin:
            continue
        lines += ["            timing () {",
                  f'                related_pin : "{pin}";',
                  '                timing_type : "min_pulse_width";',
                  *_line_lines("rise_constraint", PULSE_TEMPLATE, entry["values_ns"],
                               entry["slews_ns"], 4),
                  "            }"]
    return lines


def library_text(paths):
    if not paths:
        raise ResultError("no characterisation results given")
    sources = [source_name(path) for path in paths]
    results = [read_result(path) for path in paths]

    corner = results[0]["corner"]
    for source, result in zip(sources, results):
        if any(result["corner"][key] != corner[key] for key in CORNER_KEYS):
            raise ResultError(f"{source} is at corner {result['corner']['library']}, "
                              f"{sources[0]} at {corner['library']}: one library holds one corner")
    cells = {}
    for source, result in zip(sources, results):
        if result["cell"] in cells:
            raise ResultError(f"{source} and {cells[result['cell']]} both hold {result['cell']}")
        cells[result["cell"]] = source

    lines = header_lines(corner, sources, latches=any("latch" in result for result in results))
    for result in results:
        lines += cell_lines(result)
    lines += ["}", ""]
    return "\n".join(lines)


def write_library(paths, out_path):
    """Nothing is written when any result is refused (ResultError)."""
    text = library_text(paths)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.liberty")
    parser.add_argument("--out", required=True, help="Liberty file of the corner")
    parser.add_argument("results", nargs="+", help="JSON of each cell at that corner")
    arguments = parser.parse_args(argv)
    try:
        out = write_library(arguments.results, arguments.out)
    except ResultError as err:
        print(f"gemel.liberty: {err}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
