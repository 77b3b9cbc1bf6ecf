"""The enable arc of each kit's ebufn_4 between index points, against ngspice.

Two sets of points are run. The first lies at the geometric middles of the first load intervals on the upper half of
the index slews. The second lies inside the table cells between the last five index slews and the first five index
loads, at each cell's geometric centre and its four quarter points, where the delay turns sign at slow enables.

The load index of Z holds Z's own written capacitance for the edge, as OpenSTA reads it, so each deck's capacitor
is the index load less that capacitance.
"""

import math
from pathlib import Path

import pytest

from benches import bench_of
from impedance_audit.characterise import EXTRACTED, PLAIN
from impedance_audit.liberty.read import read_library
from impedance_audit.spice.deck import Edge, enable_point
from impedance_audit.table import lookup_table

ROOT = Path(__file__).resolve().parents[1]
# Cell and committed library name of each kit
CELLS = {"ihp-sg13g2": "sg13g2_ebufn_4", "sky130A": "sky130_fd_sc_hd__ebufn_4"}
LIBRARIES = {"ihp-sg13g2": "sg13g2_impedance", "sky130A": "sky130hd_impedance"}

# Kits, corners and netlists of the committed libraries
VARIANTS = [("ihp-sg13g2", corner, netlist) for corner in ("tt", "ss", "ff") for netlist in (PLAIN, EXTRACTED)]
VARIANTS.append(("sky130A", "tt", PLAIN))

# Bound of a table figure against ngspice, 5 % or 2 ps, whichever is larger
PERCENT = 5.0
FLOOR = 2e-12

# Edges of Z, each with its output sense, final level of A, delay and transition tables
EDGES = [(True, 1, "cell_rise", "rise_transition"), (False, 0, "cell_fall", "fall_transition")]

# Count of load intervals checked from the smallest load
INTERVALS = 3

# Counts of index slews from the largest and index loads from the smallest whose cells are probed inside
CELL_SLEWS = 5
CELL_LOADS = 5

# Shares of a cell's log width at which its points lie, its centre and four quarter points
CELL_SHARES = [(0.5, 0.5), (0.25, 0.25), (0.25, 0.75), (0.75, 0.25), (0.75, 0.75)]

# Kinds of point
LOAD_MIDDLE = "load middle"
CELL_POINT = "cell point"


def library(kit: str, corner: str, netlist: str) -> Path:
    return ROOT / "lib" / f"{LIBRARIES[kit]}_{corner}{'' if netlist == PLAIN else '_' + netlist}.lib"


def bound_ratio(table: float, spice: float) -> float:
    """Return the table's distance from ngspice over the bound. A ratio above 1 is a miss."""
    return abs(table - spice) / max(abs(spice) * PERCENT / 100, FLOOR)


def measure(measures: dict, name: str, label: str) -> float:
    value = measures.get(name)
    if value is None or not math.isfinite(value):
        pytest.fail(f"{label}: ngspice gives no {name}")
    return value


def between(low: float, high: float, share: float) -> float:
    """Return the point at a share of the log width from low to high."""
    return low * (high / low) ** share


def cell_points(slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    """Return the centre and quarter points of each cell between the last index slews and the first index loads."""
    if len(slews) < CELL_SLEWS or len(loads) < CELL_LOADS:
        pytest.fail(f"an index of {len(slews)} slews and {len(loads)} loads is shorter than the cells probed")
    points = []
    for low_slew, high_slew in zip(slews[-CELL_SLEWS:-1], slews[-CELL_SLEWS + 1:]):
        for low_load, high_load in zip(loads[:CELL_LOADS - 1], loads[1:CELL_LOADS]):
            for slew_share, load_share in CELL_SHARES:
                points.append((between(low_slew, high_slew, slew_share), between(low_load, high_load, load_share)))
    return points


def points_of(timing, cell: str) -> list[tuple]:
    """Return each edge's points of both kinds with the tables' delay and transition there."""
    points = []
    for output_rises, level, delay_name, transition_name in EDGES:
        delay_table, transition_table = timing.tables[delay_name], timing.tables[transition_name]
        for name, table in ((delay_name, delay_table), (transition_name, transition_table)):
            if table.variables != ("input_net_transition", "total_output_net_capacitance"):
                pytest.fail(f"{cell} {name} has variables {table.variables}")
        slews, loads = delay_table.index_1, delay_table.index_2

        # Take the middles of the first load intervals at the upper index slews
        located = [(LOAD_MIDDLE, slew, math.sqrt(loads[number] * loads[number + 1]))
                   for slew in slews[len(slews) // 2:] for number in range(INTERVALS)]

        # Take the centre and quarter points of the slow cells of the first loads
        located += [(CELL_POINT, slew, load) for slew, load in cell_points(slews, loads)]
        for kind, slew, load in located:
            points.append((kind, output_rises, level, slew, load, lookup_table(delay_table, slew, load),
                           lookup_table(transition_table, slew, load)))
    return points


@pytest.fixture(scope="module", params=VARIANTS,
                ids=[f"{kit} {corner} {netlist}" for kit, corner, netlist in VARIANTS])
def variant(request):
    return request.param


@pytest.fixture(scope="module")
def arc(variant):
    """Return Z and its enable timing group without when in the library under test, or None for a missing group."""
    path = library(*variant)
    if not path.is_file():
        pytest.fail(f"committed Liberty missing: {path}")
    cell = CELLS[variant[0]]
    _, cells = read_library(path, [cell])
    pin = cells[cell].pins["Z"]
    timings = [timing for timing in pin.timings
               if timing.related_pin == "TE_B" and timing.timing_type == "three_state_enable" and timing.when is None]
    if len(timings) > 1:
        pytest.fail(f"{path.name}: {cell} has {len(timings)} TE_B-Z three_state_enable groups without when")
    return pin, timings[0] if timings else None


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, variant, arc):
    """Simulate every point of the library in one batch on its own netlist and return table and ngspice figures."""
    kit_name, corner_name, netlist = variant
    cell = CELLS[kit_name]
    pin, timing = arc
    if timing is None:
        return []
    bench = bench_of(tmp_path_factory.mktemp(f"enable_build_{kit_name}_{corner_name}_{netlist}"), kit_name,
                     corner_name, netlist, cell)
    header, corner, setup = bench.header, bench.corner, bench.setup

    # Build an enable point at each point, its capacitor the index load less Z's own capacitance
    work = []
    for kind, output_rises, level, slew, load, delay, transition in points_of(timing, cell):
        offset = pin.rise_capacitance if output_rises else pin.fall_capacitance
        if offset is None:
            pytest.fail(f"{library(*variant).name}: pin Z has no {'rise' if output_rises else 'fall'}_capacitance")
        edge = Edge("TE_B", "Z", False, output_rises, (("A", level),), slew, load, None, max(delay, 1e-12),
                    max(transition, 1e-12), offset)
        point = enable_point(setup.enable_harness, edge, header.thresholds, corner.vdd)
        work.append((kind, output_rises, slew, load, delay, transition, point))

    # Run the batch
    results = bench.run([(setup.enable_harness, [row[-1] for row in work])],
                        f"enable points {kit_name} {corner_name} {netlist}")

    # Read delay and transition of each point
    rows = []
    for kind, output_rises, slew, load, delay, transition, point in work:
        if point.key not in results:
            pytest.fail(f"{point.label}: the pool returns no result")
        measures = results[point.key]["measures"]
        spice_delay = measure(measures, "t_output", point.label) - measure(measures, "t_input", point.label)
        spice_transition = ((measure(measures, "t_second", point.label) - measure(measures, "t_first", point.label))
                            / header.thresholds.slew_derate)
        rows.append((kind, output_rises, slew, load, delay, transition, spice_delay, spice_transition))
    return rows


def test_bound_is_five_percent_or_two_picoseconds():
    # Check the 5 % branch at 100 ps, where the bound is 5 ps
    assert bound_ratio(105.01e-12, 100e-12) > 1
    assert bound_ratio(104.99e-12, 100e-12) <= 1

    # Check the 2 ps branch at 20 ps, where 5 % would be 1 ps
    assert bound_ratio(17.99e-12, 20e-12) > 1
    assert bound_ratio(18.01e-12, 20e-12) <= 1


def test_cell_points_lie_inside_the_slow_cells_of_the_first_loads():
    slews = [1e-12, 2e-12, 4e-12, 8e-12, 16e-12, 32e-12]
    loads = [1e-15, 4e-15, 16e-15, 64e-15, 256e-15, 1024e-15]
    points = cell_points(slews, loads)

    # Check four slew intervals by four load intervals by five points
    assert len(points) == 80
    assert between(4e-12, 16e-12, 0.5) == pytest.approx(8e-12)
    assert between(4e-12, 16e-12, 0.25) == pytest.approx(4e-12 * 2 ** 0.5)

    # Check the first cell's centre and the last cell's upper quarter point
    assert points[0] == (pytest.approx(2 ** 0.5 * 2e-12), pytest.approx(2e-15))
    assert points[-1] == (pytest.approx(16e-12 * 2 ** 0.75), pytest.approx(64e-15 * 4 ** 0.75))

    # Check that no point leaves the probed slews and loads
    assert all(2e-12 < slew < 32e-12 and 1e-15 < load < 256e-15 for slew, load in points)


def test_short_index_fails():
    with pytest.raises(pytest.fail.Exception):
        cell_points([1e-12, 2e-12, 4e-12, 8e-12], [1e-15, 2e-15, 4e-15, 8e-15, 16e-15])


def judge(variant, arc, simulated, kind: str) -> None:
    """Fail on every figure of the given kind of point past the bound, or on a missing arc not named as left out."""
    name = " ".join(variant)
    cell = CELLS[variant[0]]
    _, timing = arc

    # Accept a missing arc only where the header comment names it as left out
    if timing is None:
        text = library(*variant).read_text()
        comment = text.split("*/", 1)[0] if text.startswith("/*") else ""
        named = f"Left out: {cell} TE_B-Z three_state_enable," in comment
        print(f"{name}: the library has no TE_B-Z three_state_enable arc, and its header comment "
              f"{'names' if named else 'does not name'} it as left out")
        if not named:
            pytest.fail(f"{name}: {cell} has no TE_B-Z three_state_enable arc and the header comment does not "
                        f"name it as left out")
        return

    # Compare every point with ngspice and collect the misses
    rows = [row for row in simulated if row[0] == kind]
    if not rows:
        pytest.fail(f"{name}: no {kind} was simulated")
    misses = []
    for _, output_rises, slew, load, delay, transition, spice_delay, spice_transition in rows:
        for quantity, table, spice in (("delay", delay, spice_delay), ("transition", transition, spice_transition)):
            ratio = bound_ratio(table, spice)
            line = (f"{cell} {'rise' if output_rises else 'fall'} {kind} slew {slew * 1e9:.4g} ns load "
                    f"{load * 1e15:.4g} fF {quantity}: table {table * 1e12:.2f} ps, ngspice {spice * 1e12:.2f} ps, "
                    f"ratio {ratio:.2f}")
            print(f"{name}: {line}")
            if ratio > 1:
                misses.append(line)
    if misses:
        pytest.fail(f"{name}: {len(misses)} of {2 * len(rows)} figures miss the bound:\n" + "\n".join(misses))


def test_enable_tables_hold_between_load_points(variant, arc, simulated):
    judge(variant, arc, simulated, LOAD_MIDDLE)


def test_enable_tables_hold_inside_the_slow_cells(variant, arc, simulated):
    judge(variant, arc, simulated, CELL_POINT)
