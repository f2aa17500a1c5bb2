from gemel import logic
from gemel.characterize import grid, measure
from gemel.characterize.deck import edge_param, level_param


class Waves:
    def __init__(self, data, times, vdd, load_pf, deck, what):
        self.data = data
        self.time = data["time"]
        self.times = times + [self.time[-1]]
        self.vdd = vdd
        self.load_pf = load_pf
        self.deck = deck
        self.what = what

    def edge(self, k, pin, in_rising, node, supply, out_rising):
        """Figures of the output edge that input edge k causes: delay, transition, energy."""
        start, end = self.times[k], self.times[k + 1]
        v_out = self.data[f"v({node})"]
        tolerance = grid.SETTLED_FRACTION * self.vdd
        try:
            measure.settled(self.time, v_out, 0.0 if out_rising else self.vdd, start, tolerance)
            measure.settled(self.time, v_out, self.vdd if out_rising else 0.0, end, tolerance)
            supplied = self.supplied_j(k, supply)
            load_energy = self.load_pf * 1e-12 * self.vdd ** 2 if out_rising else 0.0
            v_in = self.data[f"v({pin.lower()})"]
            return {
                "delay_ns": measure.delay(self.time, v_in, v_out, self.vdd, in_rising, out_rising,
                                          start) * 1e9,
                "transition_ns": measure.slew(self.time, v_out, self.vdd, out_rising, start) * 1e9,
                "energy_pj": (supplied - load_energy) * 1e12,
                "supplied_pj": supplied * 1e12,
            }
        except measure.MeasureError as err:
            raise measure.MeasureError(f"{self.deck}: {self.what}, edge {k + 1} of {pin} to "
                                       f"{node}: {err}") from None

    def supplied_j(self, k, supply):
        """Energy from the supply over edge k's window, less its standing power."""
        start, end = self.times[k], self.times[k + 1]
        power = -self.data[f"{supply}#branch"] * self.vdd
        static = 0.5 * (measure.level_at(self.time, power, start)
                        + measure.level_at(self.time, power, end)) * (end - start)
        return measure.integral(self.time, power, start, end) - static

    def quiet_edge(self, k, pin, supply):
        """Internal energy and capacitance of input edge k, which leaves the outputs still."""
        try:
            return {"energy_pj": self.supplied_j(k, supply) * 1e12,
                    "capacitance_pf": self.pin_capacitance_pf(k, pin)}
        except measure.MeasureError as err:
            raise measure.MeasureError(f"{self.deck}: {self.what}, edge {k + 1} of {pin}: "
                                       f"{err}") from None

    def pin_capacitance_pf(self, k, pin):
        start, end = self.times[k], self.times[k + 1]
        charge = measure.integral(self.time, self.data[f"v{pin.lower()}#branch"], start, end)
        return abs(charge) / self.vdd * 1e12


class Bench:
    """Transients and operating points of the cells of one ngspice session.

    The deck's sources have `edges` slots; a run that uses fewer holds its last levels and
    places the spare edge times after its end.
    """

    def __init__(self, session, vdd, inputs, step=grid.STEP_S, edges=2, strength=1):
        self.session = session
        self.vdd = vdd
        self.inputs = tuple(inputs)
        self.step = step
        self.edges = edges
        self.strength = strength  # the cell's drive, which shortens its windows

    def _levels(self, pin_levels):
        params = {}
        for pin in self.inputs:
            levels = list(pin_levels[pin])
            if len(levels) > self.edges + 1:
                raise ValueError(f"{pin}: {len(levels) - 1} edges, the deck has {self.edges}")
            levels += [levels[-1]] * (self.edges + 1 - len(levels))
            params.update({level_param(pin, k): level * self.vdd for k, level in enumerate(levels)})
        return params

    def leakage_nw(self, values, supply="vvpwr"):
        self.session.alter(**self._levels({p: (v,) for p, v in values.items()}))
        point = self.session.operating_point([f"{supply}#branch"])
        return -point[f"{supply}#branch"] * self.vdd * 1e9

    def drive(self, pin_levels, slew_ns, load_pf, vectors, windows=None, step=None):
        """One transient: input edges one window apart, each pin through its list of levels.

        `windows`, when given, holds the time after each edge in seconds; `step` replaces the
        bench's time step.
        """
        edges = max(len(levels) for levels in pin_levels.values()) - 1
        window = grid.window_s(slew_ns, load_pf, self.strength)
        if windows is None:
            times = [grid.LEAD_S + k * window for k in range(edges)]
            stop = times[-1] + window
        else:
            if len(windows) != edges:
                raise ValueError(f"{len(windows)} windows for {edges} edges")
            times = [grid.LEAD_S + sum(windows[:k]) for k in range(edges)]
            stop = times[-1] + windows[-1]
        spare = [stop + (k + 1) * window for k in range(self.edges - edges)]
        self.session.alter(ramp=grid.ramp_s(slew_ns), cload=load_pf * 1e-12,
                           **{edge_param(k): t for k, t in enumerate(times + spare)},
                           **self._levels(pin_levels))
        data = self.session.transient(step or self.step, stop, vectors)
        what = " ".join(f"{p}={''.join(str(v) for v in pin_levels[p])}" for p in self.inputs)
        return Waves(data, times, self.vdd, load_pf, self.session.deck,
                     f"{what}, slew {slew_ns} ns, load {load_pf} pF")

    def edge_pair(self, pin, side, out_rises_first, slew_ns, load_pf, output="X",
                  supply="vvpwr"):
        """The pin rises then falls with the other inputs at `side`; both output edges measured.

        Returns {"rise": {...}, "fall": {...}} keyed by the output's edge, each with delay_ns,
        transition_ns, energy_pj and the pin's capacitance_pf for its own edge.
        """
        levels = {p: (v, v, v) for p, v in side.items()}
        levels[pin] = (0, 1, 0)
        node = output.lower()
        waves = self.drive(levels, slew_ns, load_pf,
                           [f"v({pin.lower()})", f"v({node})", f"{supply}#branch",
                            f"v{pin.lower()}#branch"])
        edges = {}
        for k, in_rising in ((0, True), (1, False)):
            out_rising = in_rising == out_rises_first
            figures = waves.edge(k, pin, in_rising, node, supply, out_rising)
            figures["capacitance_pf"] = waves.pin_capacitance_pf(k, pin)
            edges["rise" if out_rising else "fall"] = figures
        return edges


def slowest(delays):
    """Index of the largest delay; the first of equals."""
    if not delays:
        raise ValueError("no side state to choose from")
    return max(range(len(delays)), key=lambda k: (delays[k], -k))


def characterize(bench, expression, output, loads=grid.LOADS_PF):
    """Leakage in every state, pin capacitance and the 7 x 7 tables of every arc."""
    result = {"leakage": [], "pins": {}, "arcs": []}
    for values in logic.vectors(bench.inputs):
        result["leakage"].append({"when": logic.when(values),
                                  "value_nw": bench.leakage_nw(values)})

    probe_slew = grid.SLEWS_NS[grid.PROBE[0]]
    probe_load = loads[grid.PROBE[1]]
    for arc in logic.arcs(bench.inputs, expression):
        pin, sides = arc["pin"], arc["sides"]
        positive = arc["sense"] == "positive_unate"
        if arc["sense"] == "non_unate":
            raise ValueError(f"{pin}: non-unate arcs are not characterised")
        probes = [bench.edge_pair(pin, side, positive, probe_slew, probe_load, output)
                  for side in sides]
        chosen = {edge: slowest([p[edge]["delay_ns"] for p in probes]) for edge in ("rise", "fall")}
        in_edge = {"rise": "rise" if positive else "fall", "fall": "fall" if positive else "rise"}
        result["pins"][pin] = {
            f"{in_edge[edge]}_capacitance_pf": probes[chosen[edge]][edge]["capacitance_pf"]
            for edge in ("rise", "fall")}

        tables = {edge: {key: [[None] * len(loads) for _ in grid.SLEWS_NS]
                         for key in ("delay_ns", "transition_ns", "energy_pj")}
                  for edge in ("rise", "fall")}
        for state in sorted(set(chosen.values())):
            edges_here = [edge for edge in ("rise", "fall") if chosen[edge] == state]
            for i, slew in enumerate(grid.SLEWS_NS):
                for j, load in enumerate(loads):
                    point = bench.edge_pair(pin, sides[state], positive, slew, load, output)
                    for edge in edges_here:
                        for key in tables[edge]:
                            tables[edge][key][i][j] = point[edge][key]
        result["arcs"].append({
            "pin": pin, "output": output, "sense": arc["sense"],
            "side": {edge: logic.when(sides[chosen[edge]]) for edge in ("rise", "fall")},
            "probe": {edge: [p[edge]["delay_ns"] for p in probes] for edge in ("rise", "fall")},
            "tables": tables,
        })
    return result
