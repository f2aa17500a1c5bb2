"""Antenna areas of a cell's signal pins, read off its GDS (architecture section 3).

The gate area of a pin is the poly over diff of every gate on the pin's net; its diffusion area is
the diff outside poly on that net, the drains an output drives through. Nets are traced through
licon1, li1, mcon and met1, as drawn. An input pin must have a gate behind it and an output pin a
diffusion, or the router's antenna check would see a pin with nothing behind it.
"""

from dataclasses import dataclass

import klayout.db as db

from gemel import tech

# Area is written with six decimals, as the kit's LEF does.
AREA_DECIMALS = 6


class AntennaError(Exception):
    """A pin's antenna area cannot be read from the layout."""


@dataclass
class PinArea:
    gate: float   # um2
    diff: float   # um2


def _connectivity(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("diff", "poly", "licon1", "li1", "mcon", "met1"):
        layers[name] = l2n.make_polygon_layer(layout.layer(*tech.LAYERS[name]), name)
    source_drain = layers["diff"] - layers["poly"]
    gate = layers["diff"] & layers["poly"]
    l2n.register(source_drain, "source_drain")
    l2n.register(gate, "gate")

    # CONNECTIONS
    for name in ("poly", "licon1", "li1", "mcon", "met1"):
        l2n.connect(layers[name])
    l2n.connect(source_drain)
    l2n.connect(source_drain, layers["licon1"])
    l2n.connect(layers["poly"], layers["licon1"])
    l2n.connect(layers["licon1"], layers["li1"])
    l2n.connect(layers["li1"], layers["mcon"])
    l2n.connect(layers["mcon"], layers["met1"])
    l2n.extract_netlist()
    return l2n, layers, source_drain, gate


def _area_um2(region):
    return region.merged().area() * tech.DBU * tech.DBU


def _point_on(region, name):
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            return part.bbox().center()
    raise AntennaError(f"pin {name}: no li1 shape")


def pin_areas(layout, cell, pins, directions):
    """{pin: PinArea} for the signal pins; pins maps a name to its li1 Region (merged).

    directions maps each pin to INPUT, OUTPUT or INOUT. An input with no gate on its net, or an
    output with no diffusion on it, is an AntennaError naming the pin.
    """
    l2n, layers, source_drain, gate = _connectivity(layout, cell)
    areas = {}
    for name, region in sorted(pins.items()):
        net = l2n.probe_net(layers["li1"], _point_on(region, name))
        if net is None:
            raise AntennaError(f"pin {name}: no net under its li1 shape")
        poly_of_net = l2n.shapes_of_net(net, layers["poly"], True)
        gate_area = _area_um2(poly_of_net & gate)
        diff_area = _area_um2(l2n.shapes_of_net(net, source_drain, True))
        direction = directions[name]
        if direction == "INPUT" and gate_area <= 0:
            raise AntennaError(f"pin {name}: an input with no gate on its net, so its "
                               "ANTENNAGATEAREA cannot be read")
        if direction == "OUTPUT" and diff_area <= 0:
            raise AntennaError(f"pin {name}: an output with no diffusion on its net, so its "
                               "ANTENNADIFFAREA cannot be read")
        areas[name] = PinArea(round(gate_area, AREA_DECIMALS), round(diff_area, AREA_DECIMALS))
    return areas


def lef_lines(area):
    """The pin's antenna statements in the kit's LEF syntax; a zero area is left out."""
    lines = []
    if area.gate > 0:
        lines.append(f"    ANTENNAGATEAREA {area.gate:.{AREA_DECIMALS}f} ;")
    if area.diff > 0:
        lines.append(f"    ANTENNADIFFAREA {area.diff:.{AREA_DECIMALS}f} ;")
    return lines
