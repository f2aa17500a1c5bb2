"""klayout.db PCells of the gemel library: a topology table plus a drive draws a cell.

The PCell draws the row template (gemel.template) and the table's devices and wiring.  Before
a cell is written, its table is checked against the hand-kept CDL (gemel.topology.validate):
a table whose devices, sizes or nets differ is refused.  LVS is the judge of the drawing.
"""
import os

import klayout.db as db

from gemel import tech, template, topologies

LIBRARY_NAME = "gemel"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def cdl_path(family):
    return os.path.join(ROOT, "cells", f"{family}.cdl")


def _layer(ly, name):
    layer, datatype = tech.LAYERS[name]
    return ly.layer(layer, datatype)


def _dbox(box):
    return db.DBox(*box)


def draw(ly, cell, family, params):
    """Draw template and table shapes of FAMILY with the parameter set PARAMS into CELL."""
    table = topologies.load(family)
    spec = table.layout(params)
    sites = spec["sites"]
    for name, box in template.template_shapes(sites):
        cell.shapes(_layer(ly, name)).insert(_dbox(box))
    for name, text, (x, y) in template.template_labels(sites):
        cell.shapes(_layer(ly, name)).insert(db.DText(text, db.DTrans(x, y)))
    pin_regions = {p: db.Region() for p in spec["pins"]}
    for layer_name, shapes in spec["shapes"].items():
        li = _layer(ly, layer_name)
        for net, box in shapes:
            cell.shapes(li).insert(_dbox(box))
            if layer_name == "li1" and net in pin_regions:
                pin_regions[net].insert(_dbox(box).to_itype(ly.dbu))
    li_pin = _layer(ly, "li1.pin")
    for region in pin_regions.values():
        cell.shapes(li_pin).insert(region.merged())
    for name, text, (x, y) in spec["labels"]:
        cell.shapes(_layer(ly, name)).insert(db.DText(text, db.DTrans(x, y)))
    return spec


PARAMETERS = (
    ("w_n", "First-stage nfet W (um)", 0.42),
    ("w_p", "First-stage pfet W (um)", 0.42),
    ("w_out_n", "Output-stage nfet W (um)", 0.65),
    ("w_out_p", "Output-stage pfet W (um)", 1.0),
)


# klayout's PCell wrapper prints an exception raised in produce_impl and goes on with an empty
# cell, so the drawing's own errors are kept here and raised by build_cell.
FAILURES = []


class GemelCell(db.PCellDeclarationHelper):
    """One gemel cell: a family's topology table, the W of each stage and the output fingers."""

    def __init__(self):
        super().__init__()
        self.param("family", self.TypeString, "Cell family (topology table)", default="maj3")
        for name, description, default in PARAMETERS:
            self.param(name, self.TypeDouble, description, default=default)
        self.param("fingers", self.TypeInt, "Output-stage fingers", default=1)
        self.param("b_join", self.TypeString, "Join of the mirror's B gates (strap or met1)",
                   default="strap")

    def display_text_impl(self):
        return f"gemel_{self.family} {self.w_out_n}/{self.w_out_p} x{self.fingers}"

    def produce_impl(self):
        params = {name: getattr(self, name) for name, _, _ in PARAMETERS}
        params["fingers"] = self.fingers
        params["b_join"] = self.b_join
        try:
            draw(self.layout, self.cell, self.family, params)
        except Exception as err:
            FAILURES.append(f"gemel_{self.family}: {type(err).__name__}: {err}")
            raise


class GemelLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "gemel-voter radiation-tolerant cells"
        self.layout().register_pcell("GemelCell", GemelCell())
        self.register(LIBRARY_NAME)


def build_cell(cell_name):
    """A layout holding CELL_NAME alone, flat, after the table is checked against the CDL."""
    from gemel import topology   # the check against the hand-kept CDL
    family, drive = topologies.split_cell_name(cell_name)
    table = topologies.load(family)
    if drive not in table.DRIVES:
        raise ValueError(f"{family} has no drive {drive} (drawn: "
                         f"{', '.join(map(str, table.DRIVES))})")
    params = table.DRIVES[drive]
    inputs = [pin for pin in table.PORTS if table.DIRECTIONS[pin] == "INPUT"]
    topology.validate(cell_name, table.PORTS, table.devices(params), cdl_path(family), inputs)
    db.Library.library_by_name(LIBRARY_NAME) or GemelLibrary()
    ly = db.Layout()
    ly.dbu = tech.DBU
    top = ly.create_cell(cell_name)
    FAILURES.clear()
    variant = ly.create_cell("GemelCell", LIBRARY_NAME, {"family": family, **params})
    if variant is None:
        raise RuntimeError(f"PCell library '{LIBRARY_NAME}' did not give GemelCell")
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    ly.cleanup()
    if FAILURES:
        raise RuntimeError(f"{cell_name}: the drawing failed: {'; '.join(FAILURES)}")
    if top.bbox().empty():
        raise RuntimeError(f"{cell_name}: the PCell drew nothing")
    return ly, top


def write_gds(cell_name, path):
    ly, top = build_cell(cell_name)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.write_context_info = False
    opt.select_cell(top.cell_index())
    ly.write(path, opt)
    return path
