"""LEF macro of one generated cell, read off its GDS (architecture section 3).

Pins are found as the generator marks them: a signal pin is the li1 connected to an li1.label
text naming it; VPWR/VGND are the met1 touched by a met1.label text; VPB is the nwell.pin shape
under an nwell.label, VNB the pwell.pin shape under a pwell.label. Every other li1, mcon and met1
shape, the li1 rails included, goes under OBS (design review DR11). Each signal pin carries the
antenna areas of its net (gemel.antenna).
"""

from pathlib import Path

import klayout.db as db

from gemel import antenna, tech

PROJECT_ROOT = Path(__file__).resolve().parents[1]

# (label layer, shape layer, LEF layer): where each kind of pin is marked and what it is drawn on.
PIN_MARKS = (
    ("li1.label", "li1", "li1"),
    ("met1.label", "met1", "met1"),
    ("nwell.label", "nwell.pin", "nwell"),
    ("pwell.label", "pwell.pin", "pwell"),
)
OBS_LAYERS = ("li1", "mcon", "met1")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")


class LefError(Exception):
    """The GDS and the pin table do not make a LEF macro."""


def _layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


def read_cell(gds_path, cell_name):
    """(layout, cell) from a GDS; a missing file, a bad dbu or a missing cell is an error."""
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"no GDS file {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise LefError(f"cannot read {gds_path}: {err}") from None
    # Coordinates are written with 3 decimals: any other dbu would round them.
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise LefError(f"{gds_path}: dbu {layout.dbu}, expected {tech.DBU}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell {cell_name}")
    return layout, cell


def flat_region(layout, cell, name):
    """All shapes of one layer in the cell, flattened, in dbu."""
    return db.Region(cell.begin_shapes_rec(_layer(layout, name)))


def labelled_pins(layout, cell, label_layer, shape_layer):
    """{pin name: Region} for the shapes touched by the texts on label_layer.

    A pin is whole connected shapes (merged polygons) of shape_layer. A text that touches no
    shape, or a shape touched by texts of two names, is an error naming the pins.
    """
    polygons = list(flat_region(layout, cell, shape_layer).merged().each())
    owner = {}  # polygon index -> pin name
    pins = {}
    for text in db.Texts(cell.begin_shapes_rec(_layer(layout, label_layer))).each():
        name = text.string
        point = db.Point(text.x, text.y)
        hit = [i for i, poly in enumerate(polygons) if poly.inside(point)]
        if not hit:
            raise LefError(f"pin {name}: label on {label_layer} at "
                           f"({_um(text.x)}, {_um(text.y)}) touches no {shape_layer} shape")
        region = pins.setdefault(name, db.Region())
        for i in hit:
            other = owner.setdefault(i, name)
            if other != name:
                raise LefError(f"pins {other} and {name} share a connected {shape_layer} shape")
            region.insert(polygons[i])
    return {name: region.merged() for name, region in pins.items()}


def signal_pins(layout, cell):
    """{pin name: merged li1 Region} of the pins labelled on li1.label."""
    return labelled_pins(layout, cell, "li1.label", "li1")


def cell_size(layout, cell):
    """(width, height) in dbu from the prBoundary bbox, which must start at the origin."""
    boundary = flat_region(layout, cell, "prBoundary")
    if boundary.is_empty():
        raise LefError(f"{cell.name}: no prBoundary")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell.name}: prBoundary starts at ({_um(box.left)}, {_um(box.bottom)}), "
                       "not at the origin")
    return box.width(), box.height()


def rectangles(region, what):
    """The merged region cut into rectangles; a non-Manhattan polygon is an error naming `what`."""
    rects = []
    for poly in region.merged().each():
        if not poly.is_rectilinear():
            raise LefError(f"{what}: non-Manhattan shape {poly}")
        for part in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise LefError(f"{what}: shape {poly} does not cut into rectangles")
            rects.append(part.bbox())
    return sorted(rects, key=lambda b: (b.bottom, b.left, b.top, b.right))


def _um(value):
    return f"{value * tech.DBU:.3f}"


def _rect_lines(rects):
    return [f"        RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"
            for b in rects]


def _source_name(gds_path):
    """The GDS as the header names it: relative to the project root, never a machine path."""
    path = Path(gds_path)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.resolve().relative_to(PROJECT_ROOT).as_posix()
    except ValueError:
        return path.name


def _check_table(pins):
    for name, attrs in pins.items():
        if not isinstance(attrs, dict):
            raise LefError(f"pin {name}: expected {{'direction': ..., 'use': ...}}, got {attrs!r}")
        direction, use = attrs.get("direction"), attrs.get("use")
        if direction not in DIRECTIONS:
            raise LefError(f"pin {name}: direction {direction!r} is none of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"pin {name}: use {use!r} is none of {', '.join(USES)}")


def macro_text(gds_path, cell_name, pins):
    """The LEF file's text for one cell; raises LefError on any mismatch of GDS and table."""
    _check_table(pins)
    layout, cell = read_cell(gds_path, cell_name)
    width, height = cell_size(layout, cell)

    ports = {}  # pin name -> [(LEF layer, Region)]
    pin_shapes = {layer: db.Region() for layer in OBS_LAYERS}
    for label_layer, shape_layer, lef_layer in PIN_MARKS:
        for name, region in labelled_pins(layout, cell, label_layer, shape_layer).items():
            if name not in pins:
                raise LefError(f"pin {name}: labelled on {label_layer} but not in the pin table")
            ports.setdefault(name, []).append((lef_layer, region))
            if shape_layer in pin_shapes:
                pin_shapes[shape_layer] += region
    for name in pins:
        if name not in ports:
            raise LefError(f"pin {name}: no label in {gds_path}")

    signals = {}
    for name, attrs in pins.items():
        if attrs["use"] == "SIGNAL":
            li1 = [region for layer, region in ports[name] if layer == "li1"]
            if not li1:
                raise LefError(f"pin {name}: a signal pin with no li1 shape")
            signals[name] = li1[0]
    try:
        areas = antenna.pin_areas(layout, cell, signals,
                                  {name: pins[name]["direction"] for name in signals})
    except antenna.AntennaError as err:
        raise LefError(f"{cell_name}: {err}") from None

    lines = [
        f"# {cell_name}: generated by gemel.lef from {_source_name(gds_path)}; do not edit.",
        "VERSION 5.7 ;",
        "  NOWIREEXTENSIONATPIN ON ;",
        '  DIVIDERCHAR "/" ;',
        '  BUSBITCHARS "[]" ;',
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        f"  FOREIGN {cell_name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE unithd ;",
    ]
    for name in sorted(pins):
        use = pins[name]["use"]
        lines += [f"  PIN {name}",
                  f"    DIRECTION {pins[name]['direction']} ;",
                  f"    USE {use} ;"]
        if use in ("POWER", "GROUND") and any(layer == "met1" for layer, _ in ports[name]):
            lines.append("    SHAPE ABUTMENT ;")
        if name in areas:
            lines += antenna.lef_lines(areas[name])
        lines.append("    PORT")
        for lef_layer, region in ports[name]:
            lines.append(f"      LAYER {lef_layer} ;")
            lines += _rect_lines(rectangles(region, f"pin {name} on {lef_layer}"))
        lines += ["    END", f"  END {name}"]

    obs = []
    for layer in OBS_LAYERS:
        rest = flat_region(layout, cell, layer) - pin_shapes[layer]
        if not rest.is_empty():
            obs.append(f"      LAYER {layer} ;")
            obs += _rect_lines(rectangles(rest, f"OBS on {layer}"))
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, cell_name, out_path, pins):
    """Write the LEF of cell_name in gds_path to out_path.

    pins: {name: {"direction": INPUT|OUTPUT|INOUT, "use": SIGNAL|POWER|GROUND}}. Nothing is
    written when the GDS and the table disagree (LefError).
    """
    text = macro_text(gds_path, cell_name, pins)
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
