import os
import re
from pathlib import Path

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SUPPLIES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


class DeckError(Exception):
    pass


def models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    path = Path(root) / MODELS
    if not path.is_file():
        raise DeckError(f"no models at {path}")
    return path


def read_netlist(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise DeckError(f"cannot read {path}: {err}") from None


def subckt_ports(netlist, cell):
    """The port list of CELL's .subckt line in a flat netlist."""
    text = read_netlist(netlist)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise DeckError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


def nodes_present(netlist, cell, nodes):
    """Fail unless CELL's subcircuit in the netlist has a net of each name in `nodes`."""
    text = read_netlist(netlist)
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.M | re.I | re.S)
    if not body:
        raise DeckError(f"{netlist}: no .subckt {cell} closed by .ends")
    words = {word.lower() for word in re.split(r"[\s=]+", body.group(0))}
    absent = [node for node in nodes if node.lower() not in words]
    if absent:
        raise DeckError(f"{netlist}: {cell} has no net {' '.join(absent)} (the storage nodes "
                        "must keep their names through extraction)")


def level_param(pin, index):
    return f"lvl_{pin.lower()}_{index}"


def edge_param(index):
    return f"t{index + 1}"


def rest_param(node):
    return "rest_" + re.sub(r"\W", "_", node.lower())


def source_line(pin, edges):
    """A PWL source at level 0, ramping at each edge time to the next level."""
    points = [f"0 {{{level_param(pin, 0)}}}"]
    for k in range(edges):
        time = edge_param(k)
        points.append(f"{{{time}}} {{{level_param(pin, k)}}}")
        points.append(f"{{{time}+ramp}} {{{level_param(pin, k + 1)}}}")
    return f"V{pin} {pin} 0 pwl({' '.join(points)})"


def parameters(inputs, edges):
    times = " ".join(f"{edge_param(k)}={(k + 1) * 1e-9:g}" for k in range(edges))
    levels = " ".join(f"{level_param(pin, k)}=0" for pin in inputs for k in range(edges + 1))
    return [f".param cload=1e-15 ramp=1e-10 {times}", f".param {levels}"]


def circuit(cell, corner, netlist, inputs, outputs, edges=2, held=()):
    """The cell, its sources and loads; each node in `held` gets a nodeset by parameter."""
    ports = subckt_ports(netlist, cell)
    unknown = [p for p in ports if p not in SUPPLIES and p not in inputs and p not in outputs]
    missing = [p for p in (*inputs, *outputs, "VPWR", "VGND") if p not in ports]
    if unknown or missing:
        raise DeckError(f"{netlist}: ports {' '.join(ports)} do not match inputs "
                        f"{' '.join(inputs)} and outputs {' '.join(outputs)}")
    connections = " ".join(SUPPLIES.get(p, p) for p in ports)
    lines = [
        f"* {cell} at {corner.name}: characterisation circuit",
        f'.lib "{models_path()}" {corner.process}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        ".option seed=1",
        f".param vdd={corner.vdd:g}",
        *parameters(inputs, edges),
        "",
        "VVPWR VPWR 0 {vdd}",
        "VVGND VGND 0 0",
        *(source_line(pin, edges) for pin in inputs),
        f"XDUT {connections} {cell}",
        *(f"CLOAD{k} {pin} 0 {{cload}}" for k, pin in enumerate(outputs)),
        *(f".param {rest_param(pin)}=0" for pin in held),
        *(f".nodeset v({pin})={{{rest_param(pin)}}}" for pin in held),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def signoff_environment(name, bench):
    """A variable that sign-off sets for a command bench; a bench run outside it stops."""
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set: {bench} runs as a sign-off command bench")
    return value


# THE KIT'S CELLS IN A BENCH
KIT = "sky130_fd_sc_hd__"
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BENCH_SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    return Path(root) / KIT_LIBRARY


def kit_subckt(library, cell):
    """A cell's .subckt as the kit's spice library writes it."""
    text = read_netlist(library)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b.*?$", text,
                      re.M | re.I | re.S)
    if not match:
        raise DeckError(f"{library}: no .subckt {cell} closed by .ends")
    return match.group(0)


def kit_cells(folder, cells):
    """The kit's schematic subcircuits of `cells` in one file of the run folder."""
    library = kit_library()
    path = Path(folder) / "kit_cells.spice"
    path.write_text("\n\n".join(kit_subckt(library, name) for name in dict.fromkeys(cells))
                    + "\n")
    return path


def corner_lines(corner):
    """The models, temperature and vdd of a corner, for a deck run outside sign-off."""
    return [f'.lib "{models_path()}" {corner.process}', f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}"]


def deck_lines(title, includes, body):
    """A bench's deck: its title line, the files it includes, its circuit and .end."""
    return [f"* {title}", *(f'.include "{path}"' for path in includes), "", *body, ".end"]


def instance(name, cell, ports, nets):
    """An instance line with a net for each port, in the subcircuit's order."""
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise DeckError(f"{cell}: no net for port {' '.join(unknown)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def pwl(name, node, points, vdd):
    """A PWL voltage source from (seconds, level) points, levels in units of vdd."""
    pairs = " ".join(f"{time:.9g} {level * vdd:.6g}" for time, level in points)
    return f"{name} {node} 0 pwl({pairs})"
