"""Tests for midpoint screening, the refinement loop and the figures of one point, without simulation."""

from functools import partial
import math

import numpy
import pytest

from impedance_audit import kit as kit_module
from impedance_audit.cells import Arc, ArcGroup, SideState
from impedance_audit.characterise import (AXIS_LIMIT, EXTENDED_LIMIT, MATCH_PERCENT, MATCH_SECONDS, REFINE_PERCENT,
                                          REFINE_SECONDS, SCREEN_PERCENT, SCREEN_SHARE, TIE_PERCENT, TIE_SECONDS,
                                          CharacterisationError, Characteriser, Context, Grid, bound, figures,
                                          grids_of, insert_points, misses, predicted_ratios, screened_midpoints,
                                          screen_points, screened_states, screening_report, second_difference,
                                          candidate_points, between_misses, centre_misses, flagged_between,
                                          flagged_centres, ties, MEND_SHARE)
from impedance_audit.liberty.read import Thresholds, Timing, read_library
from impedance_audit.spice.cache import ngspice_library
from impedance_audit.spice.deck import MIRROR_CAPACITANCE, MIRROR_GAIN, Edge
from impedance_audit.table import lookup

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default, a whole picosecond
approx = partial(pytest.approx, abs=0)

PICO = 1e-12
FEMTO = 1e-15

# Relative step just past a limit
NUDGE = 1e-6

STATE_ONE = SideState("A", "Y", (("B", 0),), "positive_unate", "combinational")
STATE_TWO = SideState("A", "Y", (("B", 1),), "positive_unate", "combinational")
SHIPPED = Timing("A", "positive_unate", "combinational", None, None, {})

# Starting index of the loop tests: uneven on both axes
SLEWS = (10 * PICO, 40 * PICO, 160 * PICO, 640 * PICO)
LOADS = (1 * FEMTO, 4 * FEMTO, 16 * FEMTO, 64 * FEMTO)


def make_grid(slews, loads, states=(STATE_ONE,), output_rises=True) -> Grid:
    return Grid("made_up_cell", ArcGroup("A", "Y", "combinational", tuple(states)), output_rises,
                list(slews), list(loads), SHIPPED)


class AnalyticCharacteriser(Characteriser):
    """Fill measurements from a law of slew and load instead of ngspice."""

    def __init__(self, grids: list[Grid], law):
        super().__init__(context=None)
        self.grids = grids
        self.law = law
        self.points = 0

    def measure(self, requests, stage_name, every_state=False):
        for grid, slew, load, *only in requests:
            for state in grid.group.states if every_state else grid.active:
                if only and state.levels not in only[0]:
                    continue
                key = (state.levels, slew, load)
                if key not in grid.measured:
                    grid.measured[key] = self.law(grid, state, slew, load)
                    self.points += 1


def smooth_law(grid, state, slew, load) -> dict:
    """Delay and transition with a square root in both axes, unequal everywhere."""
    delay = (1e-11 + 2000 * load * (1 + slew / 1e-9) + 20e-12 * math.sqrt(load / FEMTO)
             + 4e-12 * math.sqrt(slew / PICO))
    transition = (4e-12 + 0.3 * slew + 3500 * load * (1 + 0.5 * slew / 1e-9)
                  + 10e-12 * math.sqrt(load / FEMTO))
    return {"delay": delay, "transition": transition}


def steep_law(grid, state, slew, load) -> dict:
    """Squares in both axes, which need more than the axis limit for a 1 % bound."""
    delay = 1e-11 + PICO * (load / FEMTO) ** 2 + PICO * (slew / (10 * PICO)) ** 2 + 100 * load
    transition = 5e-12 + 0.5 * slew + 2000 * load
    return {"delay": delay, "transition": transition}


def linear_law(grid, state, slew, load) -> dict:
    return {"delay": 2e-11 + 0.4 * slew + 3000 * load, "transition": 7e-12 + 0.6 * slew + 4000 * load}


def interpolation_miss(grid: Grid, slew: float, load: float, quantity: str) -> tuple[float, float]:
    """Return the value measured off the index and its interpolation from the neighbours on the index."""
    on_slew, on_load = slew in grid.slews, load in grid.loads
    assert on_slew or on_load, f"point {slew}, {load} lies off both indexes"
    axis, x, at = ("load", grid.loads, load) if on_slew else ("slew", grid.slews, slew)
    upper = next(position for position, value in enumerate(x) if value > at)
    low, high = x[upper - 1], x[upper]
    assert at == approx((low + high) / 2, rel=1e-12), "off-index point is not a midpoint"

    def value(position):
        return grid.worst(slew, position)[1][quantity] if axis == "load" else \
            grid.worst(position, load)[1][quantity]
    share = (at - low) / (high - low)
    return value(at), value(low) + share * (value(high) - value(low))


def off_index_points(grid: Grid) -> set[tuple[float, float]]:
    points = {(slew, load) for _, slew, load in grid.measured}
    return {(slew, load) for slew, load in points if not (slew in grid.slews and load in grid.loads)}


# Second differences and predicted misses


def test_bound_takes_the_larger_of_percent_and_floor():
    assert (REFINE_PERCENT, REFINE_SECONDS) == (1.0, 0.5e-12)
    assert bound(100 * PICO) == approx(1 * PICO)
    assert bound(20 * PICO) == approx(0.5 * PICO)
    assert bound(-100 * PICO) == approx(1 * PICO)
    assert bound(50 * PICO * (1 + NUDGE)) > 0.5 * PICO
    assert bound(50 * PICO * (1 - NUDGE)) == 0.5 * PICO


def test_second_difference_is_exact_on_a_parabola():
    x = [0.5 * FEMTO, 1.25 * FEMTO, 3.0 * FEMTO, 3.5 * FEMTO, 6.0 * FEMTO]
    square, slope, offset = 2e18, 3e3, 1e-11
    values = [square * point ** 2 + slope * point + offset for point in x]
    for node in range(1, len(x) - 1):
        assert second_difference(x, values, node) == approx(2 * square, rel=1e-9)


def test_predicted_ratio_is_the_true_midpoint_miss_on_a_parabola():
    x = [0.5 * FEMTO, 1.25 * FEMTO, 3.0 * FEMTO, 3.5 * FEMTO, 6.0 * FEMTO]
    square, slope, offset = 2e18, 3e3, 1e-11

    def parabola(point):
        return square * point ** 2 + slope * point + offset
    values = [parabola(point) for point in x]
    ratios = predicted_ratios(x, values)
    assert len(ratios) == len(x) - 1
    for interval, ratio in enumerate(ratios):
        low, high = x[interval], x[interval + 1]
        miss = abs(parabola((low + high) / 2) - (values[interval] + values[interval + 1]) / 2)
        assert ratio == approx(miss / bound((values[interval] + values[interval + 1]) / 2), rel=1e-6)


def test_predicted_ratios_are_zero_on_a_straight_line():
    x = [1 * FEMTO, 2 * FEMTO, 5 * FEMTO, 9 * FEMTO, 20 * FEMTO]
    values = [1e-11 + 3000 * point for point in x]
    assert predicted_ratios(x, values) == approx([0.0] * 4, abs=1e-9)


def test_predicted_ratios_flag_the_intervals_of_a_sharp_bend():
    # Bend the line at the fourth point, 9 fF
    x = [1 * FEMTO, 2 * FEMTO, 5 * FEMTO, 9 * FEMTO, 20 * FEMTO]
    values = [1e-11 + 1000 * point + 20000 * max(point - 9 * FEMTO, 0.0) for point in x]
    ratios = predicted_ratios(x, values)
    assert ratios[0] == approx(0.0, abs=1e-9)
    assert ratios[1] == approx(0.0, abs=1e-9)
    assert ratios[2] >= SCREEN_SHARE
    assert ratios[3] >= SCREEN_SHARE
    assert ratios[3] > ratios[2]


def test_predicted_ratios_of_two_points_are_zero():
    assert predicted_ratios([1 * FEMTO, 2 * FEMTO], [3 * PICO, 9 * PICO]) == [0.0]


# Screening


def parabola_grid(ratio: float) -> Grid:
    """Three loads 1 fF apart; a delay parabola whose predicted midpoint miss is ratio times the bound."""
    grid = make_grid((10 * PICO, 50 * PICO), (1 * FEMTO, 2 * FEMTO, 3 * FEMTO))

    # Keep every value under 50 ps, so the bound is the 0.5 ps floor
    curvature = 4 * ratio * REFINE_SECONDS
    for slew in grid.slews:
        for load in grid.loads:
            grid.measured[(STATE_ONE.levels, slew, load)] = {
                "delay": 10 * PICO + 0.01 * slew + curvature * (load / FEMTO - 1) ** 2,
                "transition": 5 * PICO + 0.02 * slew + 1000 * load,
            }
    return grid


def test_screen_takes_a_midpoint_just_over_its_share():
    grid = parabola_grid(SCREEN_SHARE * (1 + NUDGE))
    screened = screened_midpoints(grid, "load")
    assert [midpoint for midpoint, _ in screened] == approx([1.5 * FEMTO, 2.5 * FEMTO], rel=1e-12)
    assert all(lines == grid.slews for _, lines in screened)
    assert screened_midpoints(grid, "slew") == []


def test_screen_skips_a_midpoint_just_under_its_share():
    grid = parabola_grid(SCREEN_SHARE * (1 - NUDGE))
    assert screened_midpoints(grid, "load") == []


def test_screen_ranks_the_worst_midpoint_first():
    grid = make_grid((10 * PICO, 50 * PICO), (1 * FEMTO, 2 * FEMTO, 5 * FEMTO, 9 * FEMTO, 20 * FEMTO))

    # Bend the delay at 9 fF on the slow line only, and at 2 fF on both
    for slew in grid.slews:
        for load in grid.loads:
            bend = 20000 * max(load - 9 * FEMTO, 0.0) if slew > 20 * PICO else 0.0
            grid.measured[(STATE_ONE.levels, slew, load)] = {
                "delay": 1e-11 + 0.1 * slew + 1000 * load + 8000 * max(load - 2 * FEMTO, 0.0) + bend,
                "transition": 5 * PICO + 0.2 * slew + 1500 * load,
            }
    screened = screened_midpoints(grid, "load")
    in_femtofarads = [(round(midpoint / FEMTO, 6), lines) for midpoint, lines in screened]
    assert in_femtofarads[0] == (14.5, [50 * PICO])
    assert {midpoint for midpoint, _ in in_femtofarads} == {1.5, 3.5, 7.0, 14.5}
    assert dict(in_femtofarads)[1.5] == [10 * PICO, 50 * PICO]


@pytest.mark.parametrize("count, screened", [(AXIS_LIMIT - 1, True), (AXIS_LIMIT, False)])
def test_screen_stops_at_the_axis_limit(count, screened):
    loads = [FEMTO * 1.5 ** position for position in range(count)]
    grid = make_grid((10 * PICO, 50 * PICO), loads)
    for slew in grid.slews:
        for load in grid.loads:
            grid.measured[(STATE_ONE.levels, slew, load)] = steep_law(grid, STATE_ONE, slew, load)
    assert bool(screened_midpoints(grid, "load")) is screened


# Midpoint misses and the bound


def piecewise_law(axis: str, kind: str, sign: int, factor: float, interval: int):
    """A delay on index points at 1, 3 and 7 units of one axis whose midpoint in one interval misses.

    The delay is linear between the index points and the midpoint, and misses interpolation there by
    factor times the bound.
    """
    unit, other_unit = (FEMTO, 10 * PICO) if axis == "load" else (10 * PICO, FEMTO)
    knots = [1 * unit, 3 * unit, 7 * unit]
    midpoint = (knots[interval] + knots[interval + 1]) / 2
    values = [100 * PICO, 110 * PICO, 200 * PICO] if kind == "percent" else [20 * PICO, 22 * PICO, 40 * PICO]

    # Place the midpoint value so its miss is factor times its own bound
    interpolated = (values[interval] + values[interval + 1]) / 2
    if kind == "percent":
        simulated = interpolated / (1 - sign * factor * REFINE_PERCENT / 100)
    else:
        simulated = interpolated + sign * factor * REFINE_SECONDS
    positions = [*knots[:interval + 1], midpoint, *knots[interval + 1:]]
    levels = [*values[:interval + 1], simulated, *values[interval + 1:]]

    def law(grid, state, slew, load):
        along, across = (load, slew) if axis == "load" else (slew, load)
        delay = float(numpy.interp(along, positions, levels)) + PICO * (across / other_unit - 1)
        return {"delay": delay, "transition": 5 * PICO + 0.2 * slew + 1000 * load}
    return law, knots, [1 * other_unit, 5 * other_unit], midpoint


CASES = [(axis, interval, kind, sign, side) for axis in ("load", "slew") for interval in ("first", "last")
         for kind in ("percent", "floor") for sign in (1, -1) for side in ("over", "under")]


@pytest.mark.parametrize("axis, interval, kind, sign, side", CASES)
def test_midpoint_just_past_the_bound(axis, interval, kind, sign, side):
    factor = 1 + NUDGE if side == "over" else 1 - NUDGE
    law, knots, others, midpoint = piecewise_law(axis, kind, sign, factor, 0 if interval == "first" else 1)
    grid = make_grid(others, knots) if axis == "load" else make_grid(knots, others)

    # Check the bound in use: percent above 50 ps, floor below
    value = law(grid, STATE_ONE, *((others[0], midpoint) if axis == "load" else (midpoint, others[0])))["delay"]
    assert (value > 50 * PICO) is (kind == "percent")

    # Compare the midpoint directly
    characteriser = AnalyticCharacteriser([grid], law)
    requests = [(grid, slew, load) for slew in grid.slews for load in grid.loads]
    requests += [(grid, other, midpoint) if axis == "load" else (grid, midpoint, other) for other in others]
    characteriser.measure(requests, "direct")
    assert misses(grid, axis, midpoint, others) is (side == "over")

    # Run the loop: the midpoint is simulated in both cases, but only added when it misses
    grid = make_grid(others, knots) if axis == "load" else make_grid(knots, others)
    characteriser = AnalyticCharacteriser([grid], law)
    characteriser.run()
    index = grid.loads if axis == "load" else grid.slews
    assert ((others[0], midpoint) if axis == "load" else (midpoint, others[0])) in \
        {(slew, load) for _, slew, load in grid.measured}
    assert (midpoint in index) is (side == "over")


# Refinement loop


def test_loop_stops_when_every_simulated_midpoint_holds():
    grid = make_grid(SLEWS, LOADS)
    characteriser = AnalyticCharacteriser([grid], smooth_law)
    characteriser.run()
    print(f"{characteriser.rounds} rounds, {len(grid.slews)} slews, {len(grid.loads)} loads, "
          f"{characteriser.points} points")

    # Check both axes were refined and stayed under the limit
    assert len(SLEWS) < len(grid.slews) < AXIS_LIMIT
    assert len(LOADS) < len(grid.loads) < AXIS_LIMIT
    assert grid.slews == sorted(set(grid.slews)) and grid.loads == sorted(set(grid.loads))

    # Check every measured point off the index interpolates within the bound
    rejected = off_index_points(grid)
    assert rejected
    for slew, load in rejected:
        for quantity in ("delay", "transition"):
            simulated, interpolated = interpolation_miss(grid, slew, load, quantity)
            assert abs(simulated - interpolated) <= bound(simulated), (slew, load, quantity)

    # Check the final table is filled at every index point
    for slew in grid.slews:
        for load in grid.loads:
            assert (STATE_ONE.levels, slew, load) in grid.measured


def test_loop_never_exceeds_the_axis_limit():
    grid = make_grid(SLEWS, LOADS)
    characteriser = AnalyticCharacteriser([grid], steep_law)
    characteriser.measure([(grid, slew, load) for slew in grid.slews for load in grid.loads], "grid")
    while characteriser.refine_round():
        characteriser.rounds += 1
    print(f"{characteriser.rounds} rounds, {len(grid.slews)} slews, {len(grid.loads)} loads")
    assert len(grid.slews) == AXIS_LIMIT
    assert len(grid.loads) == AXIS_LIMIT

    # Show the law would need more: some midpoint of the final index still misses
    def worst_miss(x, line):
        return max(abs(line((low + high) / 2) - (line(low) + line(high)) / 2) / bound(line((low + high) / 2))
                   for low, high in zip(x, x[1:]))

    def slew_line(slew):
        return steep_law(grid, STATE_ONE, slew, LOADS[0])["delay"]

    def load_line(load):
        return steep_law(grid, STATE_ONE, SLEWS[0], load)["delay"]
    assert worst_miss(grid.slews, slew_line) > 1
    assert worst_miss(grid.loads, load_line) > 1


def test_linear_law_adds_nothing():
    grid = make_grid(SLEWS, LOADS)
    characteriser = AnalyticCharacteriser([grid], linear_law)
    characteriser.run()
    assert characteriser.rounds == 1
    assert (grid.slews, grid.loads) == (list(SLEWS), list(LOADS))
    assert characteriser.points == len(SLEWS) * len(LOADS)


# Separate indexes


def test_each_grid_keeps_its_own_index():
    # Start two grids from one shipped index, as grids_of does
    curved = make_grid(SLEWS, LOADS, output_rises=True)
    straight = make_grid(SLEWS, LOADS, output_rises=False)

    def law(grid, state, slew, load):
        return smooth_law(grid, state, slew, load) if grid.output_rises else linear_law(grid, state, slew, load)
    characteriser = AnalyticCharacteriser([curved, straight], law)
    characteriser.run()
    assert len(curved.loads) > len(LOADS) and len(curved.slews) > len(SLEWS)
    assert (straight.slews, straight.loads) == (list(SLEWS), list(LOADS))
    assert off_index_points(straight) == set()
    assert {load for _, _, load in straight.measured} == set(LOADS)


def test_insert_points_takes_the_first_up_to_the_limit():
    loads = [FEMTO * (position + 1) for position in range(AXIS_LIMIT - 2)]
    grid = make_grid(SLEWS, loads)
    other = make_grid(SLEWS, loads)
    chosen = [5.5 * FEMTO, 1.5 * FEMTO, 8.5 * FEMTO]
    assert insert_points(grid, "load", chosen) == [5.5 * FEMTO, 1.5 * FEMTO]
    assert grid.loads == sorted(loads + [1.5 * FEMTO, 5.5 * FEMTO])
    assert len(grid.loads) == AXIS_LIMIT
    assert other.loads == loads
    assert insert_points(grid, "load", [8.5 * FEMTO]) == []
    assert insert_points(grid, "slew", [25 * PICO]) == [25 * PICO]
    assert other.slews == list(SLEWS)


def test_shipped_grids_start_with_separate_index_lists(tmp_path):
    # Build the buffer's grids from the shipped Liberty; no simulation runs
    kit = kit_module.open_kit()
    corner = kit_module.corner(kit, "tt")
    header, shipped = read_library(corner.liberty, ["sg13g2_buf_8"])
    context = Context(kit, corner, header, shipped, None, tmp_path, kit_module.simulation_environment(),
                      ngspice_library())
    grids = grids_of(context, "sg13g2_buf_8").grids
    assert len(grids) == 2
    rise, fall = grids
    assert rise.slews is not fall.slews and rise.loads is not fall.loads
    before = list(fall.loads)
    insert_points(rise, "load", [(rise.loads[0] + rise.loads[1]) / 2])
    assert fall.loads == before
    assert len(rise.loads) == len(before) + 1


# Worst side state


def crossing_law(grid, state, slew, load) -> dict:
    """State one is slower below 10 fF, state two above; transitions differ by state."""
    if state.levels == STATE_ONE.levels:
        return {"delay": 50 * PICO + 0.1 * slew + 1000 * load, "transition": 11 * PICO + 0.3 * slew + 500 * load}
    return {"delay": 30 * PICO + 0.1 * slew + 3000 * load, "transition": 23 * PICO + 0.2 * slew + 2000 * load}


@pytest.mark.parametrize("states", [(STATE_ONE, STATE_TWO), (STATE_TWO, STATE_ONE)], ids=["one first", "two first"])
def test_worst_picks_the_slower_state_and_its_transition(states):
    loads = (2 * FEMTO, 5 * FEMTO, 20 * FEMTO, 40 * FEMTO)
    slews = (10 * PICO, 100 * PICO)
    grid = make_grid(slews, loads, states)
    AnalyticCharacteriser([grid], crossing_law).measure(
        [(grid, slew, load) for slew in slews for load in loads], "crossing")
    delay, transition = grid.table("delay"), grid.table("transition")
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            expected = STATE_ONE if load < 10 * FEMTO else STATE_TWO
            state, chosen = grid.worst(slew, load)
            assert state == expected
            assert chosen is grid.measured[(expected.levels, slew, load)]
            figures_of_expected = crossing_law(grid, expected, slew, load)
            assert delay[row][column] == figures_of_expected["delay"]
            assert transition[row][column] == figures_of_expected["transition"]


@pytest.mark.parametrize("states", [(STATE_ONE, STATE_TWO), (STATE_TWO, STATE_ONE)], ids=["one first", "two first"])
def test_worst_breaks_a_tie_by_state_order(states):
    grid = make_grid((10 * PICO,), (1 * FEMTO,), states)
    grid.measured[(STATE_ONE.levels, 10 * PICO, 1 * FEMTO)] = {"delay": 40 * PICO, "transition": 12 * PICO}
    grid.measured[(STATE_TWO.levels, 10 * PICO, 1 * FEMTO)] = {"delay": 40 * PICO, "transition": 31 * PICO}
    state, chosen = grid.worst(10 * PICO, 1 * FEMTO)
    assert state == states[0]
    assert grid.table("transition") == [[chosen["transition"]]]


def test_worst_fails_on_a_missing_state():
    grid = make_grid((10 * PICO,), (1 * FEMTO,), (STATE_ONE, STATE_TWO))
    grid.measured[(STATE_ONE.levels, 10 * PICO, 1 * FEMTO)] = {"delay": 40 * PICO, "transition": 12 * PICO}
    with pytest.raises(KeyError):
        grid.worst(10 * PICO, 1 * FEMTO)


# Figures of one point


VDD = 1.2


def thresholds_with(derate: float) -> Thresholds:
    return Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, derate)


def hand_edge(input_rises: bool) -> Edge:
    return Edge("A", "Y", input_rises, True, (), 50 * PICO, 10 * FEMTO, None, 60 * PICO, 25 * PICO)


def hand_measures(charge: float, mirror_end: float) -> dict:
    return {"t_input": 112.5 * PICO, "t_output": 171.25 * PICO, "t_first": 160 * PICO, "t_second": 184.5 * PICO,
            "charge": charge, "mirror_start": 0.125, "mirror_end": mirror_end}


def check_capacitance(result: dict, expected: float) -> None:
    for name in ("capacitance", "mirror_capacitance"):
        assert result[name] > 0, f"{name} {result[name]} is not positive"
        assert result[name] == approx(expected, rel=1e-12)


# Input edge, charge from the source, integrator voltage at the ramp end, expected capacitance.
# The source sinks current while it drives the pin up, so a rising input gives a negative charge.
CHARGES = [(True, -4.8 * FEMTO, -4.675, 4.0 * FEMTO), (False, 2.76 * FEMTO, 2.885, 2.3 * FEMTO)]
RISING = hand_measures(-4.8 * FEMTO, -4.675)


def test_hand_example_assumes_the_integrator():
    # Read 1 V on the 1 pF integrator as 1 fC at the pin, through a gain of 1000
    assert MIRROR_GAIN == 1000.0
    assert MIRROR_CAPACITANCE == 1e-12


@pytest.mark.parametrize("derate, transition", [(1.0, 24.5 * PICO), (0.5, 49.0 * PICO)])
@pytest.mark.parametrize("input_rises, charge, mirror_end, capacitance", CHARGES,
                         ids=["rising input", "falling input"])
def test_figures_by_hand(derate, transition, input_rises, charge, mirror_end, capacitance):
    result = figures(hand_measures(charge, mirror_end), hand_edge(input_rises), thresholds_with(derate), VDD)
    assert result["delay"] == approx(58.75 * PICO, rel=1e-12)
    assert result["transition"] == approx(transition, rel=1e-12)
    check_capacitance(result, capacitance)
    assert "stage_delay" not in result


@pytest.mark.parametrize("input_rises, charge, mirror_end, capacitance", CHARGES,
                         ids=["rising input", "falling input"])
def test_swapped_charge_sign_is_caught(input_rises, charge, mirror_end, capacitance):
    # Feed both readings with the wrong sign, as a swapped sign convention would
    measures = hand_measures(-charge, 0.25 - mirror_end)
    with pytest.raises(CharacterisationError, match="capacitance of -"):
        figures(measures, hand_edge(input_rises), thresholds_with(1.0), VDD)


@pytest.mark.parametrize("input_rises, charge, mirror_end", [(True, 4.8 * FEMTO, 4.925),
                                                             (False, -2.76 * FEMTO, -2.635)],
                         ids=["rising input", "falling input"])
def test_figures_reject_a_negative_capacitance(input_rises, charge, mirror_end):
    with pytest.raises(CharacterisationError):
        figures(hand_measures(charge, mirror_end), hand_edge(input_rises), thresholds_with(1.0), VDD)


def test_figures_give_the_stage_delay():
    measures = {**RISING, "t_stage": 140 * PICO}
    result = figures(measures, hand_edge(True), thresholds_with(1.0), VDD)
    assert result["stage_delay"] == approx(31.25 * PICO, rel=1e-12)


@pytest.mark.parametrize("second, accepted", [(160 * PICO * (1 + NUDGE), True), (160 * PICO, False),
                                              (159 * PICO, False)], ids=["just positive", "zero", "negative"])
def test_figures_reject_a_transition_that_is_not_positive(second, accepted):
    measures = {**RISING, "t_second": second}
    if accepted:
        assert figures(measures, hand_edge(True), thresholds_with(1.0), VDD)["transition"] > 0
    else:
        with pytest.raises(CharacterisationError, match="transition"):
            figures(measures, hand_edge(True), thresholds_with(1.0), VDD)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_figures_reject_a_delay_that_is_not_finite(value):
    measures = {**RISING, "t_output": value}
    with pytest.raises(CharacterisationError, match="delay"):
        figures(measures, hand_edge(True), thresholds_with(1.0), VDD)


def test_figures_fail_on_a_missing_measure():
    measures = dict(RISING)
    del measures["t_output"]
    with pytest.raises(KeyError, match="t_output"):
        figures(measures, hand_edge(True), thresholds_with(1.0), VDD)


# Pin capacitance read from the grids


def charge_law(grid, state, slew, load) -> dict:
    """Charge readings that grow with slew and differ by side state."""
    value = (5e-15 + 2e-15 * slew / 1e-9) * (1.1 if dict(state.levels)["B"] else 1.0)
    return {**smooth_law(grid, state, slew, load), "capacitance": value, "mirror_capacitance": value}


def test_capacitances_take_every_slew_at_the_smallest_load():
    grids = [make_grid(SLEWS, LOADS, (STATE_ONE, STATE_TWO), output_rises=rises) for rises in (True, False)]
    characteriser = AnalyticCharacteriser(grids, charge_law)
    characteriser.measure([(grid, slew, load) for grid in grids for slew in SLEWS for load in LOADS], "grid")
    pins = characteriser.capacitances("made_up_cell")
    largest = (5e-15 + 2e-15 * SLEWS[-1] / 1e-9) * 1.1
    least = (5e-15 + 2e-15 * SLEWS[0] / 1e-9) * 1.1
    for edge in ("rise", "fall"):
        assert pins["A"][f"{edge}_capacitance"] == approx(largest, rel=1e-12)
        assert pins["A"][f"{edge}_capacitance_range"] == approx([least, largest], rel=1e-12)
        assert pins["A"]["readings"][edge]["largest"]["levels"] == {"B": 1}


def test_capacitances_fail_on_a_missing_point():
    grids = [make_grid(SLEWS, LOADS, (STATE_ONE, STATE_TWO), output_rises=rises) for rises in (True, False)]
    characteriser = AnalyticCharacteriser(grids, charge_law)
    characteriser.measure([(grid, slew, load) for grid in grids for slew in SLEWS for load in LOADS], "grid")
    del grids[1].measured[(STATE_TWO.levels, SLEWS[2], LOADS[0])]
    with pytest.raises(CharacterisationError, match="no charge measured"):
        characteriser.capacitances("made_up_cell")


# Side-state screening


def screen_law(ratios: dict, slow_at=None):
    """Delay of each state as a fixed share of a smooth law; slow_at makes one state slowest at one point."""
    def law(grid, state, slew, load) -> dict:
        figures = smooth_law(grid, state, slew, load)
        share = ratios[state.levels]
        if slow_at is not None and (slew, load) == slow_at[1] and state.levels == slow_at[0]:
            share = 1.1
        return {"delay": figures["delay"] * share, "transition": figures["transition"]}
    return law


def screened(ratios: dict, slow_at=None, arcs=()) -> Grid:
    grid = make_grid(SLEWS, LOADS, (STATE_ONE, STATE_TWO))
    grid.arcs = list(arcs)
    characteriser = AnalyticCharacteriser([grid], screen_law(ratios, slow_at))
    characteriser.measure([(grid, slew, load) for slew, load in screen_points(grid)], "screen", every_state=True)
    grid.kept, grid.screen = screened_states(grid)
    return grid


def test_screen_points_are_the_corners_and_the_centre():
    grid = make_grid(SLEWS, LOADS)
    assert screen_points(grid) == [(SLEWS[0], LOADS[0]), (SLEWS[0], LOADS[-1]), (SLEWS[-1], LOADS[0]),
                                   (SLEWS[-1], LOADS[-1]), (SLEWS[2], LOADS[2])]
    assert screen_points(make_grid([SLEWS[0]], [LOADS[0]])) == [(SLEWS[0], LOADS[0])]


@pytest.mark.parametrize("ratios, kept", [((1.0, 0.9), {STATE_ONE.levels}), ((0.9, 1.0), {STATE_TWO.levels})],
                         ids=["first slower", "second slower"])
def test_screen_keeps_the_slower_state_in_both_orders(ratios, kept):
    grid = screened({STATE_ONE.levels: ratios[0], STATE_TWO.levels: ratios[1]})
    print(grid.screen)
    assert grid.kept == frozenset(kept)


@pytest.mark.parametrize("share, kept", [(1 - SCREEN_PERCENT / 100 * (1 - NUDGE), True),
                                         (1 - SCREEN_PERCENT / 100 * (1 + NUDGE), False)],
                         ids=["just within", "just past"])
def test_screen_bound_of_two_percent(share, kept):
    grid = screened({STATE_ONE.levels: 1.0, STATE_TWO.levels: share})
    assert (STATE_TWO.levels in grid.kept) is kept


def test_screen_keeps_a_state_slowest_at_one_point_only():
    grid = screened({STATE_ONE.levels: 1.0, STATE_TWO.levels: 0.5}, slow_at=(STATE_TWO.levels, (SLEWS[-1], LOADS[0])))
    assert grid.kept == frozenset({STATE_ONE.levels, STATE_TWO.levels})


def test_screen_keeps_the_slowest_state_of_each_arc():
    # The faster state is alone in an arc of its own, so it is that arc's slowest
    arcs = [Arc("A", "Y", "combinational", "non_unate", None, None, (STATE_ONE, STATE_TWO)),
            Arc("A", "Y", "combinational", "positive_unate", "B", "(B == 1'b1)", (STATE_TWO,))]
    grid = screened({STATE_ONE.levels: 1.0, STATE_TWO.levels: 0.5}, arcs=arcs)
    assert grid.kept == frozenset({STATE_ONE.levels, STATE_TWO.levels})
    assert [record["kept"] for record in grid.screen] == [[True, False], [True]]
    assert grid.views() == [[STATE_ONE, STATE_TWO], [STATE_TWO]]


def test_full_grid_runs_only_for_kept_states():
    grid = make_grid(SLEWS, LOADS, (STATE_ONE, STATE_TWO))
    characteriser = AnalyticCharacteriser([grid], screen_law({STATE_ONE.levels: 1.0, STATE_TWO.levels: 0.9}))
    points = set(screen_points(grid))
    characteriser.run()
    dropped = {(slew, load) for levels, slew, load in grid.measured if levels == STATE_TWO.levels}
    print(f"{len(grid.measured)} points measured, {len(dropped)} of them for the dropped state")
    assert dropped == points
    assert grid.active == [STATE_ONE]
    assert all((STATE_ONE.levels, slew, load) in grid.measured for slew in grid.slews for load in grid.loads)


# States that match a slower state share its full grid


def offset_law(shifts: dict, quantity: str = "delay"):
    """Add a fixed time to one quantity of each state, on a smooth law."""
    def law(grid, state, slew, load) -> dict:
        figures = smooth_law(grid, state, slew, load)
        figures[quantity] += shifts[state.levels]
        return figures
    return law


def screened_by(law, arcs=()) -> Grid:
    grid = make_grid(SLEWS, LOADS, (STATE_ONE, STATE_TWO))
    grid.arcs = list(arcs)
    characteriser = AnalyticCharacteriser([grid], law)
    characteriser.measure([(grid, slew, load) for slew, load in screen_points(grid)], "screen", every_state=True)
    grid.kept, grid.screen = screened_states(grid)
    return grid


def test_smallest_screen_delay_lies_under_the_seconds_bound():
    # The seconds bound must decide at one screen point at least, or the tests below would not reach it
    grid = make_grid(SLEWS, LOADS)
    smallest = min(smooth_law(grid, STATE_ONE, slew, load)["delay"] for slew, load in screen_points(grid))
    print(f"smallest screen delay {smallest / PICO:.2f} ps")
    assert smallest * MATCH_PERCENT / 100 < MATCH_SECONDS


@pytest.mark.parametrize("order", ["first slower", "second slower"])
def test_the_slower_of_two_matching_states_carries_the_grid(order):
    faster = -0.5 * MATCH_SECONDS
    shifts = {STATE_ONE.levels: 0.0, STATE_TWO.levels: faster} if order == "first slower" else \
        {STATE_ONE.levels: faster, STATE_TWO.levels: 0.0}
    grid = screened_by(offset_law(shifts))
    slower = STATE_ONE if order == "first slower" else STATE_TWO
    print(grid.screen[0]["carrier"])
    assert grid.kept == frozenset({slower.levels})
    assert grid.screen[0]["carrier"] == [dict(slower.levels), dict(slower.levels)]
    assert grid.screen[0]["kept"] == [True, True]


@pytest.mark.parametrize("quantity", ["delay", "transition"])
@pytest.mark.parametrize("shift, shared", [(MATCH_SECONDS * (1 - NUDGE), True), (MATCH_SECONDS * (1 + NUDGE), False)],
                         ids=["just within", "just past"])
def test_match_bound_in_seconds(quantity, shift, shared):
    grid = screened_by(offset_law({STATE_ONE.levels: shift, STATE_TWO.levels: 0.0}, quantity))
    expected = {STATE_ONE.levels} if shared else {STATE_ONE.levels, STATE_TWO.levels}
    assert grid.kept == frozenset(expected)


@pytest.mark.parametrize("share, shared", [(1 - MATCH_PERCENT / 100 * (1 - NUDGE), True),
                                           (1 - MATCH_PERCENT / 100 * (1 + NUDGE), False)],
                         ids=["just within", "just past"])
def test_match_bound_in_percent(share, shared):
    # Scale the whole law up a thousandfold so that the percentage decides at every screen point
    def law(grid, state, slew, load):
        figures = {quantity: value * 1000 for quantity, value in smooth_law(grid, state, slew, load).items()}
        if state.levels == STATE_TWO.levels:
            figures["delay"] *= share
        return figures
    grid = screened_by(law)
    expected = {STATE_ONE.levels} if shared else {STATE_ONE.levels, STATE_TWO.levels}
    assert grid.kept == frozenset(expected)


def test_states_of_different_arcs_never_share_a_grid():
    arcs = [Arc("A", "Y", "combinational", "non_unate", None, None, (STATE_ONE, STATE_TWO)),
            Arc("A", "Y", "combinational", "positive_unate", "B", "(B == 1'b1)", (STATE_TWO,))]
    grid = screened_by(offset_law({STATE_ONE.levels: 0.0, STATE_TWO.levels: 0.0}), arcs=arcs)
    assert grid.kept == frozenset({STATE_ONE.levels, STATE_TWO.levels})
    assert grid.views() == [[STATE_ONE, STATE_TWO], [STATE_TWO]]


def test_a_match_fails_on_a_missing_transition():
    def law(grid, state, slew, load):
        figures = smooth_law(grid, state, slew, load)
        if state.levels == STATE_TWO.levels:
            del figures["transition"]
        return figures
    with pytest.raises(CharacterisationError, match="transition missing"):
        screened_by(law)


def test_a_carried_state_gets_no_full_grid_and_the_report_names_its_carrier():
    grid = make_grid(SLEWS, LOADS, (STATE_ONE, STATE_TWO))
    characteriser = AnalyticCharacteriser([grid], offset_law({STATE_ONE.levels: 0.0,
                                                              STATE_TWO.levels: -0.5 * MATCH_SECONDS}))
    points = set(screen_points(grid))
    characteriser.run()
    carried = {(slew, load) for levels, slew, load in grid.measured if levels == STATE_TWO.levels}
    assert carried == points
    assert grid.active == [STATE_ONE]
    record = {"cell": "made_up_cell", "grids": [{"related_pin": "A", "output_pin": "Y", "output_edge": "rise",
                                                 "screen": grid.screen}]}
    corner = type("Corner", (), {"name": "tt"})()
    report = screening_report([record], corner, "run", "command")
    print(report)
    assert "| B=1 |" in report and "| yes | carried by B=0 |" in report
    assert "| B=0 |" in report and "| yes | own |" in report


# Candidate midpoints are read from the states that decide their interval

STATE_THREE = SideState("A", "Y", (("B", 1), ("C", 1)), "positive_unate", "combinational")


def late_crossing_law(first_slower_at_large_loads: bool):
    """Two states whose delays cross at half the largest load, and a third that is always faster."""
    def law(grid, state, slew, load) -> dict:
        figures = smooth_law(grid, state, slew, load)
        rising = 0.9 + 0.2 * load / LOADS[-1]
        shares = {STATE_ONE.levels: 1.0, STATE_TWO.levels: rising, STATE_THREE.levels: 0.5}
        if first_slower_at_large_loads:
            shares[STATE_ONE.levels], shares[STATE_TWO.levels] = rising, 1.0
        figures["delay"] *= shares[state.levels]
        return figures
    return law


def crossing_grid(first_slower_at_large_loads: bool) -> tuple[Grid, AnalyticCharacteriser]:
    grid = make_grid(SLEWS, LOADS, (STATE_ONE, STATE_TWO, STATE_THREE))
    characteriser = AnalyticCharacteriser([grid], late_crossing_law(first_slower_at_large_loads))
    characteriser.measure([(grid, slew, load) for slew in SLEWS for load in LOADS], "grid")
    return grid, characteriser


@pytest.mark.parametrize("first_slower_at_large_loads", [False, True], ids=["second slower late", "first slower late"])
def test_a_candidate_is_simulated_for_the_states_slowest_at_its_ends(first_slower_at_large_loads):
    grid, _ = crossing_grid(first_slower_at_large_loads)
    small, large = STATE_ONE, STATE_TWO
    if first_slower_at_large_loads:
        small, large = large, small

    # Across the crossing both states decide; below it only the one slower at small loads
    crossing = candidate_points(grid, "load", (LOADS[2] + LOADS[3]) / 2, [SLEWS[0]])
    below = candidate_points(grid, "load", (LOADS[0] + LOADS[1]) / 2, [SLEWS[0]])
    print(crossing, below)
    assert crossing == [(grid, SLEWS[0], (LOADS[2] + LOADS[3]) / 2, frozenset({small.levels, large.levels}))]
    assert below == [(grid, SLEWS[0], (LOADS[0] + LOADS[1]) / 2, frozenset({small.levels}))]


def test_a_candidate_that_joins_the_index_gets_every_state():
    grid, characteriser = crossing_grid(False)
    midpoint = (LOADS[2] + LOADS[3]) / 2
    characteriser.measure(candidate_points(grid, "load", midpoint, [SLEWS[0]]), "candidates")
    assert (STATE_THREE.levels, SLEWS[0], midpoint) not in grid.measured
    assert misses(grid, "load", midpoint, [SLEWS[0]])
    insert_points(grid, "load", [midpoint])
    characteriser.measure([(grid, slew, midpoint) for slew in grid.slews], "fill")
    assert all((state.levels, slew, midpoint) in grid.measured for state in grid.group.states for slew in grid.slews)


# Shipped when groups that no own arc writes


def kit_grids(cell_name: str):
    """The shipped cell, its output, its grids as grids_of builds them, and its inputs."""
    from impedance_audit.characterise import cell_grids
    kit = kit_module.open_kit()
    _, cells = read_library(kit_module.corner(kit, "tt").liberty, [cell_name])
    inputs, output, grids = cell_grids(cells[cell_name])
    return cells[cell_name], output, grids, inputs


def test_shipped_when_groups_of_a221oi_get_grids_of_their_own():
    from impedance_audit.characterise import shipped_when_grids
    cell, output, grids, inputs = kit_grids("sg13g2_a221oi_1")
    when_grids = shipped_when_grids(cell, output, grids, inputs)
    print(f"\n{len(when_grids)} grids: " + ", ".join(f"{grid.group.related_pin} when {grid.when}"
                                                    for grid in when_grids[:4]))
    assert len(when_grids) == 34
    chosen = [grid for grid in when_grids if grid.group.related_pin == "A1" and grid.when == "(A2 * !B1 * B2 * !C1)"]
    assert sorted(grid.output_rises for grid in chosen) == [False, True]
    for grid in chosen:
        assert [dict(state.levels) for state in grid.group.states] == [{"A2": 1, "B1": 0, "B2": 1, "C1": 0}]
        assert grid.shipped.when is None and len(grid.slews) == 7 and len(grid.loads) == 7


def test_shipped_when_groups_that_own_arcs_write_get_none():
    from impedance_audit.characterise import shipped_when_grids
    cell, output, grids, inputs = kit_grids("sg13g2_xnor2_1")
    assert any(timing.when for timing in output.timings)
    assert shipped_when_grids(cell, output, grids, inputs) == []


def test_shipped_when_group_of_a_three_state_output_fails():
    import dataclasses
    from impedance_audit.characterise import shipped_when_grids
    cell, output, grids, inputs = kit_grids("sg13g2_ebufn_4")
    plain = next(timing for timing in output.timings if timing.timing_type == "combinational")
    extra = dataclasses.replace(plain, when="!TE_B")
    output = dataclasses.replace(output, timings=(*output.timings, extra))
    with pytest.raises(CharacterisationError, match="only combinational when groups of a two-state output"):
        shipped_when_grids(cell, output, grids, inputs)


# Tied states and the check between index points


def test_ties_hold_each_branch_of_the_bound():
    assert (TIE_PERCENT, TIE_SECONDS) == (2.5, 1e-12)
    assert ties(97.5 * PICO * (1 + NUDGE), 100 * PICO)
    assert not ties(97.5 * PICO * (1 - NUDGE), 100 * PICO)
    assert ties(19 * PICO * (1 + NUDGE), 20 * PICO)
    assert not ties(19 * PICO * (1 - NUDGE), 20 * PICO)


def alternating_law(grid, state, slew, load) -> dict:
    """Two states within 0.1 % of each other, the slower one changing from point to point, transitions 2 to 1."""
    base = 2e-11 + 0.4 * slew + 3000 * load
    ahead = (round(slew / PICO) + round(load / FEMTO)) % 2 == dict(state.levels)["B"]
    transition = (1e-11 + 0.5 * slew + 4000 * load) * (2.0 if dict(state.levels)["B"] == 0 else 1.0)
    return {"delay": base * (1.001 if ahead else 1.0), "transition": transition}


@pytest.mark.parametrize("order", [(STATE_ONE, STATE_TWO), (STATE_TWO, STATE_ONE)], ids=["B=0 first", "B=1 first"])
def test_a_tied_table_keeps_one_state(order):
    # The slower state alternates, yet the transition table comes from one state throughout
    grid = make_grid(SLEWS, LOADS, states=order)
    characteriser = AnalyticCharacteriser([grid], alternating_law)
    characteriser.measure([(grid, slew, load) for slew in grid.slews for load in grid.loads], "grid")
    chosen = {grid.chosen(slew, load)[0].levels for slew in grid.slews for load in grid.loads}
    slowest = {grid.worst(slew, load)[0].levels for slew in grid.slews for load in grid.loads}
    print(f"chosen {chosen}, slowest {slowest}")
    assert len(chosen) == 1 and len(slowest) == 2

    # Equal counts of ties fall to group order
    assert chosen == {order[0].levels}
    for slew in grid.slews:
        for load in grid.loads:
            assert grid.table("transition")[grid.slews.index(slew)][grid.loads.index(load)] == \
                alternating_law(grid, order[0], slew, load)["transition"]
            assert grid.table("delay")[grid.slews.index(slew)][grid.loads.index(load)] == \
                max(alternating_law(grid, state, slew, load)["delay"] for state in order)


def crossing_law(grid, state, slew, load) -> dict:
    """B=0 slower by 20 % at small loads, B=1 slower by 20 % at large ones; transitions 2 to 1."""
    share = math.log(load / LOADS[0]) / math.log(LOADS[-1] / LOADS[0])
    lean = 1.2 - 0.4 * share if dict(state.levels)["B"] == 0 else 1.0
    base = 2e-11 + 0.4 * slew + 3000 * load
    transition = (1e-11 + 0.5 * slew + 4000 * load) * (2.0 if dict(state.levels)["B"] == 0 else 1.0)
    return {"delay": base * lean, "transition": transition}


def test_a_change_of_state_leaves_the_arc_without_when_out_and_keeps_its_when_arcs():
    states = (STATE_ONE, STATE_TWO)
    arcs = [Arc("A", "Y", "combinational", "positive_unate", None, None, states),
            Arc("A", "Y", "combinational", "positive_unate", "!B", "(B == 1'b0)", (STATE_ONE,)),
            Arc("A", "Y", "combinational", "positive_unate", "B", "(B == 1'b1)", (STATE_TWO,))]
    grid = make_grid(SLEWS, LOADS, states=states)
    grid.arcs = arcs
    characteriser = AnalyticCharacteriser([grid], crossing_law)
    characteriser.run()
    print(grid.arc_misses)
    assert set(grid.arc_misses) == {0}
    miss = grid.arc_misses[0]
    assert miss["quantity"] == "transition" and miss["ratio"] > 1.0
    assert grid.left_out is None

    # Check the named miss by hand: the table against the nearer of the states that tie there within 5 % or 2 ps
    table = lookup(grid.slews, grid.loads, grid.table("transition", list(states)), miss["slew"], miss["load"])
    figures = [crossing_law(grid, state, miss["slew"], miss["load"]) for state in states]
    slowest = max(item["delay"] for item in figures)
    tied = [item["transition"] for item in figures if item["delay"] >= slowest - max(slowest * 0.05, 2 * PICO)]
    near = min(tied, key=lambda value: abs(value - table) / max(value * 0.05, 2 * PICO))
    assert miss["table"] == approx(table, rel=1e-12) and miss["simulated"] == approx(near, rel=1e-12)


def bend_law(grid, state, slew, load) -> dict:
    """A delay that turns sharply about 2 fF, more sharply than refinement's 13 points follow."""
    delay = 1e-11 + 0.4 * slew + 3000 * load + 6e-11 * math.tanh((load - 2 * FEMTO) / (0.3 * FEMTO))
    return {"delay": delay, "transition": 1e-11 + 0.5 * slew + 4000 * load}


def test_a_bend_gains_load_points_past_the_axis_limit_and_then_holds():
    grid = make_grid(SLEWS, LOADS)
    characteriser = AnalyticCharacteriser([grid], bend_law)
    characteriser.run()
    print(f"{len(grid.slews)} slews, {len(grid.loads)} loads: {[load / FEMTO for load in grid.loads]}")
    assert AXIS_LIMIT < len(grid.loads) <= EXTENDED_LIMIT
    assert not grid.arc_misses and grid.left_out is None

    # Check every geometric middle of the final load axis on the first slew line
    for low, high in zip(grid.loads, grid.loads[1:]):
        middle = math.sqrt(low * high)
        table = lookup(grid.slews, grid.loads, grid.table("delay"), SLEWS[0], middle)
        simulated = bend_law(grid, STATE_ONE, SLEWS[0], middle)["delay"]
        assert abs(table - simulated) <= max(abs(simulated) * 0.05, 2 * PICO), middle


def step_law(grid, state, slew, load) -> dict:
    """A delay step at 10 fF, which no count of points follows."""
    delay = 2e-11 + 0.4 * slew + 3000 * load + (3e-11 if load > 10 * FEMTO else 0.0)
    return {"delay": delay, "transition": 1e-11 + 0.5 * slew + 4000 * load}


def test_a_table_that_misses_at_the_extended_limit_leaves_its_grid_out():
    grid = make_grid(SLEWS, LOADS)
    characteriser = AnalyticCharacteriser([grid], step_law)
    characteriser.run()
    print(f"{len(grid.loads)} loads, left out: {grid.left_out}")
    assert len(grid.loads) == EXTENDED_LIMIT
    assert grid.left_out["quantity"] == "delay" and grid.left_out["ratio"] > 1.0
    assert grid.left_out["check"] == "delay table between index points"


# Cell centres between index points

# Index of the centre tests: three points an axis, 100 ps and 10 fF apart
CENTRE_SLEWS = (100 * PICO, 200 * PICO, 300 * PICO)
CENTRE_LOADS = (10 * FEMTO, 20 * FEMTO, 30 * FEMTO)


def bowl_law(slew_curvature: float, load_curvature: float):
    """A delay parabola in each axis, in seconds per squared step, and a straight transition.

    On a parabola the second differences give the arithmetic middle's miss exactly, a quarter of the curvature;
    bilinear interpolation misses at a cell's centre by the sum of the two axes' misses.
    """
    def law(grid, state, slew, load) -> dict:
        delay = (PICO + slew_curvature * (slew / (100 * PICO)) ** 2
                 + load_curvature * (load / (10 * FEMTO)) ** 2)
        return {"delay": delay, "transition": 5 * PICO + 0.2 * slew + 1000 * load}
    return law


def measured_grid(law, slews=CENTRE_SLEWS, loads=CENTRE_LOADS) -> Grid:
    grid = make_grid(slews, loads)
    for slew in grid.slews:
        for load in grid.loads:
            grid.measured[(STATE_ONE.levels, slew, load)] = law(grid, STATE_ONE, slew, load)
    return grid


@pytest.mark.parametrize("axis", ["slew", "load"])
@pytest.mark.parametrize("side", ["over", "under"])
def test_a_centre_is_flagged_just_over_the_screen_share(axis, side):
    # Bend one axis so that its predicted middle miss is the screen share of the 2 ps floor, nudged
    factor = 1 + NUDGE if side == "over" else 1 - NUDGE
    curvature = 4 * SCREEN_SHARE * 2 * PICO * factor
    grid = measured_grid(bowl_law(curvature, 0.0) if axis == "slew" else bowl_law(0.0, curvature))

    # Keep every delay under 40 ps, where the floor is the bound
    assert max(max(row) for row in grid.table("delay")) < 40 * PICO
    centres = flagged_centres(grid)
    print(f"{axis} {side}: {centres}")
    assert bool(centres) is (side == "over")
    if centres:
        assert {axes[0] for _, _, axes in centres} == {axis}


def test_a_centre_is_flagged_on_the_sum_where_neither_middle_is():
    # Bend both axes to 0.3 of the bound each: no middle is flagged, every centre is
    curvature = 4 * 0.3 * 2 * PICO
    grid = measured_grid(bowl_law(curvature, curvature))
    assert flagged_between(grid, "slew") == [] and flagged_between(grid, "load") == []
    centres = flagged_centres(grid)
    assert len(centres) == 4
    assert centres[0][:2] == approx((math.sqrt(2) * 100 * PICO, math.sqrt(2) * 10 * FEMTO), rel=1e-12)


@pytest.mark.parametrize("slew_curvature, load_curvature, first",
                         [(3 * PICO, 1 * PICO, "slew"), (1 * PICO, 3 * PICO, "load")])
def test_a_centre_names_its_more_bent_axis_first(slew_curvature, load_curvature, first):
    grid = measured_grid(bowl_law(slew_curvature, load_curvature))
    centres = flagged_centres(grid)
    assert centres
    assert {axes for _, _, axes in centres} == {(first, "load" if first == "slew" else "slew")}


def test_a_twisted_cell_gains_a_point_at_its_centre_and_then_holds():
    # Bend both axes so that no middle is flagged and the first cell's centre misses past the mending share
    law = bowl_law(3.6 * PICO, 3.6 * PICO)
    grid = make_grid(CENTRE_SLEWS, CENTRE_LOADS)
    characteriser = AnalyticCharacteriser([grid], law)
    characteriser.measure([(grid, slew, load) for slew in grid.slews for load in grid.loads], "grid")
    assert flagged_between(grid, "slew") == [] and flagged_between(grid, "load") == []
    centre = (math.sqrt(2) * 100 * PICO, math.sqrt(2) * 10 * FEMTO)
    before = lookup(grid.slews, grid.loads, grid.table("delay"), *centre)
    simulated = law(grid, STATE_ONE, *centre)["delay"]
    print(f"centre before: table {before / PICO:.3f} ps, law {simulated / PICO:.3f} ps")
    assert MEND_SHARE * 2 * PICO < abs(before - simulated) < 2 * PICO

    # Run the check: the slew middle joins the index first, ties going to the slew axis
    characteriser.check_between()
    print(f"slews {[slew / PICO for slew in grid.slews]}, loads {[load / FEMTO for load in grid.loads]}")
    assert grid.slews[:3] == approx([100 * PICO, centre[0], 200 * PICO], rel=1e-12)
    assert not grid.arc_misses and grid.left_out is None

    # Check every centre of the final index against the mending share
    for low_slew, high_slew in zip(grid.slews, grid.slews[1:]):
        for low_load, high_load in zip(grid.loads, grid.loads[1:]):
            point = (math.sqrt(low_slew * high_slew), math.sqrt(low_load * high_load))
            table = lookup(grid.slews, grid.loads, grid.table("delay"), *point)
            value = law(grid, STATE_ONE, *point)["delay"]
            assert abs(table - value) <= MEND_SHARE * max(abs(value) * 0.05, 2 * PICO), point


@pytest.mark.parametrize("share, mended", [(MEND_SHARE * (1 - NUDGE), False), (MEND_SHARE * (1 + NUDGE), True),
                                           (1 + NUDGE, True)])
def test_a_middle_joins_the_index_just_past_the_mending_share(share, mended):
    # Put one load middle off the straight table by a share of the 2 ps floor
    grid = measured_grid(bowl_law(0.0, 0.0))
    middle = math.sqrt(CENTRE_LOADS[0] * CENTRE_LOADS[1])
    for slew in grid.slews:
        value = lookup(grid.slews, grid.loads, grid.table("delay"), slew, middle) + share * 2 * PICO
        grid.measured[(STATE_ONE.levels, slew, middle)] = {"delay": value,
                                                           "transition": 5 * PICO + 0.2 * slew + 1000 * middle}
    found = between_misses(grid, "load", middle, list(grid.slews))
    assert bool(found) is mended
    assert all(mend == miss["ratio"] == approx(share, rel=1e-6) for _, miss, mend in found)


def test_a_centre_that_misses_with_no_room_leaves_its_grid_out():
    # Start both axes at the extended limit, the first cell as wide as before
    slews = [100 * PICO, 200 * PICO] + [200 * PICO + step * PICO for step in range(1, EXTENDED_LIMIT - 1)]
    loads = [10 * FEMTO, 20 * FEMTO] + [20 * FEMTO + step * 0.1 * FEMTO for step in range(1, EXTENDED_LIMIT - 1)]
    law = bowl_law(5 * PICO, 5 * PICO)
    grid = make_grid(slews, loads)
    characteriser = AnalyticCharacteriser([grid], law)
    characteriser.measure([(grid, slew, load) for slew in grid.slews for load in grid.loads], "grid")
    characteriser.check_between()
    print(f"left out: {grid.left_out}")
    assert (len(grid.slews), len(grid.loads)) == (EXTENDED_LIMIT, EXTENDED_LIMIT)
    assert grid.left_out["check"] == "delay table between index points" and grid.left_out["ratio"] > 1.0
    assert (grid.left_out["slew"], grid.left_out["load"]) == approx((math.sqrt(2) * 100 * PICO,
                                                                     math.sqrt(2) * 10 * FEMTO), rel=1e-12)


def two_state_cell(centre_transitions: tuple[float, float], corner_leaders: tuple[int, int],
                   centre_delay: float = 30 * PICO) -> Grid:
    """A cell of two tying states, one state's transition written at each corner, and a centre simulated.

    corner_leaders names the state that ties at the most points on the low and the high load line; the states tie
    everywhere else, so the written transition changes state across the cell where the two differ.
    """
    grid = make_grid(CENTRE_SLEWS[:2], CENTRE_LOADS[:2], states=(STATE_ONE, STATE_TWO))
    states = (STATE_ONE, STATE_TWO)
    for slew in grid.slews:
        for number, load in enumerate(grid.loads):
            leader = corner_leaders[number]
            for position, state in enumerate(states):
                delay = 30 * PICO if position == leader else 20 * PICO
                grid.measured[(state.levels, slew, load)] = {"delay": delay,
                                                             "transition": (40 if position else 20) * PICO}
    centre = (math.sqrt(grid.slews[0] * grid.slews[1]), math.sqrt(grid.loads[0] * grid.loads[1]))
    for position, state in enumerate(states):
        grid.measured[(state.levels, *centre)] = {"delay": centre_delay, "transition": centre_transitions[position]}
    return grid


def test_a_centre_transition_miss_of_one_state_can_be_mended():
    grid = two_state_cell((30 * PICO, 30 * PICO), (0, 0))
    found = centre_misses(grid, math.sqrt(grid.slews[0] * grid.slews[1]), math.sqrt(grid.loads[0] * grid.loads[1]))
    assert [(view, miss["quantity"], mend) for view, miss, mend in found] == [(0, "transition", approx(5.0, rel=1e-9))]
    assert found[0][1]["table"] == approx(20 * PICO, rel=1e-12) and found[0][1]["simulated"] == 30 * PICO


@pytest.mark.parametrize("leaders", [(0, 1), (1, 0)])
def test_a_centre_transition_miss_across_a_change_of_state_cannot(leaders):
    grid = two_state_cell((50 * PICO, 10 * PICO), leaders)
    found = centre_misses(grid, math.sqrt(grid.slews[0] * grid.slews[1]), math.sqrt(grid.loads[0] * grid.loads[1]))
    assert [(miss["quantity"], mend) for _, miss, mend in found] == [("transition", 0.0)]


@pytest.mark.parametrize("leaders", [(0, 1), (1, 0)])
def test_a_delay_miss_is_mended_beside_a_transition_miss_that_cannot_be(leaders):
    # Put the centre's delay 3 ps over the table's 30 ps, 1.5 times the 2 ps floor
    grid = two_state_cell((50 * PICO, 10 * PICO), leaders, centre_delay=33 * PICO)
    found = centre_misses(grid, math.sqrt(grid.slews[0] * grid.slews[1]), math.sqrt(grid.loads[0] * grid.loads[1]))
    assert [(miss["quantity"], mend) for _, miss, mend in found] == [("transition", approx(1.5, rel=1e-9))]


@pytest.mark.parametrize("offset, found", [(0.999, False), (1.001, True)])
def test_a_centre_is_mended_just_past_the_mending_share(offset, found):
    # Offset the centre's transition from the table's 20 ps by about half the 2 ps floor
    grid = two_state_cell((20 * PICO + offset * PICO, 40 * PICO + offset * PICO), (0, 0))
    misses = centre_misses(grid, math.sqrt(grid.slews[0] * grid.slews[1]), math.sqrt(grid.loads[0] * grid.loads[1]))
    assert bool(misses) is found
