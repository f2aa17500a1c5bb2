import argparse
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from gemel import cdl, provenance

TOLERANCE_PCT = 1.0
FIGURES = {"gate": "ANTENNAGATEAREA", "diffusion": "ANTENNADIFFAREA"}


class AntennarefError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str  # n or p
    drain: str
    gate: str
    source: str
    parameters: dict


@dataclass
class Row:
    pin: str
    figure: str
    lef: float | None
    extracted: float | None  # None when the figure is not compared
    kit: float | None
    error: float | None = None

    @property
    def passed(self):
        return self.error is None or abs(self.error) <= TOLERANCE_PCT


# LEF
def read_macro(path, cell):
    """{pin: {"direction", "use", "gate", "diffusion"}} of one MACRO, in the LEF's order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise AntennarefError(f"cannot read {path}: {err.strerror}") from None
    pins, name, inside = {}, None, False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not inside:
            inside = words == ["MACRO", cell]
            continue
        if words == ["END", cell]:
            return pins
        if name is None:
            if words[0] == "PIN" and len(words) == 2:
                name = words[1]
                if name in pins:
                    raise AntennarefError(f"{path}:{number}: PIN {name} given twice")
                pins[name] = dict.fromkeys(("direction", "use", *FIGURES))
            continue
        if words == ["END", name]:
            name = None
        elif words[0] in ("DIRECTION", "USE", *FIGURES.values()):
            key = next((key for key, keyword in FIGURES.items() if keyword == words[0]),
                       words[0].lower())
            if len(words) < 3 or words[-1] != ";" or pins[name][key] is not None:
                raise AntennarefError(f"{path}:{number}: unparsed '{line.strip()}' in {name}")
            if key in ("direction", "use"):
                pins[name][key] = words[1]
                continue
            try:
                if len(words) != 3:
                    raise ValueError
                pins[name][key] = float(words[1])
            except ValueError:
                raise AntennarefError(f"{path}:{number}: unparsed '{line.strip()}'") from None
    if not inside:
        raise AntennarefError(f"{path}: no MACRO {cell}")
    raise AntennarefError(f"{path}: MACRO {cell} has no END")


def signal_pins(pins):
    return {name: pin for name, pin in pins.items() if pin["use"] in (None, "SIGNAL")}


# NETLIST
def device(path, item):
    """One extracted device with its kind and its sizes and areas as numbers."""
    kinds = [kind for kind in "np" if f"{kind}fet" in item.model.lower()]
    if len(kinds) != 1:
        raise AntennarefError(f"{path}: device {item.name}: {item.model} is not an nfet or a pfet")
    parameters = {"w": item.w, "l": item.l}
    for key, value in item.params.items():
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise AntennarefError(f"{path}: device {item.name}: {key}={value} is not a plain "
                                  "number") from None
    return Device(item.name, kinds[0], item.d, item.g, item.s, parameters)


def read_subckt(path, cell):
    """(ports, devices) of one subcircuit of a Magic netlist or a CDL of the same form."""
    try:
        subckts = cdl.parse_extracted(path)
    except cdl.CdlError as err:
        raise AntennarefError(str(err)) from None
    if cell not in subckts:
        raise AntennarefError(f"{path}: no .subckt {cell}")
    subckt = subckts[cell]
    return subckt.ports, [device(path, item) for item in subckt.devices.values()]


def gate_area(devices, net):
    """Sum of W x L over the gates on net (um2)."""
    return sum(item.parameters["w"] * item.parameters["l"]
               for item in devices if item.gate == net)


def shared_kind(devices, net):
    """The n devices, or else the p devices, with a source or drain on net, if more than one
    and not all fingers of one stage (one gate net, one W and one L)."""
    for kind in "np":
        found = [item for item in devices
                 if item.kind == kind and net in (item.drain, item.source)]
        stages = {(item.gate, item.parameters["w"], item.parameters["l"]) for item in found}
        if len(found) > 1 and len(stages) > 1:
            return sorted({item.name for item in found})
    return []


def diffusion_area(path, devices, net):
    """Sum of the source and drain areas on net (um2)."""
    # Magic splits a diffusion between the fingers that share it (gemel_maj3_2's X: 0.14 um2 to
    # each of the two p fingers of a 0.28 um2 region, their sum the LEF's traced area), so the
    # sum is trusted for one stage's fingers; how it divides a diffusion among devices of other
    # gates or sizes has not been seen, so such a net is refused.
    names = shared_kind(devices, net)
    if names:
        raise AntennarefError(f"{path}: {net} has diffusions of {' '.join(names)}, which may "
                              "share one")
    area = 0.0
    for item in devices:
        for terminal, key in ((item.drain, "ad"), (item.source, "as")):
            if terminal != net:
                continue
            if key not in item.parameters:
                raise AntennarefError(f"{path}: device {item.name} has no {key} on {net}")
            area += item.parameters[key]
    return area


# COMPARISON
def difference_pct(lef, extracted):
    """The LEF's figure against the extraction's, in per cent; a missing LEF figure is zero."""
    lef = lef or 0.0
    if extracted == 0.0:
        return 0.0 if lef == 0.0 else math.inf
    return 100.0 * (lef - extracted) / extracted


def compare(cell, lef_path, netlist_path, kit=None):
    """Rows of (pin, figure) in the LEF's pin order; kit is read_macro of the kit cell."""
    pins = signal_pins(read_macro(lef_path, cell))
    ports, devices = read_subckt(netlist_path, cell)
    if kit is not None and sorted(signal_pins(kit)) != sorted(pins):
        raise AntennarefError(f"the kit cell has signal pins {' '.join(signal_pins(kit))}, "
                              f"{cell} has {' '.join(pins)}")
    rows = []
    for name, pin in pins.items():
        where = f"{lef_path}: {name}"
        if name not in ports:
            raise AntennarefError(f"{where} is not a port of {cell} in {netlist_path}")
        if pin["direction"] is None:
            raise AntennarefError(f"{where} has no DIRECTION")
        output = pin["direction"] != "INPUT"
        kit_pin = kit[name] if kit is not None else dict.fromkeys(FIGURES)

        extracted = gate_area(devices, name)
        if not output and pin["gate"] is None:
            raise AntennarefError(f"{where} has no ANTENNAGATEAREA")
        if pin["gate"] is not None and extracted == 0.0:
            raise AntennarefError(f"{where} is on no device gate in {netlist_path}")
        if pin["gate"] is not None or extracted or kit_pin["gate"] is not None:
            rows.append(Row(name, "gate", pin["gate"], extracted, kit_pin["gate"],
                            difference_pct(pin["gate"], extracted)))

        if output and pin["diffusion"] is None:
            raise AntennarefError(f"{where} has no ANTENNADIFFAREA")
        if output or pin["diffusion"] is not None or kit_pin["diffusion"] is not None:
            row = Row(name, "diffusion", pin["diffusion"], None, kit_pin["diffusion"])
            # An input should have no diffusion, but one that has is recorded rather than
            # refused, and compared only where the sum can be trusted.
            if output or not shared_kind(devices, name):
                row.extracted = diffusion_area(netlist_path, devices, name)
                row.error = difference_pct(row.lef, row.extracted)
            rows.append(row)
    return rows


def worst(rows):
    compared = [row for row in rows if row.error is not None]
    return max(compared, key=lambda row: abs(row.error), default=None)


# REPORT
def commit():
    try:
        return provenance.commit()
    except provenance.ProvenanceError as err:
        raise AntennarefError(str(err)) from None


def area(value):
    return "none" if value is None else f"{value:.6f}"


def markdown(sections, command, origin, kit_cell):
    heads = ["pin", "figure", "LEF", "extraction", *([kit_cell] if kit_cell else []),
             "difference", "result"]
    lines = [f"Made by `{command}` at commit {origin}. Areas are in um2, and the LEF's must "
             f"agree with Magic's extraction within {TOLERANCE_PCT:g} %.", ""]
    for title, rows in sections:
        lines += [f"{title}:", "", "| " + " | ".join(heads) + " |", "|---" * len(heads) + "|"]
        for row in rows:
            if row.error is None:
                extracted, difference, result = "not compared", "", "recorded"
            else:
                extracted, difference = area(row.extracted), f"{row.error:+.2f} %"
                result = "pass" if row.passed else "FAIL"
            cells = [row.pin, row.figure, area(row.lef), extracted,
                     *([area(row.kit)] if kit_cell else []), difference, result]
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.antennaref")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--extracted-dir", default="build/extracted")
    parser.add_argument("--kit-lef")
    parser.add_argument("--kit-cell")
    parser.add_argument("--out", default="build/reports/antennaref.md")
    args = parser.parse_args(argv)
    if (args.kit_lef is None) != (args.kit_cell is None):
        parser.error("--kit-lef and --kit-cell go together")
    command = shlex.join(["python", "-m", "gemel.antennaref",
                          *(sys.argv[1:] if argv is None else argv)])

    try:
        kit = read_macro(args.kit_lef, args.kit_cell) if args.kit_lef else None
        sections = []
        for cell in args.cells:
            lef_path = Path(args.lef_dir) / f"{cell}.lef"
            netlist_path = Path(args.extracted_dir) / f"{cell}.spice"
            sections.append((f"{cell}, {lef_path} against {netlist_path}",
                             compare(cell, lef_path, netlist_path, kit)))
        origin = commit()
    except AntennarefError as err:
        print(f"antennaref: {err}", file=sys.stderr)
        return 2

    text = markdown(sections, command, origin, args.kit_cell)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text)
    status = 0
    for cell, (_, rows) in zip(args.cells, sections):
        failed = [row for row in rows if not row.passed]
        if failed:
            furthest = worst(rows)
            print(f"antennaref: {cell}: {len(failed)} areas differ from the extraction by more "
                  f"than {TOLERANCE_PCT:g} %, the most the {furthest.figure} of {furthest.pin} "
                  f"at {furthest.error:+.2f} %", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
