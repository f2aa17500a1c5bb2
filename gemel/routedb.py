import argparse
import json
import sys

import odb
from openroad import Design, Tech

POWER_TYPES = ("POWER", "GROUND")
ROW_ORIENTS = ("R0", "MX", "MY", "R180")


class ProbeError(Exception):
    pass


# TCL
def tcl(design, command):
    # evalTclString logs a Tcl error and returns normally, so every command runs under catch.
    status = design.evalTclString(f"catch {{{command}}} routedb_message")
    if status != "0":
        message = design.evalTclString("set routedb_message")
        raise ProbeError(f"{command}: {message}")
    return design.evalTclString("set routedb_message")


def pin_access(design, layers, min_access_points):
    tcl(design, f"set_routing_layers -signal {layers}")
    tcl(design, f"pin_access -min_access_points {min_access_points}")


# GEOMETRY
def box(rect):
    return [rect.xMin(), rect.yMin(), rect.xMax(), rect.yMax()]


def grid(values, what):
    if len(values) < 2:
        raise ProbeError(f"{what}: fewer than two tracks")
    pitch = values[1] - values[0]
    if pitch <= 0 or any(b - a != pitch for a, b in zip(values, values[1:])):
        raise ProbeError(f"{what}: tracks not evenly spaced")
    return [values[0], pitch, len(values)]


def tracks(block):
    found = {}
    for track_grid in block.getTrackGrids():
        layer = track_grid.getTechLayer().getName()
        if layer == "li1":
            found["li1_x"] = grid(list(track_grid.getGridX()), "li1 x")
        elif layer == "met1":
            found["met1_y"] = grid(list(track_grid.getGridY()), "met1 y")
    if set(found) != {"li1_x", "met1_y"}:
        raise ProbeError("the block has no li1 or no met1 track grid")
    return found


def pin_shapes(iterm):
    transform = iterm.getInst().getTransform()
    shapes = []
    for mpin in iterm.getMTerm().getMPins():
        for geometry in mpin.getGeometry():
            layer = geometry.getTechLayer()
            if layer is None:
                continue
            corners = [odb.Point(geometry.xMin(), geometry.yMin()),
                       odb.Point(geometry.xMax(), geometry.yMax())]
            for corner in corners:
                transform.apply(corner)
            xs = sorted(corner.x() for corner in corners)
            ys = sorted(corner.y() for corner in corners)
            shapes.append([layer.getName(), xs[0], ys[0], xs[1], ys[1]])
    return shapes


def cell_access_points(block):
    return sum(1 for access_point in block.getAccessPoints() if access_point.getMPin() is not None)


def signal_iterms(inst):
    return [iterm for iterm in inst.getITerms() if iterm.getSigType() not in POWER_TYPES]


def areas(block):
    # report_design_area's rule: every instance but fill (CORE SPACER) counts, taps included.
    core = block.getCoreArea()
    cells = 0
    for inst in block.getInsts():
        master = inst.getMaster()
        if not master.isFiller():
            cells += master.getWidth() * master.getHeight()
    return {"cells": cells, "core": core.dx() * core.dy()}


# ANTENNA AREAS
def summed(entries):
    return sum((area for area, _ in entries), 0.0)


def antenna_areas(masters):
    """{master: {pin: {direction, gate_area, diff_area}}} of the signal pins, as the LEFs gave them."""
    found = {}
    for master in masters:
        pins = {}
        for mterm in master.getMTerms():
            if mterm.getSigType() in POWER_TYPES:
                continue
            gate = 0.0
            if mterm.hasDefaultAntennaModel():
                gate = summed(mterm.getDefaultAntennaModel().getGateArea())
            pins[mterm.getName()] = {"direction": mterm.getIoType(), "gate_area": gate,
                                     "diff_area": summed(mterm.getDiffArea())}
        found[master.getName()] = pins
    return found


# ACCESS POINTS
def points_by_pin(block, master):
    points = {}
    for access_point in block.getAccessPoints():
        mpin = access_point.getMPin()
        if mpin is None or mpin.getMaster().getName() != master.getName():
            continue
        x, y = access_point.getPoint()
        points[access_point.getId()] = (mpin.getMTerm().getName(),
                                        [x, y, access_point.getLayer().getName()])
    return points


def access_classes(block, master, instances):
    # dbMPin.getPinAccess() cannot be read from Python, so the access points of each pin-access
    # class are found by clearing the classes from the last down and noting which points go.
    # This destroys the pin access of the master: it runs last, and the database is never written.
    count = max(inst.getPinAccessIdx() for inst in instances) + 1
    if count > len(instances):
        raise ProbeError(f"{master.getName()}: pin-access class {count - 1} for {len(instances)} instances")
    remaining = points_by_pin(block, master)
    classes = {}
    for index in reversed(range(count)):
        master.clearPinAccess(index)
        kept = points_by_pin(block, master)
        if not set(kept) <= set(remaining):
            raise ProbeError(f"{master.getName()}: clearing class {index} added access points")
        gone = {key: remaining[key] for key in remaining if key not in kept}
        by_pin = {}
        for key in sorted(gone):
            pin, point = gone[key]
            by_pin.setdefault(pin, []).append(point)
        classes[index] = by_pin
        remaining = kept
    if remaining:
        raise ProbeError(f"{master.getName()}: {len(remaining)} access points in no class")
    return classes


def instance_record(inst):
    master = inst.getMaster()
    return {"name": inst.getName(), "master": master.getName(), "orient": inst.getOrient(),
            "bbox": box(inst.getBBox()), "width": master.getWidth(),
            "height": master.getHeight(), "dont_touch": bool(inst.isDoNotTouch())}


def access_records(block, instances):
    by_master = {}
    for inst in instances:
        if inst.getOrient() not in ROW_ORIENTS:
            raise ProbeError(f"{inst.getName()}: orientation {inst.getOrient()} is not a row's")
        by_master.setdefault(inst.getMaster().getName(), []).append(inst)
    records, unconnected = [], []
    for name in sorted(by_master):
        members = by_master[name]
        classes = access_classes(block, members[0].getMaster(), members)
        for inst in members:
            by_pin = classes[inst.getPinAccessIdx()]
            for iterm in signal_iterms(inst):
                pin = iterm.getMTerm().getName()
                # FlexPA leaves out pins on no net, so they have no count.
                if iterm.getNet() is None:
                    unconnected.append(f"{inst.getName()}/{pin}")
                    continue
                records.append({"instance": inst.getName(), "pin": pin,
                                "shapes": pin_shapes(iterm), "points": by_pin.get(pin, [])})
    return records, unconnected


# MODES
def design_of_lefs(args):
    """A design on the technology LEF and the cells' LEFs, with nothing placed yet."""
    tech = Tech()
    tech.readLef(args.tech_lef)
    for path in args.lef:
        tech.readLef(path)
    return tech, Design(tech)


def alone(args):
    tech, design = design_of_lefs(args)
    db = tech.getDB()
    master = db.findMaster(args.cell)
    if master is None:
        raise ProbeError(f"no master {args.cell} in {' '.join(args.lef)}")
    site = master.getSite()
    if site is None or site.getName() != args.site:
        raise ProbeError(f"{args.cell}: not on site {args.site}")
    width, height = master.getWidth(), master.getHeight()
    if width % site.getWidth() or height != site.getHeight():
        raise ProbeError(f"{args.cell}: {width} x {height} is not a whole number of sites")

    # One instance in each orientation a row gives, each at the origin of its own row with an
    # empty row between, so that no instance has a neighbour.
    chip = odb.dbChip_create(db, db.getTech())
    block = odb.dbBlock_create(chip, "alone")
    rows = 2 * len(ROW_ORIENTS) - 1
    block.setDieArea(odb.Rect(0, 0, width, rows * height))
    block.setCoreArea(odb.Rect(0, 0, width, rows * height))
    instances = []
    for index, orient in enumerate(ROW_ORIENTS):
        y = 2 * index * height
        row_orient = "R0" if orient in ("R0", "MY") else "MX"
        odb.dbRow_create(block, f"ROW_{index}", site, 0, y, row_orient, "HORIZONTAL",
                         width // site.getWidth(), site.getWidth())
        inst = odb.dbInst_create(block, master, f"{args.cell}_{orient}")
        inst.setOrient(orient)
        inst.setLocation(0, y)
        inst.setPlacementStatus("PLACED")
        for iterm in signal_iterms(inst):
            iterm.connect(odb.dbNet_create(block, f"{inst.getName()}_{iterm.getMTerm().getName()}"))
        instances.append(inst)

    tcl(design, f"source {args.tracks}")
    pin_access(design, args.layers, args.min_access_points)
    total = cell_access_points(block)
    pins = [{"instance": inst.getName(), "pin": iterm.getMTerm().getName(),
             "net": iterm.getNet().getName(), "shapes": pin_shapes(iterm),
             "preferred": len(iterm.getPrefAccessPoints())}
            for inst in instances for iterm in signal_iterms(inst)]
    records, unconnected = access_records(block, instances)
    return {"mode": "alone", "cell": args.cell, "dbu_per_micron": db.getTech().getDbUnitsPerMicron(),
            "tracks": tracks(block), "access_points_total": total,
            "instances": [instance_record(inst) for inst in instances], "pins": pins,
            "access": records, "unconnected": unconnected}


def block_mode(args):
    tech = Tech()
    design = Design(tech)
    design.readDb(args.db)
    block = design.getBlock()
    if block is None:
        raise ProbeError(f"{args.db}: no block")
    db = tech.getDB()

    utilisation = {"report_design_area": float(tcl(design, "rsz::utilization")),
                   "routed": areas(block)}
    placed_db = odb.dbDatabase.create()
    if odb.read_db(placed_db, args.placed) is None or placed_db.getChip() is None:
        raise ProbeError(f"cannot read {args.placed}")
    utilisation["placed"] = areas(placed_db.getChip().getBlock())

    instances = [inst for inst in block.getInsts() if not inst.getMaster().isFiller()]
    # The flow's own pin access is read before pin_access below replaces it.
    pins = []
    for inst in instances:
        for iterm in signal_iterms(inst):
            net = iterm.getNet()
            if net is None:
                continue
            pins.append({"instance": inst.getName(), "pin": iterm.getMTerm().getName(),
                         "net": net.getName(), "shapes": pin_shapes(iterm),
                         "preferred": len(iterm.getPrefAccessPoints())})

    gemel = [inst for inst in instances if inst.getMaster().getName().startswith(args.prefix)]
    masters = {inst.getMaster().getName(): inst.getMaster() for inst in gemel}
    antenna = antenna_areas(masters[name] for name in sorted(masters))

    pin_access(design, args.layers, args.min_access_points)
    total = cell_access_points(block)
    records, unconnected = access_records(block, gemel)
    return {"mode": "block", "block": block.getName(), "dbu_per_micron": db.getTech().getDbUnitsPerMicron(),
            "tracks": tracks(block), "access_points_total": total, "utilisation": utilisation,
            "instances": [instance_record(inst) for inst in instances], "pins": pins,
            "antenna": antenna, "access": records, "unconnected": unconnected}


def netlist(args):
    _, design = design_of_lefs(args)
    tcl(design, f"read_verilog {args.verilog}")
    tcl(design, f"link_design {args.top}")
    block = design.getBlock()
    instances = [{"name": inst.getName(), "master": inst.getMaster().getName()}
                 for inst in block.getInsts()]
    return {"mode": "netlist", "top": args.top, "instances": instances}


def main():
    parser = argparse.ArgumentParser(prog="openroad -python routedb.py")
    modes = parser.add_subparsers(dest="mode", required=True)
    for name in ("alone", "netlist"):
        mode = modes.add_parser(name)
        mode.add_argument("--tech-lef", required=True)
        mode.add_argument("--lef", action="append", required=True)
    modes.choices["alone"].add_argument("--cell", required=True)
    modes.choices["alone"].add_argument("--site", required=True)
    modes.choices["alone"].add_argument("--tracks", required=True)
    modes.choices["netlist"].add_argument("--verilog", required=True)
    modes.choices["netlist"].add_argument("--top", required=True)
    block_parser = modes.add_parser("block")
    block_parser.add_argument("--db", required=True)
    block_parser.add_argument("--placed", required=True)
    block_parser.add_argument("--prefix", required=True)
    for name in ("alone", "block"):
        modes.choices[name].add_argument("--layers", required=True)
        modes.choices[name].add_argument("--min-access-points", type=int, required=True)
    for mode in modes.choices.values():
        mode.add_argument("--out", required=True)
    args = parser.parse_args(sys.argv[1:])

    try:
        result = {"alone": alone, "block": block_mode, "netlist": netlist}[args.mode](args)
    except ProbeError as err:
        print(f"routedb error: {err}", file=sys.stderr)
        sys.exit(2)
    with open(args.out, "w") as out:
        json.dump(result, out, separators=(",", ":"))
        out.write("\n")


if __name__ == "__main__":
    main()
