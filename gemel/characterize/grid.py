# INDICES
# The kit's sky130_fd_sc_hd__maj3_1 tables, rounded to 0.1 ps and 0.1 fF.
SLEWS_NS = (0.01, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507, 1.5)
LOADS_PF = (0.0005, 0.0013, 0.0034, 0.0088, 0.023, 0.0598, 0.1556)

# Drives 2 and 4 take the load indices of the kit's sky130_fd_sc_hd__maj3_2 and _4, rounded as
# above; the slews are the same for every drive.
LOADS_PF_BY_DRIVE = {
    1: LOADS_PF,
    2: (0.0005, 0.0015, 0.0042, 0.0123, 0.036, 0.1047, 0.3049),
    4: (0.0005, 0.0016, 0.0051, 0.0164, 0.0523, 0.1672, 0.5347),
}

# The side state of an arc is chosen at this point, and pin capacitance is measured there.
PROBE = (3, 3)

MAX_TRANSITION_NS = SLEWS_NS[-1]

# Time step of every transient (at most 5 ps), and of the check against it.
STEP_S = 5e-12
CHECK_STEP_S = 1e-12
STEP_AGREEMENT_S = 0.5e-12

# RAMP AND WINDOWS
# A straight ramp: the 20-80 % slew is 0.6 of the 0-100 % ramp.
RAMP_PER_SLEW = 1 / 0.6
LEAD_S = 0.1e-9
# gemel_th23_1 resets through three pfets in series, which leave X 1 % of vdd off its rail 1 ns
# after the edge at ss.
SETTLE_S = 1.5e-9
SETTLE_S_PER_PF = 60e-9
SETTLED_FRACTION = 0.01

# A latch's output and storage nodes hold a value when they lie within this share of vdd of its
# rails, as the seu bench judges a flip.
RAIL_FRACTION = 0.1


def loads_pf(drive):
    if drive not in LOADS_PF_BY_DRIVE:
        raise ValueError(f"no load indices for drive {drive} (have: "
                         f"{', '.join(map(str, LOADS_PF_BY_DRIVE))})")
    return LOADS_PF_BY_DRIVE[drive]


def ramp_s(slew_ns):
    return slew_ns * 1e-9 * RAMP_PER_SLEW


def window_s(slew_ns, load_pf, drive=1):
    """Time allowed from the start of an input ramp to a settled output; an output stage of
    `drive` fingers charges the load that many times faster. The bench's settled check fails
    an output that is still moving at the window's end."""
    return ramp_s(slew_ns) + SETTLE_S + SETTLE_S_PER_PF * load_pf / drive
