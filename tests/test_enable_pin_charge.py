"""Rising charge of the enable pin of sg13g2_ebufn_4 against the committed libraries.

ngspice ramps TE_B up while the enabled cell drives Z at A's level into the smallest index load, and the largest
charge over slews and A levels, per volt, is held against the library's TE_B rise_capacitance.
"""

from pathlib import Path

import pytest

from impedance_audit import kit as kit_module
from benches import bench_of
from impedance_audit.characterise import PLAIN, EXTRACTED, CharacterisationError, charge_readings
from impedance_audit.liberty.read import read_library
from impedance_audit.spice.deck import Edge, charge_point

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
CELL = "sg13g2_ebufn_4"

# Netlists and corners of the committed sg13g2 libraries
VARIANTS = [(netlist, corner) for corner in ("tt", "ss", "ff") for netlist in (PLAIN, EXTRACTED)]

# Agreement of written and simulated capacitance, and of the two readings: 3 % or 0.1 fF, whichever is larger
PERCENT = 3.0
FLOOR = 0.1e-15

FEMTO = 1e-15

# Relative step just past a limit
NUDGE = 1e-6


def library(netlist: str, corner: str) -> Path:
    return ROOT / "lib" / f"sg13g2_impedance_{corner}{'' if netlist == PLAIN else '_' + netlist}.lib"


def within(value: float, reference: float) -> bool:
    return abs(value - reference) <= max(abs(reference) * PERCENT / 100, FLOOR)


def largest(readings: list[tuple]) -> tuple:
    """Pick the reading (A level, slew, source reading, integrator reading) of the largest source reading."""
    return max(readings, key=lambda reading: reading[2])


def disable_timings(pins: dict) -> list:
    return [timing for timing in pins["Z"].timings
            if timing.related_pin == "TE_B" and timing.timing_type == "three_state_disable"]


def disable_index(pins: dict, name: str) -> tuple[list[float], dict[int, float]]:
    """Read the index slews of the TE_B disable arc, and the external load of each A level."""
    timings = disable_timings(pins)
    if len(timings) != 1:
        pytest.fail(f"{name}: the library holds {len(timings)} TE_B to Z three_state_disable groups, not one, so "
                    f"the bench has no index slews and loads to take")
    tables = timings[0].tables
    slews = sorted({slew for table in tables.values() for slew in table.index_1})

    # Take A high leaving 1 on cell_fall, A low leaving 0 on cell_rise
    loads = {}
    for level, table_name, edge in ((1, "cell_fall", "fall"), (0, "cell_rise", "rise")):
        own = getattr(pins["Z"], f"{edge}_capacitance")
        if table_name not in tables or own is None:
            pytest.fail(f"{name}: the disable arc has no {table_name} or pin Z no {edge}_capacitance")
        loads[level] = tables[table_name].index_2[0] - own
    return slews, loads


@pytest.fixture(scope="module", params=VARIANTS, ids=[f"{corner} {netlist}" for netlist, corner in VARIANTS])
def bench(request, tmp_path_factory):
    """Simulate the TE_B rising charge at every index slew and both A levels on the library's own netlist."""
    netlist, corner_name = request.param
    liberty = library(netlist, corner_name)
    name = liberty.name
    if not liberty.is_file():
        pytest.fail(f"committed Liberty missing: {liberty}")
    _, cells = read_library(liberty, [CELL])
    pins = cells[CELL].pins
    written = pins["TE_B"].rise_capacitance
    if written is None:
        pytest.fail(f"{name}: pin TE_B has no rise_capacitance")
    kit = kit_module.open_kit(name=KIT)
    corner = kit_module.corner(kit, corner_name)
    header, shipped = read_library(corner.liberty, [CELL])

    # Take the shipped index where the library leaves the disable arc out, as the characteriser starts from it
    if disable_timings(pins):
        slews, loads = disable_index(pins, name)
    else:
        print(f"{name}: no TE_B disable arc written; index slews and smallest load of {corner.liberty.name}")
        slews, loads = disable_index(shipped[CELL].pins, corner.liberty.name)

    # Build the plain cell harness on the library's netlist
    bench = bench_of(tmp_path_factory.mktemp(f"enable_charge_{netlist}_{corner_name}"), KIT, corner_name, netlist,
                     CELL)
    setup = bench.setup

    # Simulate every point of the library in one pool
    work = []
    for level, load in loads.items():
        for slew in slews:
            point = charge_point(setup.harness, "TE_B", True, (("A", level),), slew, header.thresholds, corner.vdd,
                                 load=load)
            work.append((level, slew, point))
    results = bench.run([(setup.harness, [point for _, _, point in work])], f"{name} TE_B charge")

    # Turn each charge into a source and an integrator reading
    readings = []
    for level, slew, point in work:
        edge = Edge("TE_B", "Z", True, True, (("A", level),), slew, 0.0, None, 0.0, 0.0)
        try:
            value, mirrored = charge_readings(results[point.key]["measures"], edge, corner.vdd)
        except CharacterisationError as error:
            pytest.fail(f"{name}: {error}")
        readings.append((level, slew, value, mirrored))
    return name, written, loads, readings


def test_bound_and_largest():
    # Check each branch of the bound just inside and just past it, on both sides
    for reference, bound in ((10 * FEMTO, 10 * FEMTO * PERCENT / 100), (2 * FEMTO, FLOOR)):
        for sign in (1, -1):
            assert within(reference + sign * bound * (1 - NUDGE), reference)
            assert not within(reference + sign * bound * (1 + NUDGE), reference)

    # Find the same largest wherever it stands
    readings = [(1, 2.5e-9, 9.4 * FEMTO, 9.4 * FEMTO), (1, 18.6e-12, 8.3 * FEMTO, 8.3 * FEMTO),
                (0, 174e-12, 9.3 * FEMTO, 9.3 * FEMTO)]
    assert largest(readings) == largest(readings[::-1]) == readings[0]


def test_enable_pin_rise_capacitance_is_the_largest_working_charge(bench):
    name, written, loads, readings = bench
    print(f"{name}: external load {loads[0] / FEMTO:.3f} fF with A low, {loads[1] / FEMTO:.3f} fF with A high")
    for level, slew, value, mirrored in readings:
        print(f"{name}: A={level} slew {slew * 1e12:.4g} ps: {value / FEMTO:.3f} fF, integrator "
              f"{mirrored / FEMTO:.3f} fF")

    # Check the bench by its in-circuit integrator
    misses = [reading for reading in readings if not within(reading[3], reading[2])]
    if misses:
        pytest.fail(f"{name}: the integrator parts from the source at {len(misses)} points, first {misses[0]}")

    # Hold the written capacitance against the largest reading
    level, slew, value, _ = largest(readings)
    print(f"{name}: TE_B rise_capacitance written {written / FEMTO:.3f} fF, largest reading {value / FEMTO:.3f} fF "
          f"(A={level}, slew {slew * 1e12:.4g} ps), {(written / value - 1) * 100:+.2f} %")
    assert within(written, value)
