"""Three-state benches of sg13g2_ebufn_4: enable from the other rail, disable into a held output and its second
reading, Z's stage."""

import dataclasses
import json
import math
from functools import partial
from types import SimpleNamespace

import pytest

from impedance_audit import cells as cell_logic
from impedance_audit import kit as kit_module
from impedance_audit.characterise import (CharacterisationError, Characteriser, Context, DisableReadingMiss,
                                          disable_check, inherit_left_out, worse_miss,
                                          disable_figures, edge_group, edge_of, grids_of, held_levels,
                                          output_index, output_transistor, second_disable_reading)
from impedance_audit.kit import SKY130A
from impedance_audit.liberty.read import Table, Timing, read_library
from impedance_audit.spice.cache import Cache, ngspice_library, point_key
from impedance_audit.spice.deck import ENABLE_WAIT, LEAD, RELEASE, DeckError, Edge, edge_point, enable_point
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


@pytest.fixture(scope="module")
def enable_starts(bench):
    """Read Z where TE_B starts to enable, at the end slews and loads of each enable edge, as characterise runs them."""
    kit, corner, header, setup, pool = bench
    enabling = LEAD + RELEASE + ENABLE_WAIT
    lookup = []
    for output_rises in (True, False):
        grid = grid_of(setup, "three_state_enable", output_rises)
        state = grid.group.states[0]

        # Put the shipped index less Z's shipped capacitance in the deck, the capacitor that characterise puts there
        held = getattr(setup.output, f"{'rise' if output_rises else 'fall'}_capacitance")
        for slew in (grid.slews[0], grid.slews[-1]):
            for load in (grid.loads[0], grid.loads[-1]):
                edge = dataclasses.replace(edge_of(grid, state, slew, load, None), offset=held)
                point = enable_point(setup.enable_harness, edge, header.thresholds, corner.vdd)
                point = with_measures(setup.enable_harness, point, [("v_start", f"find v(z) at={enabling:.6g}")])
                lookup.append((output_rises, edge, point))
    results = pool.run([(setup.enable_harness, [point for _, _, point in lookup])], "enable starts")
    readings = []
    for output_rises, edge, point in lookup:
        measures = results[point.key]["measures"]
        rail = 0.0 if output_rises else corner.vdd
        print(f"enable {'rise' if output_rises else 'fall'} at {edge.slew / PICO:.4g} ps, "
              f"{edge.external_load / FEMTO:.4g} fF in the deck: Z at {measures['v_start']:.6f} V when TE_B starts, "
              f"{abs(measures['v_start'] - rail):.3e} V or {abs(measures['v_start'] - rail) / corner.vdd * 100:.2e} % "
              f"of the supply from its starting rail")
        readings.append((output_rises, edge, rail, measures))
    return readings


def test_enable_starts_within_one_percent_of_its_rail_at_the_end_slews_and_loads(bench, enable_starts):
    _, corner, _, _, _ = bench
    assert len({(rises, edge.slew, edge.load) for rises, edge, _, _ in enable_starts}) == 8
    for _, _, rail, measures in enable_starts:
        assert measures["v_start"] == approx(rail, abs=0.01 * corner.vdd)


# Disable into a held output


@pytest.fixture(scope="module")
def product(bench, tmp_path_factory):
    """A characteriser of the cell on the bench's pool, so that points are built as characterise builds them."""
    kit, corner, header, _, pool = bench
    _, shipped = read_library(corner.liberty, [CELL])
    build = tmp_path_factory.mktemp("product")
    characteriser = Characteriser(Context(kit, corner, header, shipped, pool, build,
                                          kit_module.simulation_environment(), ngspice_library()))
    characteriser.add_cell(CELL)
    return characteriser


@pytest.fixture(scope="module")
def disable_readings(bench, product):
    """Read the disable end point from the held source and the output transistor, as characterise reads them at
    both end slews, and from the enabling transistor beside them."""
    kit, corner, header, _, pool = bench
    setup = product.setups[CELL]
    work, lookup = [], []
    for output_rises in (True, False):
        grid = grid_of(setup, "three_state_disable", output_rises)
        currents = PULL_DOWN if output_rises else PULL_UP
        for slew in (grid.slews[0], grid.slews[-1]):
            edge = edge_of(grid, grid.group.states[0], slew, grid.loads[0], None)
            harness, point = product.point_of(grid, edge)
            extra = [("let", f"enabling_current = {currents['enabling']}"),
                     ("i_enabling", f"find enabling_current at={LEAD:.6g}"),
                     ("let", "enabling_target = 0.1 * i_enabling"),
                     ("t_enabling", f"when enabling_current=$&enabling_target cross=1 td={LEAD:.6g}")]
            point = with_measures(harness, dataclasses.replace(point, saves=point.saves + (currents["enabling"],)),
                                  extra)
            work.append(point)
            lookup.append((output_rises, grid, edge, point))
    results = pool.run([(setup.hold_harness, work)], "disable readings")
    readings = []
    for output_rises, grid, edge, point in lookup:
        measures = results[point.key]["measures"]
        source = measures["t_end"] - measures["t_input"]
        enabling = measures["t_enabling"] - measures["t_input"]
        output = measures["t_channel"] - measures["t_input"]
        print(f"disable {'0 to Z' if output_rises else '1 to Z'} at {edge.slew / PICO:.4g} ps: held source "
              f"{source / PICO:.2f} ps, enabling transistor {enabling / PICO:.2f} ps, output transistor "
              f"{output / PICO:.2f} ps; enabled current {measures['i_enabled'] * 1e6:.1f} uA")
        readings.append((output_rises, grid, edge, source, enabling, output, measures))
    return readings


def test_disable_ends_after_the_input_with_current_flowing_into_the_held_rail(disable_readings):
    for output_rises, _, edge, source, _, _, measures in disable_readings:
        assert 0 < source < 3 * edge.slew + 200 * PICO
        assert measures["t_lower"] > measures["t_upper"] > measures["t_input"] - edge.slew

        # The pull-down draws current out of the source holding Z high, the pull-up drives it into the low one
        assert (measures["i_enabled"] < 0) == output_rises


def test_disable_points_at_the_end_slews_read_the_output_transistor(disable_readings):
    # Characterise asks for the channel of XN2 leaving 0 and of XP3 leaving 1
    for output_rises, _, _, _, _, _, measures in disable_readings:
        assert math.isfinite(measures["i_channel"]) and measures["i_channel"] != 0
        assert math.isfinite(measures["t_channel"])


def test_disable_points_elsewhere_take_one_reading(product):
    # Only the smallest load at the first and last index slew pays for the second reading
    grid = grid_of(product.setups[CELL], "three_state_disable", True)
    state = grid.group.states[0]
    for slew, load in ((grid.slews[1], grid.loads[0]), (grid.slews[0], grid.loads[1]),
                       (grid.slews[-1], grid.loads[-1])):
        _, point = product.point_of(grid, edge_of(grid, state, slew, load, None))
        assert "t_channel" not in dict(point.measures)
    _, point = product.point_of(grid, edge_of(grid, state, grid.slews[-1], grid.loads[0], None))
    assert "t_channel" in dict(point.measures)


def test_disable_second_reading_from_the_output_transistor(product, disable_readings):
    # The transistor between the stack and Z carries the current that the held source takes
    for output_rises, grid, edge, source, _, output, measures in disable_readings:
        device, _ = output_transistor(product.setups[CELL].stage, not output_rises)
        channel = second_disable_reading(grid.name, device, measures, edge, source)
        assert channel == approx(output, rel=1e-12)
        assert abs(output - source) <= max(source * PERCENT / 100, FLOOR)


def test_disable_second_reading_from_the_enabling_transistor_misses(disable_readings):
    # The enabling transistor turns off before the stack's inner node stops feeding Z, so it reads early everywhere
    ratios = {}
    for output_rises, grid, edge, source, enabling, _, _ in disable_readings:
        ratio = abs(enabling - source) / max(source * PERCENT / 100, FLOOR)
        print(f"{'0' if output_rises else '1'} to Z at {edge.slew / PICO:.4g} ps: enabling transistor "
              f"{enabling / PICO:.2f} ps against {source / PICO:.2f} ps, {ratio:.2f} times the bound")
        assert enabling < source
        end = "smallest" if edge.slew == grid.slews[0] else "largest"
        ratios[("0 to Z" if output_rises else "1 to Z", end)] = ratio

    # Fail it as the check would: past the bound at both slews of 1 to Z and the smallest of 0 to Z
    assert ratios[("1 to Z", "smallest")] > 1 and ratios[("1 to Z", "largest")] > 1
    assert ratios[("0 to Z", "smallest")] > 1

    # Hold the measured exception: leaving 0 at the largest slew, its 10.6 ps early stays inside 5 % of 261 ps
    assert ratios[("0 to Z", "largest")] <= 1


def test_characterise_checks_the_disable_end_point_at_both_end_slews(product, capsys):
    setup = product.setups[CELL]
    grids = [grid_of(setup, "three_state_disable", output_rises) for output_rises in (True, False)]
    product.measure([(grid, slew, grid.loads[0]) for grid in grids for slew in (grid.slews[0], grid.slews[-1])],
                    "disable check")
    printed = capsys.readouterr().out
    print(printed)
    for grid in grids:
        device = "XN2" if grid.output_rises else "XP3"
        for slew in (grid.slews[0], grid.slews[-1]):
            assert (grid.group.states[0].levels, slew, grid.loads[0]) in grid.measured
            assert f"{grid.name} disable at slew {slew / PICO:.4g} ps: held source" in printed
        assert printed.count(f"channel of {device}") == 2


@pytest.mark.parametrize("output_rises, currents, device", [(True, PULL_DOWN, "XN2"), (False, PULL_UP, "XP3")],
                         ids=["0 to Z", "1 to Z"])
def test_output_transistor_of_each_disable_edge(bench, output_rises, currents, device):
    _, _, _, setup, _ = bench
    assert output_transistor(setup.stage, not output_rises) == (device, currents["output"])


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


def test_disable_figures_take_an_end_point_before_the_input_crossing():
    result = disable_figures(hand_disable(t_upper=21 * PICO, t_lower=24 * PICO, t_end=LEAD + 6 * PICO), DISABLE_EDGE,
                             1.2, 1.0)
    assert result["delay"] == approx(-14 * PICO, rel=1e-12)
    assert result["transition"] == approx(3 * PICO, rel=1e-12)


@pytest.mark.parametrize("changes, message", [
    ({"t_end": LEAD}, "falls to its end point"),
    ({"t_end": math.nan}, "measure t_end is nan"),
    ({"t_lower": 45 * PICO}, "between the slew thresholds"),
    ({"t_upper": 70 * PICO}, "between the slew thresholds"),
    ({"charge": 6.0 * FEMTO}, "capacitance of -"),
    ({"t_end": None}, "measure t_end is None"),
], ids=["end at the ramp start", "end not a number", "no transition", "swapped thresholds", "charge of the wrong sign",
        "missing end"])
def test_disable_figures_refuse_broken_readings(changes, message):
    measures = {key: value for key, value in hand_disable(**changes).items() if value is not None}
    with pytest.raises(CharacterisationError, match=message):
        disable_figures(measures, DISABLE_EDGE, 1.2, 1.0)


# Second disable reading by hand


@pytest.mark.parametrize("held, channel, passes", [
    (100.0, 104.99, True), (100.0, 105.01, False), (100.0, 95.01, True), (100.0, 94.99, False),
    (20.0, 21.99, True), (20.0, 22.01, False), (20.0, 18.01, True), (20.0, 17.99, False),
], ids=["5 % late inside", "5 % late past", "5 % early inside", "5 % early past",
        "2 ps late inside", "2 ps late past", "2 ps early inside", "2 ps early past"])
def test_second_disable_reading_bound(held, channel, passes):
    # 5 % of 100 ps is 5 ps; 5 % of 20 ps is 1 ps, so the 2 ps floor bounds there
    measures = {"t_input": 40 * PICO, "t_channel": (40.0 + channel) * PICO}
    print(f"held source {held} ps, channel {channel} ps: {disable_check(held * PICO, channel * PICO):.4f} of the bound")
    if passes:
        found = second_disable_reading("hand", "XP3", measures, DISABLE_EDGE, held * PICO)
        assert found == approx(channel * PICO, rel=1e-9)
    else:
        with pytest.raises(DisableReadingMiss, match=r"hand disable at slew 18\.6 ps: .*channel current of XP3 "
                                                     r".*past 5 % or 2 ps") as missed:
            second_disable_reading("hand", "XP3", measures, DISABLE_EDGE, held * PICO)
        figures = missed.value.figures
        assert figures["held"] == approx(held * PICO, rel=1e-9)
        assert figures["channel"] == approx(channel * PICO, rel=1e-9)
        assert figures["error_percent"] == approx((channel - held) / held * 100, rel=1e-9)
        assert figures["ratio"] > 1 and figures["device"] == "XP3"


@pytest.mark.parametrize("held, channel, ratio", [(100.0, 104.0, 0.8), (100.0, 96.0, 0.8), (20.0, 21.0, 0.5),
                                                  (20.0, 19.0, 0.5)])
def test_disable_check_by_hand(held, channel, ratio):
    assert disable_check(held * PICO, channel * PICO) == approx(ratio, rel=1e-9)


@pytest.mark.parametrize("measures, message", [
    ({"t_input": 40 * PICO}, "measure t_channel is None"),
    ({"t_input": 40 * PICO, "t_channel": math.nan}, "measure t_channel is nan"),
    ({"t_input": 40 * PICO, "t_channel": math.inf}, "measure t_channel is inf"),
    ({"t_channel": 70 * PICO}, "measure t_input is None"),
], ids=["missing", "not a number", "infinite", "no input crossing"])
def test_second_disable_reading_refuses_a_missing_or_broken_reading(measures, message):
    with pytest.raises(CharacterisationError, match=message):
        second_disable_reading("hand", "XP3", measures, DISABLE_EDGE, 30 * PICO)


@pytest.mark.parametrize("held", [math.nan, math.inf])
def test_disable_check_refuses_a_held_reading_that_is_not_finite(held):
    with pytest.raises(CharacterisationError, match="not finite"):
        disable_check(held, 30 * PICO)


# Output transistor of a stage


def stage_of(lines: list[str]) -> cell_logic.OutputStage:
    text = "\n".join(["* hand stage", ".subckt hand_stage Z net1 VDD VSS", *lines, ".ends"]) + "\n"
    return cell_logic.OutputStage("hand", "hand_stage", "Z", "net1", (), ("Z", "net1", "VDD", "VSS"), text)


def test_output_transistor_refuses_two_unlike_pull_ups_on_the_output():
    stage = stage_of(["XP1 Z net1 VDD VDD sg13_lv_pmos w=1u l=130n", "XP2 Z net1 VDD VDD sg13_lv_pmos w=2u l=130n",
                      "XN1 Z net1 VSS VSS sg13_lv_nmos w=1u l=130n"])
    assert output_transistor(stage, False) == ("XN1", "@n.xcell.xn1.nsg13_lv_nmos[ids]")
    with pytest.raises(CharacterisationError, match="2 pull-up transistors on Z, not one or parallel fingers: XP1, XP2"):
        output_transistor(stage, True)


@pytest.mark.parametrize("other", ["XP2 VDD net1 Z VDD sg13_lv_pmos w=1u l=130n",
                                   "XP2 Z net2 VDD VDD sg13_lv_pmos w=1u l=130n"])
def test_output_transistor_reads_the_first_of_parallel_fingers_only(other):
    fingers = stage_of(["XP1 Z net1 VDD VDD sg13_lv_pmos w=1u l=130n", "XP2 Z net1 VDD VDD sg13_lv_pmos w=1u l=130n",
                        "XP3 VDD net1 Z VDD sg13_lv_pmos w=1u l=130n"])
    assert output_transistor(fingers, True) == ("XP1", "@n.xcell.xp1.nsg13_lv_pmos[ids]")

    # Refuse a second device on another gate; take one with its drain and source swapped
    stage = stage_of(["XP1 Z net1 VDD VDD sg13_lv_pmos w=1u l=130n", other])
    if "net2" in other:
        with pytest.raises(CharacterisationError, match="not one or parallel fingers: XP1, XP2"):
            output_transistor(stage, True)
    else:
        assert output_transistor(stage, True)[0] == "XP1"


def test_output_transistor_names_the_sky130_device_by_its_bsim_instance():
    text = "\n".join(["* hand stage", ".subckt hand_stage Z net1 VPWR VGND VPB VNB",
                      "X0 Z net1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
                      "X1 Z net1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", ".ends"]) + "\n"
    stage = cell_logic.OutputStage("hand", "hand_stage", "Z", "net1", (), ("Z", "net1", "VPWR", "VGND", "VPB", "VNB"),
                                   text)
    assert output_transistor(stage, True, SKY130A) == ("X0", "@m.xcell.x0.msky130_fd_pr__pfet_01v8_hvt[id]")
    assert output_transistor(stage, False, SKY130A) == ("X1", "@m.xcell.x1.msky130_fd_pr__nfet_01v8[id]")

    # Find no device where the kit's pattern does not match
    with pytest.raises(CharacterisationError, match="0 pull-up transistors"):
        output_transistor(stage, True)


def test_output_transistor_refuses_a_stage_with_none_or_no_stage():
    stage = stage_of(["XP1 Z net1 VDD VDD sg13_lv_pmos w=1u l=130n"])
    with pytest.raises(CharacterisationError, match="0 pull-down transistors on Z, not one or parallel fingers: none"):
        output_transistor(stage, False)
    with pytest.raises(CharacterisationError, match="no output stage is cut"):
        output_transistor(None, True)


# Loads that no deck can hold


def test_load_just_above_the_pins_own_capacitance_is_taken_and_one_at_it_refused():
    edge = dataclasses.replace(DISABLE_EDGE, load=10 * FEMTO, offset=10 * FEMTO * (1 - 1e-6))
    assert edge.external_load == approx(1e-20, rel=1e-3)
    with pytest.raises(DeckError, match="does not exceed the pin's own"):
        dataclasses.replace(DISABLE_EDGE, load=10 * FEMTO, offset=10 * FEMTO).external_load


# Disable arcs left out


@pytest.mark.parametrize("first, second", [(1.2, 1.6), (1.6, 1.2)])
def test_the_worse_miss_is_kept_in_either_order(first, second):
    kept = worse_miss(worse_miss(None, {"ratio": first}), {"ratio": second})
    assert kept["ratio"] == 1.6


def test_equal_misses_keep_the_first():
    first, second = {"ratio": 1.5, "slew": 1}, {"ratio": 1.5, "slew": 2}
    assert worse_miss(worse_miss(None, first), second) is first


def disable_record(edge: str, left_out: dict | None = None) -> dict:
    grid = {"related_pin": "TE_B", "output_pin": "Z", "timing_type": "three_state_disable", "output_edge": edge}
    if left_out:
        grid["left_out"] = left_out
    return grid


def test_an_extracted_disable_arc_takes_the_plain_miss(tmp_path):
    # The plain record's missed fall edge leaves the extracted fall edge out, and only that edge
    plain = {"cell": "sg13g2_ebufn_4", "grids": [disable_record("rise"), disable_record("fall", {"ratio": 1.57})]}
    (tmp_path / "sg13g2_ebufn_4.json").write_text(json.dumps(plain))
    extracted = {"cell": "sg13g2_ebufn_4", "grids": [disable_record("rise"), disable_record("fall")]}
    merged = inherit_left_out(extracted, tmp_path)
    assert "left_out" not in merged["grids"][0]
    assert merged["grids"][1]["left_out"] == {"ratio": 1.57, "netlist": "plain"}
    assert "left_out" not in extracted["grids"][1]


def test_an_extracted_record_takes_no_other_plain_miss(tmp_path):
    # A plain enable arc left out for its own table keeps the extracted enable arc, which has tables of its own
    enable = {**disable_record("rise", {"ratio": 3.2}), "timing_type": "three_state_enable"}
    plain = {"cell": "sg13g2_ebufn_4", "grids": [enable, disable_record("rise")]}
    (tmp_path / "sg13g2_ebufn_4.json").write_text(json.dumps(plain))
    extracted = {"cell": "sg13g2_ebufn_4", "grids": [{**disable_record("rise"), "timing_type": "three_state_enable"},
                                                     disable_record("rise")]}
    merged = inherit_left_out(extracted, tmp_path)
    assert all("left_out" not in grid for grid in merged["grids"])


def test_an_extracted_disable_arc_needs_the_plain_record(tmp_path):
    extracted = {"cell": "sg13g2_ebufn_4", "grids": [disable_record("rise"), disable_record("fall")]}
    with pytest.raises(CharacterisationError, match="no plain record .* characterise the plain netlist"):
        inherit_left_out(extracted, tmp_path)


def test_a_cell_without_disable_arcs_needs_no_plain_record(tmp_path):
    record = {"cell": "sg13g2_inv_1", "grids": [{**disable_record("rise"), "timing_type": "combinational"}]}
    assert inherit_left_out(record, tmp_path) is record


# Load index of a three-state output


def test_output_index_moves_the_shipped_pin_capacitance_to_the_measured_one():
    loads = [9.84 * FEMTO, 20 * FEMTO, 40 * FEMTO]
    moved = output_index(loads, 8.84 * FEMTO, 9.5 * FEMTO)
    assert moved == pytest.approx([10.5 * FEMTO, 20.66 * FEMTO, 40.66 * FEMTO], rel=1e-12)


def test_output_index_refuses_a_first_load_below_the_pin():
    assert output_index([5.2 * FEMTO, 6 * FEMTO], 5.2 * FEMTO, 6 * FEMTO) == pytest.approx(
        [6 * FEMTO, 6.8 * FEMTO], rel=1e-12)
    with pytest.raises(CharacterisationError, match="begins at 5.199 fF, below the pin's own 5.2 fF"):
        output_index([5.199 * FEMTO, 6 * FEMTO], 5.2 * FEMTO, 6 * FEMTO)


# Window estimate of a disable arc whose shipped transition is a scalar


def estimate_grid(tables: dict, scalars: dict):
    timing = Timing("TE_B", "positive_unate", "three_state_disable", None, None, tables, scalars)
    return SimpleNamespace(name="hand/TE_B-Z/rise", shipped=timing, output_rises=True, load_offset=0.0,
                           input_rises=lambda state: True)


HAND_DELAY = Table("hand", ("input_net_transition", "total_output_net_capacitance"), (1e-11, 1e-10),
                   (1e-15, 1e-14), ((20e-12, 40e-12), (30e-12, 60e-12)))
HAND_STATE = cell_logic.SideState("TE_B", "Z", (("A", 0),), "positive_unate", "three_state_disable")


def test_a_scalar_transition_sizes_the_window_by_the_delay():
    grid = estimate_grid({"cell_rise": HAND_DELAY}, {"rise_transition": 0.0})
    edge = edge_of(grid, HAND_STATE, 1e-11, 1e-14, None)
    assert edge.delay_estimate == approx(40e-12, rel=1e-12) and edge.slew_estimate == approx(40e-12, rel=1e-12)

    # Take the table where there is one
    transition = dataclasses.replace(HAND_DELAY, values=((5e-12, 6e-12), (7e-12, 8e-12)))
    grid = estimate_grid({"cell_rise": HAND_DELAY, "rise_transition": transition}, {})
    assert edge_of(grid, HAND_STATE, 1e-11, 1e-14, None).slew_estimate == approx(6e-12, rel=1e-12)


def test_a_missing_transition_that_is_no_scalar_fails():
    with pytest.raises(CharacterisationError, match="gives no rise_transition"):
        edge_of(estimate_grid({"cell_rise": HAND_DELAY}, {}), HAND_STATE, 1e-11, 1e-14, None)
