import argparse
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from gemel import access, provenance, tech

PROJECT_ROOT = Path(__file__).resolve().parents[1]
PROBE = Path(__file__).with_name("routedb.py")
DEFAULT_SPEC = PROJECT_ROOT / "spec" / "routing.toml"
DEFAULT_PENDING = PROJECT_ROOT / "signoff" / "pending"
DEFAULT_REPORT = PROJECT_ROOT / "build" / "reports" / "routing.md"

PLATFORM = "sky130hd"
SITE = "unithd"
ROUTING_LAYERS = "met1-met5"   # the platform's MIN_ROUTING_LAYER and MAX_ROUTING_LAYER
FLOW_VARIANT = "base"
PREFIX = "gemel_"
# FlexPA stops adding points to a pin once it holds -min_access_points of them (3 in the
# flow), so the count runs with a bound no pin of ours reaches.
COUNT_BOUND = 100
# ORFS prints the metric to 6 significant figures.
METRIC_TOLERANCE = 1e-6
PLACED_METRIC = "detailedplace__design__instance__utilization"

BLOCK_LIMITS = {
    "utilisation_pct_min": ("utilisation_pct", "min"),
    "pin_access_violations_max": ("pin_access_violations", "max"),
    "route_violations_max": ("route_violations", "max"),
    "swapped_cells_max": ("swapped_cells", "max"),
    "antenna_violations_max": ("antenna_violations", "max"),
    "handshake_codes_min": ("handshake_codes", "min"),
}
MEASURED = ("utilisation_pct", "pin_access_violations", "route_violations", "swapped_cells",
            "antenna_violations", "access_points")
SOURCE_KINDS = ("net", "inst", "iterm", "bterm", "obstruction")


class RouteError(Exception):
    pass


# SPECIFICATION
@dataclass
class Limit:
    item: str
    sense: str
    value: int | float
    stretch: int | float | None = None

    def met(self, measured, bound=None):
        bound = self.value if bound is None else bound
        return measured >= bound if self.sense == "min" else measured <= bound

    def text(self, bound):
        return f"{'>=' if self.sense == 'min' else '<='} {bound}"


@dataclass
class Spec:
    access: Limit
    blocks: dict


def number(table, key, where):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RouteError(f"{where}: {key} is not a number")
    return value


def read_spec(path):
    try:
        with Path(path).open("rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise RouteError(f"cannot read {path}: {err}") from None
    if set(data) - {"pin_access", "block"}:
        raise RouteError(f"{path}: tables this check does not know: {sorted(set(data) - {'pin_access', 'block'})}")

    table = data.get("pin_access")
    if not isinstance(table, dict) or "min_access_points" not in table:
        raise RouteError(f"{path}: no [pin_access] min_access_points")
    unknown = set(table) - {"min_access_points", "min_access_points_stretch"}
    if unknown:
        raise RouteError(f"{path}: [pin_access] has keys this check does not know: {sorted(unknown)}")
    access_limit = Limit("access_points", "min", number(table, "min_access_points", path))
    if "min_access_points_stretch" in table:
        access_limit.stretch = number(table, "min_access_points_stretch", path)

    blocks = {}
    known = set(BLOCK_LIMITS) | {key + "_stretch" for key in BLOCK_LIMITS}
    for name, limits in data.get("block", {}).items():
        where = f"{path} [block.{name}]"
        unknown = set(limits) - known
        if unknown:
            raise RouteError(f"{where}: keys this check does not know: {sorted(unknown)}")
        block_limits = []
        for key, (item, sense) in BLOCK_LIMITS.items():
            if key not in limits:
                continue
            limit = Limit(item, sense, number(limits, key, where))
            if key + "_stretch" in limits:
                limit.stretch = number(limits, key + "_stretch", where)
            block_limits.append(limit)
        blocks[name] = block_limits
    return Spec(access_limit, blocks)


# PENDING
def read_pending(path):
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise RouteError(f"cannot read {path}: {err}") from None
    rows = []
    for line in text.splitlines():
        fields = line.split(None, 1)
        if fields and fields[0].startswith("routing:"):
            rows.append(fields[0])
    return rows


def covers(row, key):
    if row.endswith("*"):
        return key.startswith(row[:-1])
    return key == row or key.startswith(row + ":")


# RESULTS
@dataclass
class Item:
    key: str
    subject: str
    name: str
    measured: str
    limit: str = ""
    stretch: str = ""
    state: str = "pass"
    note: str = ""


@dataclass
class Results:
    items: list = field(default_factory=list)
    alone: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    pending: dict = field(default_factory=dict)

    def error(self, key, subject, name, message):
        self.items.append(Item(key, subject, name, "cannot be measured", state="error", note=message))


def judge(key, subject, limit, measured, shown, note=""):
    state = "pass" if limit.met(measured) else "miss"
    stretch = ""
    if limit.stretch is not None:
        stretch = f"{limit.text(limit.stretch)} ({'met' if limit.met(measured, limit.stretch) else 'not met'})"
    return Item(key, subject, limit.item, shown, limit.text(limit.value), stretch, state, note)


def apply_pending(results, rows):
    excused = {row: [] for row in rows}
    for item in results.items:
        if item.state != "miss":
            continue
        for row in rows:
            if covers(row, item.key):
                item.state = "pending"
                excused[row].append(item.key)
    results.pending = excused


# ROUTER REPORTS
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
COMPLETE = "[INFO DRT-0198] Complete detail routing."
NO_ACCESS = re.compile(r"#stdCellPinNoAp\s+= (\d+)")


def route_log_figures(text, source):
    violations = None
    last = None
    no_access = None
    for line_number, line in enumerate(text.splitlines(), 1):
        if "DRT-0199" in line:
            match = VIOLATIONS.fullmatch(line.strip())
            if match is None:
                raise RouteError(f"{source}:{line_number}: unparsed line: {line.strip()}")
            last = int(match.group(1))
        elif line.strip() == COMPLETE:
            if last is None:
                raise RouteError(f"{source}:{line_number}: detailed routing completes with no violation count")
            violations = last
        elif line.startswith("#stdCellPinNoAp"):
            match = NO_ACCESS.fullmatch(line.strip())
            if match is None:
                raise RouteError(f"{source}:{line_number}: unparsed line: {line.strip()}")
            no_access = int(match.group(1))
    if violations is None:
        raise RouteError(f"{source}: no completed detailed routing (DRT-0198) with its violation count")
    if no_access is None:
        raise RouteError(f"{source}: no pin access summary (#stdCellPinNoAp)")
    return violations, no_access


@dataclass
class Marker:
    kind: str
    sources: list
    box: tuple
    layer: str


BBOX = re.compile(r"bbox = \(\s*(-?[\d.]+),\s*(-?[\d.]+)\s*\) - \(\s*(-?[\d.]+),\s*(-?[\d.]+)\s*\) on Layer (\S+)")


def sources(text, where):
    found = []
    for token in text.split():
        kind, colon, name = token.partition(":")
        if not colon or kind not in SOURCE_KINDS:
            raise RouteError(f"{where}: unparsed source {token}")
        found.append((kind, name))
    return found


def drc_markers(text, dbu_per_micron, source):
    markers = []
    current = None
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"{source}:{line_number}"
        if line.startswith("violation type:"):
            current = {"kind": line.partition(":")[2].strip()}
            markers.append(current)
        elif current is None:
            raise RouteError(f"{where}: unparsed line: {line}")
        elif line.startswith("srcs:") and "sources" not in current:
            current["sources"] = sources(line.partition(":")[2], where)
        elif line.startswith("comment:"):
            continue
        elif line.startswith("bbox =") and "box" not in current:
            match = BBOX.fullmatch(line)
            if match is None:
                raise RouteError(f"{where}: unparsed line: {line}")
            current["box"] = tuple(round(float(value) * dbu_per_micron) for value in match.groups()[:4])
            current["layer"] = match.group(5)
        else:
            raise RouteError(f"{where}: unparsed line: {line}")
    for marker in markers:
        if "box" not in marker or "sources" not in marker or not marker["kind"]:
            raise RouteError(f"{source}: violation {marker.get('kind', '')!r} without its sources or box")
    return [Marker(marker["kind"], marker["sources"], marker["box"], marker["layer"]) for marker in markers]


# ANTENNA CHECK
# The route step ends with check_antennas -report_file, so the last ANT-0002 of its log counts the
# nets of that report.
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_REPORT_LINES = (
    re.compile(r"Pin:\s+\S+ \(\S+\)"),
    re.compile(r"Layer: \S+"),
    re.compile(r"(Partial|Cumulative) (side )?area ratio:\s+[\d.]+"),
    re.compile(r"Required ratio:\s+[\d.]+ \((Gate|Side|Cumulative|Cumulative side|Diff) area\)( \(VIOLATED\))?"),
)


def antenna_log_count(text, source):
    count = None
    for line_number, line in enumerate(text.splitlines(), 1):
        if "ANT-0002" in line:
            match = ANTENNA_NETS.fullmatch(line.strip())
            if match is None:
                raise RouteError(f"{source}:{line_number}: unparsed line: {line.strip()}")
            count = int(match.group(1))
    if count is None:
        raise RouteError(f"{source}: no antenna check (ANT-0002) after routing")
    return count


def antenna_nets(text, source):
    """{net: [instance/pin]} of the nets that check_antennas's report marks VIOLATED."""
    nets, violated = {}, set()
    current = None
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        where = f"{source}:{line_number}"
        if not line:
            continue
        if line.startswith("Net: "):
            current = line[len("Net: "):].strip()
            if not current or current in nets:
                raise RouteError(f"{where}: net {current!r} named twice or not at all")
            nets[current] = []
        elif current is None or not any(pattern.fullmatch(line) for pattern in ANTENNA_REPORT_LINES):
            raise RouteError(f"{where}: unparsed line: {line}")
        elif line.startswith("Pin:"):
            nets[current].append(line.split()[1])
        elif line.endswith("(VIOLATED)"):
            violated.add(current)
    unmarked = sorted(set(nets) - violated)
    if unmarked:
        raise RouteError(f"{source}: nets {', '.join(unmarked)} listed with no violated ratio")
    return nets


def blind_inputs(probe, prefix=PREFIX):
    """(inputs, blind): the connected input pins of gemel instances, and those of them whose LEF
    gives no ANTENNAGATEAREA."""
    masters = {inst["name"]: inst["master"] for inst in probe["instances"]}
    inputs, blind = 0, []
    for pin in probe["pins"]:
        master = masters.get(pin["instance"], "")
        if not master.startswith(prefix):
            continue
        areas = probe["antenna"].get(master, {}).get(pin["pin"])
        if areas is None:
            raise RouteError(f"{pin['instance']}/{pin['pin']}: {master} has no antenna record of the pin")
        if areas["direction"] != "INPUT":
            continue
        inputs += 1
        if areas["gate_area"] <= 0:
            blind.append(f"{pin['instance']}/{pin['pin']} ({master})")
    return inputs, blind


def placed_metric(text, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as err:
        raise RouteError(f"cannot read {source}: {err}") from None
    value = metrics.get(PLACED_METRIC) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RouteError(f"{source}: no {PLACED_METRIC}")
    return value


# OPENROAD RESULTS
def flexpa_total(output, source):
    found = {}
    for key in ("stdCellValidPlanarAp", "stdCellValidViaAp"):
        values = re.findall(rf"^#{key}\s+= (\d+)$", output, re.M)
        if not values:
            raise RouteError(f"{source}: FlexPA printed no #{key}")
        found[key] = int(values[-1])
    return sum(found.values())


def require(data, key, kind, where):
    if key not in data or not isinstance(data[key], kind) or (isinstance(data[key], bool) and kind is not bool):
        raise RouteError(f"{where}: {key} missing or not {kind.__name__}")
    return data[key]


def check_shapes(shapes, where):
    for shape in shapes:
        if (not isinstance(shape, list) or len(shape) != 5 or not isinstance(shape[0], str)
                or not all(isinstance(value, int) for value in shape[1:])):
            raise RouteError(f"{where}: shape {shape!r} is not a layer and four numbers")


def check_probe(data, mode, where):
    if not isinstance(data, dict) or data.get("mode") != mode:
        raise RouteError(f"{where}: not a {mode} result")
    if mode == "netlist":
        for inst in require(data, "instances", list, where):
            require(inst, "name", str, where)
            require(inst, "master", str, where)
        return data
    require(data, "dbu_per_micron", int, where)
    require(data, "access_points_total", int, where)
    tracks = require(data, "tracks", dict, where)
    for key in ("li1_x", "met1_y"):
        grid = require(tracks, key, list, where)
        if len(grid) != 3 or not all(isinstance(value, int) for value in grid) or grid[1] <= 0:
            raise RouteError(f"{where}: track grid {key} is not origin, pitch, count")
    for inst in require(data, "instances", list, where):
        for key in ("name", "master", "orient"):
            require(inst, key, str, where)
        for key in ("width", "height"):
            require(inst, key, int, where)
        require(inst, "dont_touch", bool, where)
        if len(require(inst, "bbox", list, where)) != 4:
            raise RouteError(f"{where}: {inst['name']}: bbox is not four numbers")
    for pin in require(data, "pins", list, where):
        for key in ("instance", "pin", "net"):
            require(pin, key, str, where)
        check_shapes(require(pin, "shapes", list, where), where)
        require(pin, "preferred", int, where)
    for pin in require(data, "unconnected", list, where):
        if not isinstance(pin, str):
            raise RouteError(f"{where}: unconnected pin {pin!r} is not a name")
    for record in require(data, "access", list, where):
        for key in ("instance", "pin"):
            require(record, key, str, where)
        check_shapes(require(record, "shapes", list, where), where)
        for point in require(record, "points", list, where):
            if len(point) != 3 or not all(isinstance(value, int) for value in point[:2]):
                raise RouteError(f"{where}: {record['instance']}/{record['pin']}: bad access point {point}")
    if mode == "block":
        for master, pins in require(data, "antenna", dict, where).items():
            if not isinstance(pins, dict):
                raise RouteError(f"{where}: antenna areas of {master} are not a table")
            for pin, areas in pins.items():
                require(areas, "direction", str, where)
                for key in ("gate_area", "diff_area"):
                    require(areas, key, float, where)
        utilisation = require(data, "utilisation", dict, where)
        require(utilisation, "report_design_area", float, where)
        for key in ("placed", "routed"):
            figure = require(utilisation, key, dict, where)
            require(figure, "cells", int, where)
            if require(figure, "core", int, where) <= 0:
                raise RouteError(f"{where}: {key} core area is not positive")
    return data


def check_tracks(tracks, dbu, where):
    expected = {"li1_x": (tech.LI_TRACK_X0, tech.LI_TRACK_PITCH),
                "met1_y": (tech.M1_TRACK_Y0, tech.M1_TRACK_PITCH)}
    for key, (offset, pitch) in expected.items():
        origin, step, _ = tracks[key]
        if step != round(pitch * dbu) or (origin - round(offset * dbu)) % step:
            raise RouteError(f"{where}: {key} tracks start at {origin} every {step}, "
                             f"not {offset} + {pitch} k um")


# ACCESS POINTS
def signal_track_ys(height, dbu):
    origin, pitch = round(tech.M1_TRACK_Y0 * dbu), round(tech.M1_TRACK_PITCH * dbu)
    return {origin + pitch * j for j in range(1, height // pitch - 1)}


def cell_frame(x, y, inst):
    if inst["orient"] in ("MX", "R180"):
        y = inst["height"] - y
    if inst["orient"] in ("MY", "R180"):
        x = inst["width"] - x
    return x, y


def grid_offset(inst, tracks, dbu):
    # Where the block's tracks cross the cell, in the cell's own frame; the spec's grid is (0.23, 0.17).
    x0, y0 = inst["bbox"][:2]
    li_pitch, m1_pitch = tracks["li1_x"][1], tracks["met1_y"][1]
    x, y = cell_frame((tracks["li1_x"][0] - x0) % li_pitch, (tracks["met1_y"][0] - y0) % m1_pitch, inst)
    offset = (x % li_pitch, y % m1_pitch)
    expected = (round(tech.LI_TRACK_X0 * dbu), round(tech.M1_TRACK_Y0 * dbu))
    return None if offset == expected else offset


def inside(x, y, shapes):
    return any(layer == "li1" and x0 <= x <= x1 and y0 <= y <= y1 for layer, x0, y0, x1, y1 in shapes)


def on_track_points(record, inst, tracks, dbu):
    x0, y0 = inst["bbox"][:2]
    li_origin, li_pitch, li_count = tracks["li1_x"]
    m1_origin, m1_pitch, m1_count = tracks["met1_y"]
    usable = signal_track_ys(inst["height"], dbu)
    points = set()
    for x, y, layer in record["points"]:
        if layer != "li1":
            continue
        column, x_remainder = divmod(x0 + x - li_origin, li_pitch)
        row, y_remainder = divmod(y0 + y - m1_origin, m1_pitch)
        if x_remainder or y_remainder or not 0 <= column < li_count or not 0 <= row < m1_count:
            continue
        if y not in usable:
            continue
        if not inside(x0 + x, y0 + y, record["shapes"]):
            raise RouteError(f"{record['instance']}/{record['pin']}: access point ({x0 + x}, {y0 + y}) "
                             "lies off the pin: the instance frame was misread")
        points.add(cell_frame(x, y, inst))
    return sorted(points)


def access_counts(data):
    dbu = data["dbu_per_micron"]
    instances = {inst["name"]: inst for inst in data["instances"]}
    counts = {}
    for record in data["access"]:
        inst = instances.get(record["instance"])
        if inst is None:
            raise RouteError(f"access points of {record['instance']}, which is not in the block")
        if len(record["points"]) >= COUNT_BOUND:
            raise RouteError(f"{record['instance']}/{record['pin']}: {len(record['points'])} access points "
                             f"reach the bound of {COUNT_BOUND}, where FlexPA may have stopped")
        counts[(record["instance"], record["pin"])] = on_track_points(record, inst, data["tracks"], dbu)
    return counts


def least_pin(counts):
    if not counts:
        raise RouteError("no signal pin of a gemel cell to count")
    named = {f"{instance}/{pin}": len(points) for (instance, pin), points in counts.items()}
    return access.least(named)


def geometric_points(gds, cell, dbu):
    try:
        counts = access.count_from_gds(gds, cell)
    except access.AccessError as err:
        raise RouteError(str(err)) from None
    return {pin: sorted((round(x * dbu), round(y * dbu)) for x, y in points)
            for pin, points in counts.items()}


def point_text(points, dbu):
    return " ".join(f"({x / dbu:.3f},{y / dbu:.3f})" for x, y in points)


def mcon_enclosed(record, inst, point, dbu):
    x, y = cell_frame(*point, inst)
    x, y = x + inst["bbox"][0], y + inst["bbox"][1]
    half = round(tech.rule("ct.1") * dbu) // 2
    li1 = db.Region()
    for layer, *corners in record["shapes"]:
        if layer == "li1":
            li1.insert(db.Box(*corners))
    mcon = db.Region(db.Box(x - half, y - half, x + half, y + half))
    return (mcon - li1.merged()).is_empty()


def compare(subject, record, inst, openroad_points, geometric, dbu):
    pin = record["pin"]
    if geometric is None:
        return f"{subject} pin {pin}: the geometric count has no such pin"
    only_openroad = sorted(set(openroad_points) - set(geometric))
    only_geometric = sorted(set(geometric) - set(openroad_points))
    if not only_openroad and not only_geometric:
        return ""
    parts = [f"{subject} pin {pin}: OpenROAD {len(openroad_points)}, geometric {len(geometric)}"]
    partial = [point for point in only_openroad if not mcon_enclosed(record, inst, point, dbu)]
    whole = [point for point in only_openroad if point not in partial]
    if partial:
        parts.append(f"OpenROAD only {point_text(partial, dbu)}, where the mcon is not wholly on the "
                     "pin's li1: FlexPA lets the via's own li1 extend the pin, the spec asks for a full "
                     "mcon enclosure")
    if whole:
        parts.append(f"OpenROAD only {point_text(whole, dbu)}, where the GDS has met1 or mcon too near "
                     "for the geometric count")
    if only_geometric:
        parts.append(f"geometric only {point_text(only_geometric, dbu)}, where FlexPA finds no valid via")
    return "; ".join(parts)


# BLOCK FIGURES
def swapped_cells(source, routed, prefix=PREFIX):
    source_masters = {inst["name"]: inst["master"] for inst in source}
    routed_masters = {inst["name"]: inst["master"] for inst in routed}
    swapped = []
    for name in sorted(set(source_masters) | set(routed_masters)):
        before, after = source_masters.get(name), routed_masters.get(name)
        if before == after:
            continue
        if (before or "").startswith(prefix) or (after or "").startswith(prefix):
            swapped.append((name, before or "absent", after or "absent"))
    return swapped


def overlaps(box, shapes):
    bx0, by0, bx1, by1 = box
    return any(x0 <= bx1 and bx0 <= x1 and y0 <= by1 and by0 <= y1 for _, x0, y0, x1, y1 in shapes)


def pin_access_violations(pins, markers, log_no_access, source):
    found = {}
    for pin in pins:
        if pin["preferred"] == 0:
            found[(pin["instance"], pin["pin"])] = "no access point"
    if log_no_access and not found:
        raise RouteError(f"{source}: FlexPA reports {log_no_access} pins with no access point, "
                         "the database none")
    by_instance = {}
    for pin in pins:
        by_instance.setdefault(pin["instance"], []).append(pin)
    for marker in markers:
        for kind, name in marker.sources:
            if kind == "iterm":
                instance, _, pin_name = name.rpartition("/")
                found.setdefault((instance, pin_name), f"{marker.kind} on {marker.layer}")
            elif kind == "inst":
                for pin in by_instance.get(name, []):
                    if overlaps(marker.box, pin["shapes"]):
                        found.setdefault((name, pin["pin"]), f"{marker.kind} on {marker.layer}")
    return found


def utilisation_pct(figure):
    return Fraction(100 * figure["cells"], figure["core"])


# BLOCK
@dataclass
class BlockInputs:
    database: Path
    placed: Path
    metrics: Path
    route_log: Path
    drc_report: Path
    antenna_report: Path
    source: Path

    @classmethod
    def of(cls, build, blocks, name):
        work = Path(build) / "blocks" / name
        tail = Path(PLATFORM) / name / FLOW_VARIANT
        results, logs, reports = (work / part / tail for part in ("results", "logs", "reports"))
        return cls(results / "6_final.odb", results / "3_5_place_dp.odb", logs / "3_5_place_dp.json",
                   logs / "5_2_route.log", reports / "5_route_drc.rpt", reports / "drt_antennas.log",
                   Path(blocks) / name / f"{name}.v")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise RouteError(f"cannot read {path}: {err.strerror}") from None


def read_flow_reports(inputs):
    route_text = read_text(inputs.route_log)
    route_log = route_log_figures(route_text, inputs.route_log)
    metric = placed_metric(read_text(inputs.metrics), inputs.metrics)
    drc_text = read_text(inputs.drc_report)
    antenna = (antenna_log_count(route_text, inputs.route_log),
               antenna_nets(read_text(inputs.antenna_report), inputs.antenna_report))
    for path in (inputs.placed, inputs.source):
        if not path.is_file():
            raise RouteError(f"cannot read {path}: no such file")
    return route_log, metric, drc_text, antenna


def antenna_item(key, name, limit, probe, antenna):
    log_count, nets = antenna
    if log_count != len(nets):
        raise RouteError(f"{name}: the route log's antenna check counts {log_count} nets, its report "
                         f"lists {len(nets)}")
    inputs, blind = blind_inputs(probe)
    if blind:
        return Item(f"{key}:antenna_violations", name, limit.item, "cannot be measured",
                    limit.text(limit.value), "", "error",
                    f"gemel input pins with no ANTENNAGATEAREA, to which the count is blind: "
                    f"{', '.join(blind[:5])}" + (f" and {len(blind) - 5} more" if len(blind) > 5 else ""))
    note = "; ".join(f"{net} ({', '.join(pins)})" for net, pins in sorted(nets.items())[:5])
    if not nets:
        note = f"check_antennas after routing; all {inputs} gemel input pins carry ANTENNAGATEAREA"
    return judge(f"{key}:antenna_violations", name, limit, len(nets), str(len(nets)), note)


def judge_block(name, limits, access_limit, probe, netlist, route_log, drc_report, metric, geometric,
                antenna):
    items, notes, rows = [], [], []
    dbu = probe["dbu_per_micron"]
    check_tracks(probe["tracks"], dbu, name)
    by_item = {limit.item: limit for limit in limits}
    key = f"routing:{name}"

    routed_pct = utilisation_pct(probe["utilisation"]["routed"])
    report_pct = 100 * probe["utilisation"]["report_design_area"]
    if abs(float(routed_pct) - report_pct) > 1e-6:
        raise RouteError(f"{name}: report_design_area's {report_pct:.4f} % differs from the sum of "
                         f"cells, {float(routed_pct):.4f} %")
    placed_pct = utilisation_pct(probe["utilisation"]["placed"])
    if abs(float(placed_pct) - 100 * metric) > 100 * METRIC_TOLERANCE:
        raise RouteError(f"{name}: ORFS's {PLACED_METRIC} {metric} differs from "
                         f"3_5_place_dp.odb's {float(placed_pct) / 100:.7f}")
    if "utilisation_pct" in by_item:
        shown = f"{float(placed_pct):.3f}"
        note = (f"after detailed placement; routed {float(routed_pct):.2f}, "
                f"report_design_area {report_pct:.2f}, ORFS {100 * metric:.4f}")
        items.append(judge(f"{key}:utilisation_pct", name, by_item["utilisation_pct"], placed_pct, shown, note))

    violations, log_no_access = route_log
    if violations != len(drc_report):
        raise RouteError(f"{name}: the router's log counts {violations} violations, its report lists "
                         f"{len(drc_report)}")
    if "route_violations" in by_item:
        note = "; ".join(f"{marker.kind} on {marker.layer}" for marker in drc_report[:5])
        items.append(judge(f"{key}:route_violations", name, by_item["route_violations"], violations,
                           str(violations), note))

    if "pin_access_violations" in by_item:
        found = pin_access_violations(probe["pins"], drc_report, log_no_access, name)
        note = "; ".join(f"{inst}/{pin}: {why}" for (inst, pin), why in sorted(found.items())[:5])
        items.append(judge(f"{key}:pin_access_violations", name, by_item["pin_access_violations"],
                           len(found), str(len(found)), note))

    if "swapped_cells" in by_item:
        swapped = swapped_cells(netlist["instances"], probe["instances"])
        note = "; ".join(f"{inst}: {before} -> {after}" for inst, before, after in swapped[:5])
        items.append(judge(f"{key}:swapped_cells", name, by_item["swapped_cells"], len(swapped),
                           str(len(swapped)), note))

    if "antenna_violations" in by_item:
        items.append(antenna_item(key, name, by_item["antenna_violations"], probe, antenna))

    counts = access_counts(probe)
    instances = {inst["name"]: inst for inst in probe["instances"]}
    pin_name, least = least_pin(counts)
    items.append(judge(f"{key}:access_points", name, access_limit, least, f"{least} ({pin_name})",
                       "on-track points of every signal pin of every gemel instance"))
    records = {(record["instance"], record["pin"]): record for record in probe["access"]}
    by_instance = {}
    for (instance, pin), points in sorted(counts.items()):
        by_instance.setdefault(instance, []).append((pin, points))
        inst = instances[instance]
        difference = compare(f"{name} {instance} ({inst['master']} {inst['orient']})",
                             records[(instance, pin)], inst, points,
                             geometric.get(inst["master"], {}).get(pin), dbu)
        if difference:
            notes.append(difference)
    for instance in sorted(by_instance):
        offset = grid_offset(instances[instance], probe["tracks"], dbu)
        if offset:
            notes.append(f"{name} {instance}: the block's tracks cross it at x = {offset[0] / dbu:.3f} + "
                         f"0.46 k, y = {offset[1] / dbu:.3f} + 0.34 j in the cell's frame, off the "
                         "cell's own track grid, so its on-track points are not the cell's")
    for name_pin in probe["unconnected"]:
        notes.append(f"{name} {name_pin}: on no net, so pin access leaves it out")
    for instance, pins in by_instance.items():
        inst = instances[instance]
        rows.append((name, instance, inst["master"], inst["orient"], "yes" if inst["dont_touch"] else "no",
                     ", ".join(f"{pin} {len(points)}" for pin, points in pins)))

    for limit in limits:
        if limit.item not in MEASURED:
            items.append(Item(f"{key}:{limit.item}", name, limit.item, "not measured by this check",
                              limit.text(limit.value), "", "miss"))
    return items, rows, notes


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(PROJECT_ROOT)) if path.is_relative_to(PROJECT_ROOT) else str(path)


def unbuilt_block(name, limits, access_limit, database):
    key = f"routing:{name}"
    return [Item(f"{key}:{limit.item}", name, limit.item, "no database", limit.text(limit.value),
                 "", "miss", f"{shown_path(database)} is not built")
            for limit in limits + [access_limit]]


# OPENROAD
def platform_files():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RouteError("FLOW_HOME is not set: the sky130hd platform files are read from it")
    platform = Path(flow_home) / "platforms" / PLATFORM
    files = {"tech_lef": platform / "lef" / "sky130_fd_sc_hd.tlef",
             "cell_lef": platform / "lef" / "sky130_fd_sc_hd_merged.lef",
             "tracks": platform / "make_tracks.tcl"}
    for path in files.values():
        if not path.is_file():
            raise RouteError(f"no platform file {path}")
    return files


def run_probe(arguments, what):
    openroad = shutil.which("openroad")
    if openroad is None:
        raise RouteError("openroad is not on PATH")
    with tempfile.TemporaryDirectory(prefix="routecheck.") as folder:
        out = Path(folder) / "result.json"
        command = [openroad, "-python", "-no_splash", "-exit", str(PROBE), *arguments, "--out", str(out)]
        completed = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        output = completed.stdout + completed.stderr
        tail = " | ".join(output.strip().splitlines()[-3:])
        if completed.returncode != 0:
            raise RouteError(f"openroad on {what} exited {completed.returncode}: {tail}")
        errors = re.findall(r"^\[ERROR .*$", output, re.M)
        if errors:
            raise RouteError(f"openroad on {what}: {errors[0]}")
        try:
            data = json.loads(out.read_text())
        except (OSError, json.JSONDecodeError) as err:
            raise RouteError(f"openroad on {what} wrote no readable result: {err}") from None
    return data, output


def probe_alone(cell, lef, files):
    arguments = ["alone", "--tech-lef", str(files["tech_lef"]), "--lef", str(lef), "--cell", cell,
                 "--site", SITE, "--tracks", str(files["tracks"]), "--layers", ROUTING_LAYERS,
                 "--min-access-points", str(COUNT_BOUND)]
    data, output = run_probe(arguments, cell)
    return checked_access(data, output, "alone", cell)


def probe_block(inputs, name):
    arguments = ["block", "--db", str(inputs.database), "--placed", str(inputs.placed),
                 "--prefix", PREFIX, "--layers", ROUTING_LAYERS, "--min-access-points", str(COUNT_BOUND)]
    data, output = run_probe(arguments, str(inputs.database))
    return checked_access(data, output, "block", name)


def checked_access(data, output, mode, where):
    check_probe(data, mode, where)
    total = flexpa_total(output, where)
    if total != data["access_points_total"]:
        raise RouteError(f"{where}: FlexPA reports {total} valid access points, the database holds "
                         f"{data['access_points_total']}")
    return data


def probe_netlist(verilog, top, lefs, files):
    arguments = ["netlist", "--tech-lef", str(files["tech_lef"]), "--lef", str(files["cell_lef"])]
    for lef in lefs:
        arguments += ["--lef", str(lef)]
    arguments += ["--verilog", str(verilog), "--top", top]
    data, _ = run_probe(arguments, str(verilog))
    return check_probe(data, "netlist", str(verilog))


# CELLS PLACED ALONE
ORIENTS = ("R0", "MX", "MY", "R180")


def judge_alone(cell, probe, geometric, access_limit):
    dbu = probe["dbu_per_micron"]
    check_tracks(probe["tracks"], dbu, cell)
    if probe["unconnected"]:
        raise RouteError(f"{cell} alone: pins on no net: {' '.join(probe['unconnected'])}")
    counts = access_counts(probe)
    instances = {inst["name"]: inst for inst in probe["instances"]}
    by_pin, every_point, notes = {}, {}, []
    for record in probe["access"]:
        inst = instances[record["instance"]]
        pin = record["pin"]
        points = counts[(inst["name"], pin)]
        by_pin.setdefault(pin, {})[inst["orient"]] = len(points)
        if inst["orient"] == "R0":
            every_point[pin] = len({(x, y) for x, y, layer in record["points"] if layer == "li1"})
        difference = compare(f"{cell} alone {inst['orient']}", record, inst, points, geometric.get(pin), dbu)
        if difference:
            notes.append(difference)
    if set(geometric) - set(by_pin):
        raise RouteError(f"{cell}: pins {sorted(set(geometric) - set(by_pin))} of the GDS are not in the LEF")
    rows = []
    for pin, by_orient in sorted(by_pin.items()):
        if set(by_orient) != set(ORIENTS):
            raise RouteError(f"{cell} alone pin {pin}: counted in {sorted(by_orient)}, not in every orientation")
        reference = geometric.get(pin)
        rows.append((cell, pin, *(by_orient[orient] for orient in ORIENTS),
                     "-" if reference is None else len(reference), every_point[pin]))
    pin_name, least = access.least({pin: min(by_orient.values()) for pin, by_orient in by_pin.items()})
    item = judge(f"routing:pin_access:{cell}", cell, access_limit, least, f"{least} ({pin_name})",
                 "placed alone at a row origin, in each row orientation")
    return item, rows, notes


# RUN
def check(spec_path, pending_path, build, blocks_dir, lef_dir):
    results = Results()
    spec = read_spec(spec_path)
    rows = read_pending(pending_path)
    files = platform_files()
    lefs = sorted(Path(lef_dir).glob(f"{PREFIX}*.lef"))
    if not lefs:
        raise RouteError(f"no {PREFIX}*.lef in {lef_dir}")

    geometric = {}
    for lef in lefs:
        cell = lef.stem
        try:
            probe = probe_alone(cell, lef, files)
            geometric[cell] = geometric_points(Path(build) / "gds" / f"{cell}.gds", cell,
                                               probe["dbu_per_micron"])
            item, alone_rows, notes = judge_alone(cell, probe, geometric[cell], spec.access)
        except RouteError as err:
            results.error(f"routing:pin_access:{cell}", cell, "access_points", str(err))
            continue
        results.items.append(item)
        results.alone += alone_rows
        results.notes += notes

    for name, limits in spec.blocks.items():
        inputs = BlockInputs.of(build, blocks_dir, name)
        if not inputs.database.is_file():
            results.items += unbuilt_block(name, limits, spec.access, inputs.database)
            continue
        try:
            route_log, metric, drc_text, antenna = read_flow_reports(inputs)
            probe = probe_block(inputs, name)
            markers = drc_markers(drc_text, probe["dbu_per_micron"], inputs.drc_report)
            netlist = probe_netlist(inputs.source, name, lefs, files)
            items, instance_rows, notes = judge_block(name, limits, spec.access, probe, netlist,
                                                      route_log, markers, metric, geometric, antenna)
        except RouteError as err:
            results.error(f"routing:{name}", name, "block", str(err))
            continue
        results.items += items
        results.instances += instance_rows
        results.notes += notes

    apply_pending(results, rows)
    return results


# TABLES
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def counted(count, word, plural):
    return f"{count} {word if count == 1 else plural}"


def verdict(results):
    misses = sum(item.state == "miss" for item in results.items)
    errors = sum(item.state == "error" for item in results.items)
    unexcused = f"{counted(misses, 'miss', 'misses')} not on signoff/pending"
    if errors:
        return 2, f"routecheck: FAIL ({counted(errors, 'error', 'errors')}, {unexcused})"
    if misses:
        return 1, f"routecheck: FAIL ({unexcused})"
    return 0, "routecheck: PASS"


def item_table(results):
    return table(("subject", "item", "measured", "limit", "stretch", "verdict", "key", "note"),
                 [(item.subject, item.name, item.measured, item.limit, item.stretch, item.state,
                   f"`{item.key}`", item.note) for item in results.items])


def render(results, origin):
    parts = ["# Routing check", "", origin, "", "## Figures", "", item_table(results), ""]
    parts += ["## Access points of each cell placed alone", "",
              "On-track points (li1 x = 0.23 + 0.46 k, met1 y = 0.17 + 0.34 j, rails excluded) that "
              "OpenROAD's pin access finds with the cell alone in each row orientation, beside "
              "gemel.access's geometric count on the cell's GDS.", ""]
    parts += [table(("cell", "pin", *ORIENTS, "geometric", "FlexPA, every point (R0)"), results.alone), ""]
    parts += ["The last column counts every valid access point FlexPA finds on the pin, off the track "
              "crossings too (half-track and pin-centre points), which the specification leaves out.", ""]
    parts += ["## Access points of each gemel instance in the blocks", "",
              table(("block", "instance", "cell", "orientation", "dont_touch", "on-track points a pin"),
                    results.instances), ""]
    parts += ["## Differences from the geometric count", ""]
    parts += [f"- {note}" for note in results.notes] or ["None: OpenROAD and gemel.access find the same points at every pin."]
    parts += ["", "## Rows of signoff/pending", ""]
    parts += [table(("row", "excuses"),
                    [(f"`{row}`", ", ".join(f"`{key}`" for key in keys) or "no measured item fails")
                     for row, keys in results.pending.items()])]
    parts += ["", verdict(results)[1], ""]
    return "\n".join(parts)


def render_short(results, origin):
    parts = ["# Routing", "", origin, "", item_table(results), ""]
    parts += [table(("cell", "pin", *ORIENTS, "geometric", "FlexPA, every point (R0)"), results.alone), "",
              verdict(results)[1], ""]
    return "\n".join(parts)


def commit():
    try:
        return provenance.commit()
    except provenance.ProvenanceError as err:
        raise RouteError(str(err)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gemel.routecheck",
                                     description="Pin access and routed blocks against spec/routing.toml.")
    parser.add_argument("--spec", default=str(DEFAULT_SPEC))
    parser.add_argument("--pending", default=str(DEFAULT_PENDING))
    parser.add_argument("--build", default=str(PROJECT_ROOT / "build"))
    parser.add_argument("--blocks", default=str(PROJECT_ROOT / "blocks"))
    parser.add_argument("--lef-dir", default=str(PROJECT_ROOT / "views" / "lef"))
    parser.add_argument("--report", default=str(DEFAULT_REPORT))
    parser.add_argument("--doc", help="also write the short copy for doc/routing.md here")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 2

    command = shlex.join(["python", "-m", "gemel.routecheck", *(sys.argv[1:] if argv is None else argv)])
    try:
        origin = f"Generated by `{command}` from commit {commit()}; do not edit."
        results = check(args.spec, args.pending, args.build, args.blocks, args.lef_dir)
        code, text = verdict(results)[0], render(results, origin)
    except RouteError as err:
        results = None
        code, text = 2, f"# Routing check\n\nerror: {err}\n\nroutecheck: FAIL (error)\n"
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    if args.doc and results is not None:
        Path(args.doc).write_text(render_short(results, origin))
    print(text)
    return code


if __name__ == "__main__":
    sys.exit(main())
