"""Written arcs of each kit's xnor2_1 between index points, against ngspice at every side state they allow.

The arc without `when` allows two side states, each `when` arc one. A written transition must be that of an
allowed state whose delay ties with the slowest there, and a written delay that of the slowest.
"""

import math
import random
from pathlib import Path

import pytest

from benches import bench_of
from impedance_audit.characterise import EXTRACTED, PLAIN
from impedance_audit.liberty.read import read_library
from impedance_audit.spice.deck import Edge, edge_point
from impedance_audit.table import lookup_table

ROOT = Path(__file__).resolve().parents[1]

# Cell and committed library name of each kit
CELLS = {"ihp-sg13g2": "sg13g2_xnor2_1", "sky130A": "sky130_fd_sc_hd__xnor2_1"}
LIBRARIES = {"ihp-sg13g2": "sg13g2_impedance", "sky130A": "sky130hd_impedance"}

# Kits, netlists and corners of the committed libraries
VARIANTS = [("ihp-sg13g2", netlist, corner) for corner in ("tt", "ss", "ff") for netlist in (PLAIN, EXTRACTED)]
VARIANTS.append(("sky130A", PLAIN, "tt"))

# Bound of the arcs check: 5 % or 2 ps, whichever is larger
PERCENT = 5.0
FLOOR = 2e-12

# Points drawn for each arc and edge, uniformly in the logarithm inside the index
DRAWN = 4

# Points where the tables were seen to miss: related pin, output edge, slew, load
NAMED = {
    ("ihp-sg13g2", PLAIN, "tt"): [("A", "rise", 50.2e-12, 7.6e-15), ("B", "rise", 198e-12, 6.3e-15)],
    ("ihp-sg13g2", PLAIN, "ss"): [("A", "rise", 72e-12, 8.2e-15)],
    ("ihp-sg13g2", EXTRACTED, "ss"): [("A", "rise", 140e-12, 13.3e-15)],
    ("ihp-sg13g2", EXTRACTED, "ff"): [("A", "rise", 454e-12, 10.7e-15)],
    ("sky130A", PLAIN, "tt"): [("B", "fall", 1.27e-9, 59e-15)],
}


def library(kit: str, netlist: str, corner: str) -> Path:
    return ROOT / "lib" / f"{LIBRARIES[kit]}_{corner}{'' if netlist == PLAIN else '_' + netlist}.lib"


def allowed(value: float) -> float:
    return max(abs(value) * PERCENT / 100.0, FLOOR)


def judge(delay: float, transition: float, states: list[tuple[str, float, float]]) -> tuple[float, float, str]:
    """Set a written delay and transition against each side state's (name, delay, transition).

    Returns the delay's miss over its bound against the slowest state, the transition's least miss over the
    bound among the states whose delay ties with the slowest within the bound, and the name of that state.
    """
    if not states:
        raise ValueError("no side state to judge against")
    for name, state_delay, state_transition in states:
        if not (math.isfinite(state_delay) and math.isfinite(state_transition)):
            raise ValueError(f"side state {name}: delay {state_delay}, transition {state_transition}")
    slowest = max(state_delay for _, state_delay, _ in states)
    tied = [(name, state_transition) for name, state_delay, state_transition in states
            if state_delay >= slowest - allowed(slowest)]
    ratio, name = min((abs(transition - state_transition) / allowed(state_transition), name)
                      for name, state_transition in tied)
    return abs(delay - slowest) / allowed(slowest), ratio, name


def test_judge_takes_the_slowest_in_either_order():
    states = [("B=0", 100e-12, 90e-12), ("B=1", 90e-12, 45e-12)]
    for order in (states, states[::-1]):
        delay_ratio, transition_ratio, name = judge(100e-12, 90e-12, order)
        assert (delay_ratio, transition_ratio, name) == (0.0, 0.0, "B=0")
        assert judge(100e-12, 45e-12, order)[1] > 1.0


def test_judge_accepts_a_tied_state_and_holds_each_bound():
    # A state 4.9 ps behind a 100 ps slowest ties; 5.1 ps behind does not
    tied = [("B=0", 100e-12, 90e-12), ("B=1", 95.1e-12, 45e-12)]
    assert judge(100e-12, 45e-12, tied)[1:] == (0.0, "B=1")
    apart = [("B=0", 100e-12, 90e-12), ("B=1", 94.9e-12, 45e-12)]
    assert judge(100e-12, 45e-12, apart)[1] > 1.0

    # Percent branch of the delay and transition bounds, just inside and just past
    assert judge(104.9e-12, 90e-12, tied)[0] < 1.0
    assert judge(105.1e-12, 90e-12, tied)[0] > 1.0
    assert judge(100e-12, 94.4e-12, tied)[1] < 1.0
    assert judge(100e-12, 94.6e-12, tied)[1] > 1.0

    # Floor branch: 2 ps about a 20 ps transition
    small = [("B=0", 30e-12, 20e-12)]
    assert judge(30e-12, 21.9e-12, small)[1] < 1.0
    assert judge(30e-12, 22.1e-12, small)[1] > 1.0


def test_judge_refuses_a_missing_or_garbled_state():
    with pytest.raises(ValueError):
        judge(1e-12, 1e-12, [])
    with pytest.raises(ValueError):
        judge(1e-12, 1e-12, [("B=0", math.nan, 1e-12)])


def drawn_points(generator: random.Random, slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    """Draw points uniformly in the logarithm inside the index, on no index value."""
    points = []
    while len(points) < DRAWN:
        slew = math.exp(generator.uniform(math.log(slews[0]), math.log(slews[-1])))
        load = math.exp(generator.uniform(math.log(loads[0]), math.log(loads[-1])))
        if slew not in slews and load not in loads:
            points.append((slew, load))
    return points


@pytest.fixture(scope="module", params=VARIANTS, ids=[f"{kit} {netlist} {corner}" for kit, netlist, corner in VARIANTS])
def variant(request):
    return request.param


@pytest.fixture(scope="module")
def judged(tmp_path_factory, variant):
    """Simulate every side state at the named and the drawn points of each grid, and judge each written arc."""
    kit_name, netlist, corner_name = variant
    cell = CELLS[kit_name]
    liberty = library(*variant)
    if not liberty.is_file():
        pytest.fail(f"committed Liberty missing: {liberty}")
    _, written = read_library(liberty, [cell])
    bench = bench_of(tmp_path_factory.mktemp(f"default_arcs_{kit_name}_{netlist}_{corner_name}"), kit_name,
                     corner_name, netlist, cell)
    header, corner, setup = bench.header, bench.corner, bench.setup

    # Gather each written arc of every grid; an arc without when that is missing must be named as left out
    output = next(pin for pin in written[cell].pins.values() if pin.direction == "output")
    header_comment = liberty.read_text().split("*/", 1)[0]
    work, cases = [], []
    for grid in setup.grids:
        edge = "rise" if grid.output_rises else "fall"
        arcs = []
        for arc in grid.arcs:
            timing = next((timing for timing in output.timings if timing.related_pin == grid.group.related_pin
                           and timing.when == arc.when), None)
            condition = f"when {arc.when}" if arc.when else "without when"
            if timing is None:
                named = f"Left out: {cell} {grid.group.related_pin}-{output.name} combinational {condition},"
                if named not in header_comment:
                    pytest.fail(f"{liberty.name}: {cell} has no arc {grid.group.related_pin}-{output.name} "
                                f"{condition}, and the header does not name it as left out")
                print(f"{liberty.name}: {grid.name} {condition}: left out, as the header says", flush=True)
                continue
            arcs.append((condition, timing, [" ".join(f"{pin}={level}" for pin, level in state.levels)
                                             for state in arc.states]))
        if not arcs:
            continue

        # Draw points on the index that the grid's arcs share, and simulate every state there once
        index = arcs[0][1].tables[f"cell_{edge}"]
        generator = random.Random(f"{liberty.name} {grid.name}")
        points = [(slew, load) for related, named_edge, slew, load in NAMED.get(variant, [])
                  if related == grid.group.related_pin and named_edge == edge]
        points += drawn_points(generator, list(index.index_1), list(index.index_2))
        for slew, load in points:
            window = max(lookup_table(timing.tables[f"cell_{edge}"], slew, load) + lookup_table(
                timing.tables[f"{edge}_transition"], slew, load) for _, timing, _ in arcs)
            edges = {}
            for state in grid.group.states:
                simulated = Edge(state.related_pin, output.name, grid.input_rises(state), grid.output_rises,
                                 state.levels, slew, load, None, max(window, 1e-12), max(window, 1e-12))
                point = edge_point(setup.harness, simulated, header.thresholds, corner.vdd)
                work.append((setup.harness, [point]))
                edges[" ".join(f"{pin}={level}" for pin, level in state.levels)] = point
            for condition, timing, allowed in arcs:
                delay = lookup_table(timing.tables[f"cell_{edge}"], slew, load)
                transition = lookup_table(timing.tables[f"{edge}_transition"], slew, load)
                cases.append((f"{grid.name} {condition}", slew, load, delay, transition,
                              [(label, edges[label]) for label in allowed]))

    # Simulate, then judge each arc at each point against the states it allows
    print(f"{liberty.name}: {len(work)} runs for {len(cases)} arc points", flush=True)
    if not work:
        return []
    results = bench.run(work, "xnor2 arc points")
    rows = []
    for name, slew, load, delay, transition, edges in cases:
        states = []
        for label, point in edges:
            measures = results[point.key]["measures"]
            states.append((label, measures["t_output"] - measures["t_input"],
                           (measures["t_second"] - measures["t_first"]) / header.thresholds.slew_derate))
        delay_ratio, transition_ratio, closest = judge(delay, transition, states)
        figures = ", ".join(f"{label} {state_delay * 1e12:.2f}/{state_transition * 1e12:.2f} ps"
                            for label, state_delay, state_transition in states)
        rows.append((name, slew, load, delay, transition, figures, delay_ratio, transition_ratio, closest))
        print(f"{liberty.name}: {name} at {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF: written "
              f"{delay * 1e12:.2f}/{transition * 1e12:.2f} ps; ngspice {figures}; delay {delay_ratio:.2f}, "
              f"transition {transition_ratio:.2f} of the bound ({closest})", flush=True)
    return rows


def test_written_arcs_follow_a_state_that_ties_with_the_slowest(judged, variant):
    misses = [f"{name} at {slew * 1e12:.4g} ps, {load * 1e15:.4g} fF: written {delay * 1e12:.2f} ps, "
              f"{transition * 1e12:.2f} ps; ngspice {figures}; delay {delay_ratio:.2f}, transition "
              f"{transition_ratio:.2f} times the bound"
              for name, slew, load, delay, transition, figures, delay_ratio, transition_ratio, _ in judged
              if delay_ratio > 1.0 or transition_ratio > 1.0]
    assert not misses, f"{library(*variant).name}:\n" + "\n".join(misses)
