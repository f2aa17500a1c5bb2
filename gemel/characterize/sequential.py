import itertools

from gemel import logic
from gemel.characterize import combinational, grid, measure
from gemel.characterize.combinational import slowest
from gemel.characterize.deck import rest_param

EDGES = ("rise", "fall")

# LEAKAGE RUN
# A rest state is held 2 ns in the transient that reaches it. Its isolated stack nodes settle far
# slower than that, so the supply power is read from an operating point with the output's
# nodeset at the level that the transient left.
LEAKAGE_WINDOW_S = 2e-9


def _key(table, values, state):
    return table.vector(values), state


def pin_level(table, pin, side, edge):
    """The level that `pin` moves to from a rest at the side state to make the output `edge`."""
    present = side[table.node]
    want = int(edge == "rise")
    for level in (0, 1):
        before = {**{p: v for p, v in side.items() if p != table.node}, pin: 1 - level}
        after = {**before, pin: level}
        if (table.settle(before, present) == present
                and table.output_level(before, present) != want
                and table.output_level(after, table.settle(after, present)) == want):
            return level
    raise logic.LogicError(f"{pin} from {logic.when(side)} does not make the output {edge}")


def plan(table, pin, sides):
    """Input levels from power-up through one edge of `pin` into each output edge.

    `sides` holds one side state for each output edge. Returns the levels of every input, the
    index of the measured edge for each output edge, and the output level after each vector.
    """
    run = [table.power_up()]
    first = "fall" if table.output_level(*run[0]) else "rise"
    measured = {}
    for edge in (first, *(e for e in EDGES if e != first)):
        side = sides[edge]
        level = pin_level(table, pin, side, edge)
        goal = {**{p: v for p, v in side.items() if p != table.node}, pin: 1 - level}
        present = side[table.node]
        route = table.path(run[-1], lambda values, state: values == goal and state == present)
        if route is None:
            raise logic.LogicError(f"no input run reaches {logic.when(goal)} with "
                                   f"{table.node}={present}")
        run += route
        after = {**goal, pin: 1 - goal[pin]}
        run.append((after, table.settle(after, present)))
        measured[edge] = len(run) - 2
    outputs = [table.output_level(values, state) for values, state in run]
    levels = {p: tuple(values[p] for values, _ in run) for p in table.inputs}
    return levels, measured, outputs


def leakage_run(table):
    """A run from power-up that rests in every reachable state after an edge.

    Returns the run of (values, state) and, for each rest state, its position in the run.
    """
    left = {_key(table, *rest) for rest in table.reachable()}
    run, positions = [table.power_up()], {}
    while left:
        here = _key(table, *run[-1])
        route = table.path(run[-1], lambda values, state: _key(table, values, state) in left
                           and _key(table, values, state) != here)
        if not route:
            raise logic.LogicError(f"statetable of {table.node}: a rest state is not reached "
                                   "again")
        for values, state in route:
            run.append((values, state))
            key = _key(table, values, state)
            if key in left:
                left.discard(key)
                positions[key] = len(run) - 1
    return run, positions


def edge_slots(table):
    """Edges that the longest run needs: any arc from any pair of its side states, or leakage."""
    counts = [len(leakage_run(table)[0]) - 1]
    for arc in logic.state_arcs(table):
        for rise, fall in itertools.product(arc["sides"]["rise"], arc["sides"]["fall"]):
            levels, _, _ = plan(table, arc["pin"], {"rise": rise, "fall": fall})
            counts.append(len(levels[arc["pin"]]) - 1)
    return max(counts)


def hold_window_s(slew_ns):
    return grid.window_s(slew_ns, 0.0)


class Bench(combinational.Bench):
    """Transients of a state-holding cell, each from power-up through its side states.

    Inputs of the deck that the table does not name stay low. An edge that leaves the output
    where it was is given the window of an unloaded output.
    """

    def __init__(self, session, vdd, table, inputs=None, step=grid.STEP_S, edges=None,
                 strength=1):
        super().__init__(session, vdd, inputs or table.inputs, step,
                         edges if edges is not None else edge_slots(table), strength)
        self.table = table

    def run(self, levels, outputs, slew_ns, load_pf, vectors, windows, step=None):
        pin_levels = {pin: levels.get(pin, (0,)) for pin in self.inputs}
        return self.drive(pin_levels, slew_ns, load_pf, vectors, windows, step)

    def rests(self, waves, node, outputs):
        """The output at each edge's start and end must rest at the level that the table gives."""
        tolerance = grid.SETTLED_FRACTION * self.vdd
        for k, (time, level) in enumerate(zip(waves.times, outputs)):
            try:
                measure.settled(waves.time, waves.data[f"v({node})"], level * self.vdd, time,
                                tolerance)
            except measure.MeasureError as err:
                where = "before the first edge" if k == 0 else f"after edge {k}"
                raise measure.MeasureError(f"{waves.deck}: {waves.what}, {node} {where}: "
                                           f"{err}") from None

    def arc_pair(self, pin, sides, slew_ns, load_pf, output="X", supply="vvpwr"):
        """Both output edges that `pin` makes from its side states, in one run from power-up.

        Returns {"rise": {...}, "fall": {...}} keyed by the output's edge, each with delay_ns,
        transition_ns, energy_pj, supplied_pj, and the pin's own edge (pin_edge) and its
        capacitance_pf.
        """
        levels, measured, outputs = plan(self.table, pin, sides)
        full = grid.window_s(slew_ns, load_pf, self.strength)
        windows = [full if before != after else hold_window_s(slew_ns)
                   for before, after in zip(outputs, outputs[1:])]
        node = output.lower()
        waves = self.run(levels, outputs, slew_ns, load_pf,
                         [f"v({pin.lower()})", f"v({node})", f"{supply}#branch",
                          f"v{pin.lower()}#branch"], windows)
        self.rests(waves, node, outputs)
        edges = {}
        for edge, k in measured.items():
            in_rising = levels[pin][k + 1] == 1
            figures = waves.edge(k, pin, in_rising, node, supply, edge == "rise")
            figures["pin_edge"] = "rise" if in_rising else "fall"
            figures["capacitance_pf"] = waves.pin_capacitance_pf(k, pin)
            edges[edge] = figures
        return edges

    def leakage_states(self, output="X", supply="vvpwr", store=None):
        """Supply power in every rest state that power-up reaches, in nW, with its `when`.

        The operating point starts from nodesets at the levels that the transient left on the
        output and on each node of `store` ({node: 1 where it holds the state, 0 where its
        inverse}); a store of several nodes is not pinned by a nodeset on the output alone.
        """
        run, positions = leakage_run(self.table)
        levels = {pin: tuple(values[pin] for values, _ in run) for pin in self.table.inputs}
        outputs = [self.table.output_level(values, state) for values, state in run]
        node = output.lower()
        store = store or {}
        waves = self.run(levels, outputs, grid.SLEWS_NS[0], grid.LOADS_PF[0],
                         [f"v({node})", f"{supply}#branch", *(f"v({name})" for name in store)],
                         [LEAKAGE_WINDOW_S] * (len(run) - 1))
        self.rests(waves, node, outputs)
        tolerance = grid.SETTLED_FRACTION * self.vdd

        def expected(position):
            state = run[position][1]
            return {node: outputs[position],
                    **{name: state if polarity else 1 - state for name, polarity in store.items()}}

        states = []
        for position in sorted(positions.values(),
                               key=lambda k: (_key(self.table, *run[k]), outputs[k])):
            values = {**run[position][0], output: outputs[position]}
            held = {rest_param(name): measure.level_at(waves.time, waves.data[f"v({name})"],
                                                       waves.times[position])
                    for name in expected(position)}
            self.session.alter(**self._levels({pin: (values.get(pin, 0),) for pin in self.inputs}),
                               **held)
            point = self.session.operating_point([f"{supply}#branch",
                                                  *(f"v({name})" for name in expected(position))])
            for name, level in expected(position).items():
                if abs(point[f"v({name})"] - level * self.vdd) > tolerance:
                    raise measure.MeasureError(
                        f"{self.session.deck}: leakage at {logic.when(values)}: the operating "
                        f"point left {name} at {point[f'v({name})']:.4g} V")
            states.append({"when": logic.when(values),
                           "value_nw": -point[f"{supply}#branch"] * self.vdd * 1e9})
        self.session.alter(**{rest_param(name): level * self.vdd
                              for name, level in expected(0).items()})
        return states


def capacitances(chosen):
    """Pin capacitance by the pin's own edge, from the figures of each chosen output edge."""
    return {f"{figures['pin_edge']}_capacitance_pf": figures["capacitance_pf"]
            for figures in chosen.values()}


def arc_tables(bench, arc, output, loads=grid.LOADS_PF):
    """The probe of each side state, then the 7 x 7 tables of the slowest for each output edge.

    Returns the arc's entry of the result and, for each output edge, the probe figures of its
    chosen side state with that state (side).
    """
    pin, sides = arc["pin"], arc["sides"]
    if not all(sides[edge] for edge in EDGES):
        raise ValueError(f"{pin}: moves {output} one way only, which is not characterised")
    probe_slew = grid.SLEWS_NS[grid.PROBE[0]]
    probe_load = loads[grid.PROBE[1]]

    # One probe run for each side state of the edge that has the most; the other edge repeats
    # its last.
    count = max(len(sides[edge]) for edge in EDGES)
    pairs = [{edge: sides[edge][min(k, len(sides[edge]) - 1)] for edge in EDGES}
             for k in range(count)]
    probes = [bench.arc_pair(pin, pair, probe_slew, probe_load, output) for pair in pairs]
    delays = {edge: [probes[k][edge]["delay_ns"] for k in range(len(sides[edge]))]
              for edge in EDGES}
    chosen = {edge: slowest(delays[edge]) for edge in EDGES}

    chosen_sides = {edge: sides[edge][chosen[edge]] for edge in EDGES}
    tables = {edge: {key: [[None] * len(loads) for _ in grid.SLEWS_NS]
                     for key in ("delay_ns", "transition_ns", "energy_pj")}
              for edge in EDGES}
    for i, slew in enumerate(grid.SLEWS_NS):
        for j, load in enumerate(loads):
            point = bench.arc_pair(pin, chosen_sides, slew, load, output)
            for edge in EDGES:
                for key in tables[edge]:
                    tables[edge][key][i][j] = point[edge][key]
    entry = {
        "pin": pin, "output": output, "sense": arc["sense"],
        "side": {edge: logic.when(chosen_sides[edge]) for edge in EDGES},
        "probe": delays,
        "tables": tables,
    }
    return entry, {edge: {**probes[chosen[edge]][edge], "side": chosen_sides[edge]}
                   for edge in EDGES}


def characterize(bench, output, loads=grid.LOADS_PF):
    """Leakage in every rest state, pin capacitance and the 7 x 7 tables of every arc."""
    result = {"leakage": bench.leakage_states(output), "pins": {}, "arcs": []}
    for arc in logic.state_arcs(bench.table):
        if arc["sense"] == "non_unate":
            raise ValueError(f"{arc['pin']}: non-unate arcs are not characterised")
        entry, chosen = arc_tables(bench, arc, output, loads)
        result["pins"][arc["pin"]] = capacitances(chosen)
        result["arcs"].append(entry)
    return result
