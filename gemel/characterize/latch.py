from gemel import logic
from gemel.characterize import grid, measure, sequential

EDGES = sequential.EDGES

# CONSTRAINT TABLES
# The enable's slew by the data's, as the kit's vio_3_3_1 and constraint_3_0_1 templates.
CONSTRAINT_SLEWS_NS = (0.01, 0.5, 1.5)

# BISECTION
# Each setup, hold and pulse width is bracketed, the top seen to pass and the bottom to fail,
# then halved this many times.
STEPS = 9
# The data's edge ranges this far beyond both half ramps on either side of the enable's edge.
# The latch's store takes a 1 only once the interlock has raised x0 and x2, which at ss is
# more than half a nanosecond after D moves.
REACH_S = 1.5e-9
# An enable pulse this much longer than its own ramp must store.
PULSE_REACH_S = 1e-9

# The data pin's capacitance is taken at this slew of the grid (53 ps), near the fast edge at
# which sign-off measures it.
DATA_CAPACITANCE_SLEW = 2

# Quiet edges carry a few fJ, which a 5 ps step puts off by up to half at a 10 ps slew (a slow
# supply tail at ss), so their runs take a tenth of the ramp where that is shorter.
QUIET_STEPS_PER_RAMP = 10


class BisectError(Exception):
    pass


def reach(enable_slew, data_slew):
    """Half the width of the bracket of a setup or hold."""
    return (grid.ramp_s(enable_slew) + grid.ramp_s(data_slew)) / 2 + REACH_S


def least_passing(passes, low, high, steps, low_may_pass=False):
    """The least value seen to pass, for a test that fails below some threshold and passes above.

    `high` must pass and `low` fail, unless `low_may_pass`, when a pass there is the answer.
    Then the bracket is halved `steps` times.
    """
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise ValueError(f"steps must be a count of halvings, not {steps!r}")
    if not passes(high):
        raise BisectError(f"fails at the top of its bracket, {high * 1e9:.4g} ns")
    if passes(low):
        if low_may_pass:
            return low
        raise BisectError(f"passes at the bottom of its bracket, {low * 1e9:.4g} ns")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


class Bench(sequential.Bench):
    """Runs of a latch: its arcs from power-up as for any state-holding cell, and races between
    the data and the enable, whose sources are given their points directly.

    `store` maps each storage node's vector name to 1 where it holds the state and 0 where it
    holds the inverse.
    """

    def __init__(self, session, vdd, table, latch, output, store, step=grid.STEP_S, edges=None):
        super().__init__(session, vdd, table, step=step, edges=edges)
        self.data = latch["data_in"]
        self.enable = latch["enable"]
        self.output = output
        self.store = store

    def race(self, start, events, load_pf, what):
        """One transient from the input levels `start`; each event (pin, time, slew in ns) turns
        its pin over, crossing 50 % at `time`.

        Returns the waves, the time to judge them at (the end of the last ramp and the settling
        window of a loaded output) and `what`.
        """
        shapes, ends = {}, []
        for pin in self.inputs:
            level = start[pin]
            points = [(0.0, level)]
            for time, slew in sorted((time, slew) for name, time, slew in events if name == pin):
                ramp = grid.ramp_s(slew)
                if time - ramp / 2 <= points[-1][0]:
                    raise ValueError(f"{what}: an edge of {pin} starts before time zero or "
                                     "before its last one ends")
                points += [(time - ramp / 2, level), (time + ramp / 2, 1 - level)]
                level = 1 - level
            shapes[pin] = points
            ends.append(points[-1][0])
        at = max(ends) + grid.SETTLE_S + grid.SETTLE_S_PER_PF * load_pf
        stop = at + 2 * self.step

        # Sources and load are set on the devices, which a transient takes with no reset.
        for pin, points in shapes.items():
            self.session.pwl(f"v{pin.lower()}",
                             [(time, level * self.vdd) for time, level in points]
                             + [(stop + grid.SETTLE_S, points[-1][1] * self.vdd)])
        self.session.alter_device("cload0", load_pf * 1e-12)
        vectors = [f"v({self.output.lower()})", *(f"v({name})" for name in self.store)]
        return self.session.transient(self.step, stop, vectors), at, what

    def targets(self, state):
        """Each judged node's vector and its rail when the store holds `state`."""
        return {f"v({self.output.lower()})": state,
                **{f"v({name})": state if polarity else 1 - state
                   for name, polarity in self.store.items()}}

    def holds(self, data, state, at, steady=False):
        """(whether the output and every store node lie at the rails of `state`, the node furthest
        off, its volts off) at `at`; where `steady`, the output must never have left its rail.
        """
        targets = {name: level * self.vdd for name, level in self.targets(state).items()}
        values = {name: measure.level_at(data["time"], data[name], at) for name in targets}
        name, off = measure.worst(values, targets)
        output = f"v({self.output.lower()})"
        swing = float(abs(data[output] - targets[output]).max())
        if steady and swing > off:
            name, off = output, swing
        return off <= grid.RAIL_FRACTION * self.vdd, name, off

    def judged(self, race, state, steady=False):
        """Whether a race leaves the store at `state`; a waveform that cannot be read stops the
        run with the deck's name.
        """
        data, at, what = race
        try:
            return self.holds(data, state, at, steady)[0]
        except measure.MeasureError as err:
            raise measure.MeasureError(f"{self.session.deck}: {what}: {err}") from None

    # RACES
    def data_race(self, rising, gap_s, enable_slew, data_slew, load_pf):
        """The data turns (up if `rising`) `gap_s` before the enable closes, from its old value
        stored with the enable open.
        """
        closing = grid.LEAD_S + grid.ramp_s(data_slew) / 2 + reach(enable_slew, data_slew)
        events = [(self.data, closing - gap_s, data_slew), (self.enable, closing, enable_slew)]
        what = (f"{self.data} {'rise' if rising else 'fall'} {gap_s * 1e9:.4g} ns before "
                f"{self.enable} falls, slews {self.enable} {enable_slew} ns, {self.data} "
                f"{data_slew} ns")
        return self.race({self.data: 1 - rising, self.enable: 1}, events, load_pf, what)

    def pulse_race(self, level, width_s, enable_slew, load_pf):
        """The enable closes on the inverse of `level`, the data turns to `level`, then the enable
        opens for `width_s`.
        """
        closing = grid.LEAD_S + grid.ramp_s(enable_slew) / 2
        turning = closing + grid.window_s(enable_slew, 0.0)
        opening = turning + grid.window_s(grid.SLEWS_NS[0], 0.0)
        events = [(self.enable, closing, enable_slew), (self.data, turning, grid.SLEWS_NS[0]),
                  (self.enable, opening, enable_slew),
                  (self.enable, opening + width_s, enable_slew)]
        what = (f"{self.enable} pulse of {width_s * 1e9:.4g} ns at slew {enable_slew} ns "
                f"storing {level}")
        return self.race({self.data: 1 - level, self.enable: 1}, events, load_pf, what)

    # QUIET EDGES
    def quiet_edges(self, slew_ns, supply="vvpwr"):
        """Energy and capacitance of each input edge that leaves the output still: the enable
        closes, the data rises and falls, and the enable opens and closes twice on the data it
        holds. The enable's figures are its second pulse's.

        Returns {pin: {"rise": {...}, "fall": {...}}}.
        """
        # A data pulse while the enable is low discharges the inner node of one pair of write
        # stacks, which the enable's next rise charges again from the store (about 4 fJ at
        # tt). The enable's table holds a pulse with the data steady, as a clock toggles.
        levels = {self.enable: (1, 0, 0, 0, 1, 0, 1), self.data: (0, 0, 1, 0, 0, 0, 0)}
        edges = len(levels[self.enable]) - 1
        outputs = [self.table.output_level({self.data: 0, self.enable: 1}, 0)] * (edges + 1)
        node = self.output.lower()
        waves = self.run(levels, outputs, slew_ns, grid.LOADS_PF[0],
                         [f"v({node})", f"{supply}#branch",
                          *(f"v{pin.lower()}#branch" for pin in self.inputs)],
                         [sequential.hold_window_s(slew_ns)] * edges,
                         min(self.step, grid.ramp_s(slew_ns) / QUIET_STEPS_PER_RAMP))
        self.rests(waves, node, outputs)
        found = {pin: {} for pin in self.inputs}
        for k in range(edges):
            pin = next(p for p in self.inputs if levels[p][k] != levels[p][k + 1])
            edge = "rise" if levels[pin][k + 1] else "fall"
            found[pin][edge] = waves.quiet_edge(k, pin, supply)
        return found


# TABLES
def constraint_tables(bench, load_pf):
    """Setup and hold of the data against the enable's fall, by the data's edge, each a table of
    the enable's slew by the data's.

    A setup of s and a hold of -s are the same race, so each race is run once for both.
    """
    tables = {kind: {edge: [[None] * len(CONSTRAINT_SLEWS_NS) for _ in CONSTRAINT_SLEWS_NS]
                     for edge in EDGES} for kind in ("setup", "hold")}
    for i, enable_slew in enumerate(CONSTRAINT_SLEWS_NS):
        for j, data_slew in enumerate(CONSTRAINT_SLEWS_NS):
            half = reach(enable_slew, data_slew)
            for edge in EDGES:
                rising = int(edge == "rise")
                races = {}

                def race(gap_s):
                    if gap_s not in races:
                        races[gap_s] = bench.data_race(rising, gap_s, enable_slew, data_slew,
                                                       load_pf)
                    return races[gap_s]

                tests = {"setup": lambda gap_s: bench.judged(race(gap_s), rising),
                         "hold": lambda hold_s: bench.judged(race(-hold_s), 1 - rising,
                                                             steady=True)}
                for kind, passes in tests.items():
                    where = (f"{kind} of {bench.data} {edge} at slews {bench.enable} "
                             f"{enable_slew} ns, {bench.data} {data_slew} ns")
                    try:
                        found = least_passing(passes, -half, half, STEPS)
                    except BisectError as err:
                        raise measure.MeasureError(f"{bench.session.deck}: {where}: "
                                                   f"{err}") from None
                    tables[kind][edge][i][j] = found * 1e9
    return tables


def pulse_widths(bench, load_pf):
    """The least high pulse of the enable that stores either level, at each slew.

    Returns the widths in ns and those of each stored level.
    """
    by_level = {level: [] for level in ("1", "0")}
    for slew in CONSTRAINT_SLEWS_NS:
        ramp = grid.ramp_s(slew)
        # The falling edge cannot start before the rising one ends, so the shortest pulse
        # is the ramp and one time step.
        low, high = ramp + bench.step, ramp + PULSE_REACH_S
        for level in by_level:
            where = f"pulse width of {bench.enable} storing {level} at slew {slew} ns"

            def passes(width_s):
                race = bench.pulse_race(int(level), width_s, slew, load_pf)
                return bench.judged(race, int(level))

            try:
                found = least_passing(passes, low, high, STEPS, low_may_pass=True)
            except BisectError as err:
                raise measure.MeasureError(f"{bench.session.deck}: {where}: {err}") from None
            by_level[level].append(found * 1e9)
    widths = [max(pair) for pair in zip(*by_level.values())]
    return widths, by_level


def characterize(bench):
    """Leakage, arcs, input energy, pin capacitance, setup, hold and pulse width of a latch."""
    output = bench.output
    result = {"leakage": bench.leakage_states(output, store=bench.store), "pins": {}, "arcs": []}
    quiet = [bench.quiet_edges(slew) for slew in grid.SLEWS_NS]
    for arc in logic.state_arcs(bench.table):
        if arc["pin"] == bench.data:
            if arc["sense"] == "non_unate":
                raise ValueError(f"{arc['pin']}: the data's arc is non-unate")
            timing_type = "combinational"
        else:
            timing_type = "rising_edge"
        entry, chosen = sequential.arc_tables(bench, arc, output)
        entry["timing_type"] = timing_type
        # As in the kit's latch, an output edge's energy leaves out its input's own, which the
        # input's table holds.
        for edge in EDGES:
            own = chosen[edge]["pin_edge"]
            for i, row in enumerate(entry["tables"][edge]["energy_pj"]):
                row[:] = [value - quiet[i][arc["pin"]][own]["energy_pj"] for value in row]
        result["arcs"].append(entry)
        if arc["pin"] == bench.data:
            sides = {edge: chosen[edge]["side"] for edge in EDGES}
            edges = bench.arc_pair(bench.data, sides, grid.SLEWS_NS[DATA_CAPACITANCE_SLEW],
                                   grid.LOADS_PF[grid.PROBE[1]], output)
            result["pins"][bench.data] = sequential.capacitances(edges)

    # The enable drives only the access gates, and its fall never moves the output, so its
    # capacitance is taken from its quiet edges.
    probe = quiet[grid.PROBE[0]][bench.enable]
    result["pins"][bench.enable] = {f"{edge}_capacitance_pf": probe[edge]["capacitance_pf"]
                                    for edge in EDGES}
    result["input_power"] = {pin: {edge: [run[pin][edge]["energy_pj"] for run in quiet]
                                   for edge in EDGES} for pin in bench.inputs}

    # Constraints are found at the lightest load, as sign-off simulates them.
    load = grid.LOADS_PF[0]
    tables = constraint_tables(bench, load)
    result["constraints"] = [
        {"pin": bench.data, "related": bench.enable, "timing_type": f"{kind}_falling",
         "related_slews_ns": list(CONSTRAINT_SLEWS_NS),
         "constrained_slews_ns": list(CONSTRAINT_SLEWS_NS), "tables": tables[kind]}
        for kind in ("setup", "hold")]
    widths, by_level = pulse_widths(bench, load)
    result["pulse_widths"] = [{"pin": bench.enable, "level": "high",
                               "slews_ns": list(CONSTRAINT_SLEWS_NS), "values_ns": widths,
                               "by_level": by_level}]
    return result
