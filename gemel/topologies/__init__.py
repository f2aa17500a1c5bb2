"""Topology tables: one module a cell family (devices, placement and wiring)."""
import importlib
import math

FAMILIES = ("maj3", "th22", "th23", "dicelat")


def load(family):
    if family not in FAMILIES:
        raise KeyError(f"no topology table for family '{family}' (have: {', '.join(FAMILIES)})")
    return importlib.import_module(f"gemel.topologies.{family}")


def split_cell_name(cell):
    """gemel_maj3_1 -> ('maj3', 1)."""
    parts = cell.split("_")
    if len(parts) != 3 or parts[0] != "gemel" or not parts[2].isdigit():
        raise ValueError(f"'{cell}' is not a gemel cell name (gemel_FAMILY_DRIVE)")
    return parts[1], int(parts[2])


def pin_table(family):
    """{pin: {"direction", "use"}} of a family, as the LEF writer takes it."""
    table = load(family)
    return {p: {"direction": table.DIRECTIONS[p], "use": table.USES[p]} for p in table.PORTS}


def parameter_set(family, drives, drive):
    """A copy of the parameter set of a drive number, or of a parameter set given as is."""
    if isinstance(drive, dict):
        return dict(drive)
    if drive in drives:
        return dict(drives[drive])
    raise ValueError(f"{family} has no drive {drive} (drawn: {', '.join(map(str, drives))})")


# Least W (um) of the device behind each width parameter.
LEAST_W = {"w_n": ("nfet_01v8", 0.42), "w_p": ("pfet_01v8_hvt", 0.42),
           "w_out_n": ("nfet_01v8", 0.42), "w_out_p": ("pfet_01v8_hvt", 0.42)}


def check_parameters(family, params):
    """Refuse, by the parameter's name, a set without whole output fingers or with a W that is
    no number or below its device's least."""
    missing = [name for name in (*LEAST_W, "fingers") if name not in params]
    if missing:
        raise ValueError(f"{family}: no {', '.join(missing)} in the parameter set")
    fingers = params["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"{family}: fingers {fingers!r}; the output stage needs one finger "
                         f"or more")
    for name, (device, least) in LEAST_W.items():
        w = params[name]
        if isinstance(w, bool) or not isinstance(w, (int, float)) or not math.isfinite(w):
            raise ValueError(f"{family}: {name} {w!r} is not a width in um")
        if w < least - 1e-9:
            raise ValueError(f"{family}: {name} {w} um is below the device's least W "
                             f"({device}, {least} um)")


def fixed_parameters(family, drives, drive, first, output, what="the first stage is"):
    """The parameter set of a drive of a family drawn at one size only: the first stage's W
    (n, p), one output finger and the output stage's W (n, p)."""
    params = parameter_set(family, drives, drive)
    if (params["w_n"], params["w_p"]) != first:
        raise ValueError(f"{family}: {what} drawn at W {first[0]}/{first[1]} only")
    if params["fingers"] != 1:
        raise ValueError(f"{family}: an output stage of {params['fingers']} fingers is not drawn")
    if (params["w_out_n"], params["w_out_p"]) != output:
        raise ValueError(f"{family}: the output stage is drawn at W {output[0]}/{output[1]} only")
    return params
