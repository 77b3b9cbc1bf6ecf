"""Three-state benches of sg13g2_ebufn_4: enable from the other rail, disable into a held output, Z's stage."""

import dataclasses
from functools import partial

import pytest

from impedance_audit import cells as cell_logic
from impedance_audit import kit as kit_module
from impedance_audit.characterise import (CharacterisationError, Context, disable_figures, edge_group, grids_of,
                                          held_levels)
from impedance_audit.liberty.read import read_library
from impedance_audit.spice.cache import Cache, ngspice_library, point_key
from impedance_audit.spice.deck import (ENABLE_WAIT, LEAD, RELEASE, DeckError, Edge, disable_point, edge_point,
                                        enable_point)
from impedance_audit.spice.pool import Pool

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

CELL = "sg13g2_ebufn_4"
FEMTO = 1e-15
PICO = 1e-12

# Agreement of the two disable readings: 5 % or 2 ps, whichever is larger
PERCENT = 5.0
FLOOR = 2e-12

# Device currents of the stage, read inside the kit's transistor subcircuits
PULL_UP = {"enabling": "@n.xcell.xp2.nsg13_lv_pmos[ids]", "output": "@n.xcell.xp3.nsg13_lv_pmos[ids]"}
PULL_DOWN = {"enabling": "@n.xcell.xn3.nsg13_lv_nmos[ids]", "output": "@n.xcell.xn2.nsg13_lv_nmos[ids]"}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    kit = kit_module.open_kit()
    corner = kit_module.corner(kit, "tt")
    header, shipped = read_library(corner.liberty, [CELL])
    build = tmp_path_factory.mktemp("threestate")
    environment = kit_module.simulation_environment()
    setup = grids_of(Context(kit, corner, header, shipped, None, build, environment, ngspice_library()), CELL)
    pool = Pool(build / "run", kit.spiceinit, environment, Cache(build / "cache"), 2, persistent=True)
    yield kit, corner, header, setup, pool
    pool.close()


def with_measures(harness, point, extra):
    point = dataclasses.replace(point, measures=point.measures + tuple(extra), key="")
    return dataclasses.replace(point, key=point_key(harness.key, point.commands()))


def grid_of(setup, timing_type: str, output_rises: bool):
    return next(grid for grid in setup.grids
                if grid.group.timing_type == timing_type and grid.output_rises == output_rises)


# Arc groups of each output edge


@pytest.mark.parametrize("timing_type, output_rises, level", [
    ("three_state_enable", True, 1), ("three_state_enable", False, 0),
    ("three_state_disable", True, 0), ("three_state_disable", False, 1),
], ids=["enable to 1", "enable to 0", "disable from 0", "disable from 1"])
def test_each_three_state_table_keeps_the_states_of_its_edge(bench, timing_type, output_rises, level):
    _, _, _, setup, _ = bench
    grid = grid_of(setup, timing_type, output_rises)
    assert [dict(state.levels) for state in grid.group.states] == [{"A": level}]
    assert grid.input_rises(grid.group.states[0]) is (timing_type == "three_state_disable")


def test_combinational_group_is_left_whole():
    group = cell_logic.group_arcs(cell_logic.side_states("A^B", ["A", "B"], "Y"))[0]
    assert edge_group(group, cell_logic.parse_function("A^B"), True) is group


# Enable from the other rail


@pytest.mark.parametrize("output_rises", [True, False], ids=["rise", "fall"])
def test_enable_starts_at_the_other_rail_and_ends_at_its_own(bench, output_rises):
    kit, corner, header, setup, pool = bench
    grid = grid_of(setup, "three_state_enable", output_rises)
    state = grid.group.states[0]
    edge = Edge("TE_B", "Z", False, output_rises, state.levels, grid.slews[0], 20 * FEMTO, None, 200 * PICO,
                200 * PICO)
    point = enable_point(setup.enable_harness, edge, header.thresholds, corner.vdd)
    enabling = LEAD + RELEASE + ENABLE_WAIT
    point = with_measures(setup.enable_harness, point, [("v_start", f"find v(z) at={enabling:.6g}"),
                                                        ("v_end", f"find v(z) at={point.stop * 0.999:.6g}")])
    measures = pool.run([(setup.enable_harness, [point])], "enable rails")[point.key]["measures"]
    start, end = (0.0, corner.vdd) if output_rises else (corner.vdd, 0.0)
    print(f"enable {'rise' if output_rises else 'fall'}: Z at {measures['v_start']:.4f} V when enabling, "
          f"{measures['v_end']:.4f} V at the end, delay {(measures['t_output'] - measures['t_input']) / PICO:.2f} ps")
    assert measures["v_start"] == approx(start, abs=0.001 * corner.vdd)
    assert measures["v_end"] == approx(end, abs=0.01 * corner.vdd)
    assert measures["t_output"] > measures["t_input"]


# Disable into a held output


@pytest.fixture(scope="module")
def disable_readings(bench):
    """Read the disable end point from the held source and from two device currents, at both ends of the slews."""
    kit, corner, header, setup, pool = bench
    work, lookup = [], []
    for output_rises in (True, False):
        grid = grid_of(setup, "three_state_disable", output_rises)
        currents = PULL_DOWN if output_rises else PULL_UP
        for slew in (grid.slews[0], grid.slews[-1]):
            edge = Edge("TE_B", "Z", True, output_rises, grid.group.states[0].levels, slew, 20 * FEMTO, None,
                        300 * PICO, 300 * PICO)
            point = disable_point(setup.hold_harness, edge, corner.vdd if output_rises else 0.0, header.thresholds,
                                  corner.vdd, channel=currents["enabling"])
            extra = [("let", f"output_current = {currents['output']}"),
                     ("i_output", f"find output_current at={LEAD:.6g}"),
                     ("let", "output_target = 0.1 * i_output"),
                     ("t_output_device", f"when output_current=$&output_target cross=1 td={LEAD:.6g}")]
            point = with_measures(setup.hold_harness, dataclasses.replace(
                point, saves=point.saves + (currents["output"],)), extra)
            work.append(point)
            lookup.append((output_rises, slew, point))
    results = pool.run([(setup.hold_harness, work)], "disable readings")
    readings = []
    for output_rises, slew, point in lookup:
        measures = results[point.key]["measures"]
        source = measures["t_end"] - measures["t_input"]
        enabling = measures["t_channel"] - measures["t_input"]
        output = measures["t_output_device"] - measures["t_input"]
        print(f"disable {'0 to Z' if output_rises else '1 to Z'} at {slew / PICO:.4g} ps: held source "
              f"{source / PICO:.2f} ps, enabling transistor {enabling / PICO:.2f} ps, output transistor "
              f"{output / PICO:.2f} ps; enabled current {measures['i_enabled'] * 1e6:.1f} uA")
        readings.append((output_rises, slew, source, enabling, output, measures))
    return readings


def test_disable_ends_after_the_input_with_current_flowing_into_the_held_rail(disable_readings):
    for output_rises, slew, source, _, _, measures in disable_readings:
        assert 0 < source < 3 * slew + 200 * PICO
        assert measures["t_lower"] > measures["t_upper"] > measures["t_input"] - slew

        # The pull-down draws current out of the source holding Z high, the pull-up drives it into the low one
        assert (measures["i_enabled"] < 0) == output_rises


def test_disable_second_reading_from_the_output_transistor(disable_readings):
    # The transistor between the stack and Z carries the current that the held source takes
    for _, _, source, _, output, _ in disable_readings:
        assert abs(output - source) <= max(source * PERCENT / 100, FLOOR)


@pytest.mark.xfail(strict=True, reason="listed miss project:disable-second-reading: the enabling transistor turns "
                                       "off before the stack's inner node stops feeding the held output")
def test_disable_second_reading_from_the_enabling_transistor(disable_readings):
    misses = []
    for output_rises, slew, source, enabling, _, _ in disable_readings:
        if abs(enabling - source) > max(source * PERCENT / 100, FLOOR):
            misses.append(f"{'0' if output_rises else '1'} to Z at {slew / PICO:.4g} ps: {source / PICO:.2f} ps "
                          f"against {enabling / PICO:.2f} ps")
    assert not misses, "; ".join(misses)


# Output stage of A to Z


def test_held_levels_of_the_stage(bench):
    _, _, _, setup, _ = bench
    state = grid_of(setup, "combinational", True).group.states[0]
    assert dict(held_levels(setup, state)) == {"net21": 1, "TE_B": 0}


def test_held_level_that_follows_the_related_pin_fails(bench):
    _, _, _, setup, _ = bench
    state = grid_of(setup, "combinational", True).group.states[0]
    moved = dataclasses.replace(setup, stage=dataclasses.replace(setup.stage, held=("net23",)))
    with pytest.raises(CharacterisationError, match="net23 of the output stage does not hold one level"):
        held_levels(moved, state)


def test_stage_output_reaches_both_rails(bench):
    kit, corner, header, setup, pool = bench
    state = grid_of(setup, "combinational", True).group.states[0]
    held = held_levels(setup, state)
    points = []
    for output_rises in (True, False):
        edge = Edge("net23", "Z", not output_rises, output_rises, held, 18.6 * PICO, 50 * FEMTO, None, 200 * PICO,
                    200 * PICO)
        point = edge_point(setup.stage_harness, edge, header.thresholds, corner.vdd)
        point = with_measures(setup.stage_harness, point, [("v_before", f"find v(z) at={LEAD / 2:.6g}"),
                                                           ("v_after", f"find v(z) at={point.stop * 0.999:.6g}")])
        points.append((output_rises, point))
    results = pool.run([(setup.stage_harness, [point for _, point in points])], "stage rails")
    for output_rises, point in points:
        measures = results[point.key]["measures"]
        start, end = (0.0, corner.vdd) if output_rises else (corner.vdd, 0.0)
        print(f"stage output {'rise' if output_rises else 'fall'}: {measures['v_before']:.4f} V to "
              f"{measures['v_after']:.4f} V")
        assert measures["v_before"] == approx(start, abs=0.01 * corner.vdd)
        assert measures["v_after"] == approx(end, abs=0.01 * corner.vdd)


# Disable figures by hand


def hand_disable(**changes) -> dict:
    # TE_B crosses at 40 ps; the held source's current falls to 80, 20 and 10 % at 45, 65 and 70 ps
    measures = {"t_input": 40 * PICO, "t_upper": 45 * PICO, "t_lower": 65 * PICO, "t_end": 70 * PICO,
                "charge": -6.0 * FEMTO, "mirror_start": 0.0, "mirror_end": -6.0, "i_enabled": 4e-4}
    return {**measures, **changes}


DISABLE_EDGE = Edge("TE_B", "Z", True, False, (("A", 1),), 18.6 * PICO, 20 * FEMTO, None, 30 * PICO, 30 * PICO)


@pytest.mark.parametrize("derate, transition", [(1.0, 20 * PICO), (0.5, 40 * PICO)])
def test_disable_figures_by_hand(derate, transition):
    result = disable_figures(hand_disable(), DISABLE_EDGE, 1.2, derate)
    assert result["delay"] == approx(30 * PICO, rel=1e-12)
    assert result["transition"] == approx(transition, rel=1e-12)
    assert result["capacitance"] == approx(5 * FEMTO, rel=1e-12)
    assert result["mirror_capacitance"] == approx(5 * FEMTO, rel=1e-12)


@pytest.mark.parametrize("changes, message", [
    ({"t_end": 40 * PICO}, "falls to its end point"),
    ({"t_lower": 45 * PICO}, "between the slew thresholds"),
    ({"t_upper": 70 * PICO}, "between the slew thresholds"),
    ({"charge": 6.0 * FEMTO}, "capacitance of -"),
    ({"t_end": None}, "measure t_end is None"),
], ids=["end at the input", "no transition", "swapped thresholds", "charge of the wrong sign", "missing end"])
def test_disable_figures_refuse_broken_readings(changes, message):
    measures = {key: value for key, value in hand_disable(**changes).items() if value is not None}
    with pytest.raises(CharacterisationError, match=message):
        disable_figures(measures, DISABLE_EDGE, 1.2, 1.0)


# Loads that no deck can hold


def test_load_just_above_the_pins_own_capacitance_is_taken_and_one_at_it_refused():
    edge = dataclasses.replace(DISABLE_EDGE, load=10 * FEMTO, offset=10 * FEMTO * (1 - 1e-6))
    assert edge.external_load == approx(1e-20, rel=1e-3)
    with pytest.raises(DeckError, match="does not exceed the pin's own"):
        dataclasses.replace(DISABLE_EDGE, load=10 * FEMTO, offset=10 * FEMTO).external_load
