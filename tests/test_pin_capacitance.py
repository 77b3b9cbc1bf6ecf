"""Pin capacitance: largest reading, range over slews, integrator check and refused readings."""

from functools import partial
import math

import pytest

from impedance_audit.cells import ArcGroup, SideState
from impedance_audit.characterise import (PIN_CHECK_FARADS, PIN_CHECK_PERCENT, CharacterisationError,
                                          ChargeReading, Grid, disable_readings, figures, pin_capacitance)
from impedance_audit.liberty.read import Thresholds
from impedance_audit.spice.deck import DeckError, Edge, charge_point
from impedance_audit.spice.session import Harness

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

PICO = 1e-12
FEMTO = 1e-15

# Relative step just past a limit
NUDGE = 1e-6

LOW = (("B", 0), ("C", 0))
HIGH = (("B", 1), ("C", 0))


def reading(edge: str, slew_ps: float, value_ff: float, levels=LOW, mirror_ff: float | None = None) -> ChargeReading:
    mirror = value_ff if mirror_ff is None else mirror_ff
    return ChargeReading(edge, slew_ps * PICO, levels, value_ff * FEMTO, mirror * FEMTO)


def both_edges(rise: list[ChargeReading]) -> list[ChargeReading]:
    # Add a plain falling input so that only the rising readings are under test
    return rise + [reading("fall", 20, 4.0), reading("fall", 200, 4.5)]


def test_hand_example():
    # Rise grows with slew, fall peaks in the middle; every value differs
    readings = [reading("rise", 20, 5.0), reading("rise", 60, 5.5), reading("rise", 200, 6.4),
                reading("fall", 20, 5.2), reading("fall", 60, 6.6), reading("fall", 200, 6.1)]
    result = pin_capacitance("cell", "A", readings)
    print(result)
    assert result["rise_capacitance"] == approx(6.4 * FEMTO, rel=1e-12)
    assert result["rise_capacitance_range"] == approx([5.0 * FEMTO, 6.4 * FEMTO], rel=1e-12)
    assert result["fall_capacitance"] == approx(6.6 * FEMTO, rel=1e-12)
    assert result["fall_capacitance_range"] == approx([5.2 * FEMTO, 6.6 * FEMTO], rel=1e-12)
    assert result["capacitance"] == approx(6.5 * FEMTO, rel=1e-12)
    assert result["readings"]["fall"]["largest"]["slew"] == approx(60 * PICO, rel=1e-12)
    assert result["readings"]["rise"]["least"]["slew"] == approx(20 * PICO, rel=1e-12)


@pytest.mark.parametrize("values", [(5.0, 7.0), (7.0, 5.0)], ids=["growing", "falling"])
def test_largest_over_slews_in_both_orders(values):
    readings = both_edges([reading("rise", 20, values[0]), reading("rise", 300, values[1])])
    result = pin_capacitance("cell", "A", readings)
    assert result["rise_capacitance"] == approx(7.0 * FEMTO, rel=1e-12)
    assert result["rise_capacitance_range"] == approx([5.0 * FEMTO, 7.0 * FEMTO], rel=1e-12)
    largest = result["readings"]["rise"]["largest"]
    assert largest["slew"] == approx((20 if values[0] > values[1] else 300) * PICO, rel=1e-12)


@pytest.mark.parametrize("values", [(5.0, 6.0), (6.0, 5.0)], ids=["second state larger", "first state larger"])
def test_largest_over_side_states_in_both_orders(values):
    # Two side states at each slew; the larger one of each slew forms the range
    readings = both_edges([reading("rise", 20, values[0], LOW), reading("rise", 20, values[1], HIGH),
                           reading("rise", 300, values[0] + 2, LOW), reading("rise", 300, values[1] + 2, HIGH)])
    result = pin_capacitance("cell", "A", readings)
    assert result["rise_capacitance"] == approx(8.0 * FEMTO, rel=1e-12)
    assert result["rise_capacitance_range"] == approx([6.0 * FEMTO, 8.0 * FEMTO], rel=1e-12)
    expected_state = dict(HIGH if values[1] > values[0] else LOW)
    assert result["readings"]["rise"]["largest"]["levels"] == expected_state
    assert result["readings"]["rise"]["least"]["levels"] == expected_state


def test_range_holds_the_least_over_slews_not_over_states():
    # The small state at 20 ps is below the range: the range takes the largest state of each slew
    readings = both_edges([reading("rise", 20, 3.0, LOW), reading("rise", 20, 5.0, HIGH),
                           reading("rise", 300, 6.0, LOW), reading("rise", 300, 4.0, HIGH)])
    result = pin_capacitance("cell", "A", readings)
    assert result["rise_capacitance_range"] == approx([5.0 * FEMTO, 6.0 * FEMTO], rel=1e-12)


# Integrator bound: 3 % of a 5 fF reading is 0.15 fF; on a 2 fF reading the 0.1 fF floor governs
BOUNDS = [(5.0, 5.0 * PIN_CHECK_PERCENT / 100.0), (2.0, PIN_CHECK_FARADS / FEMTO)]


@pytest.mark.parametrize("value, allowed", BOUNDS, ids=["percent", "floor"])
@pytest.mark.parametrize("sign", [1, -1], ids=["integrator high", "integrator low"])
@pytest.mark.parametrize("which", ["largest", "least"])
def test_integrator_just_inside_passes_and_just_past_fails(value, allowed, sign, which):
    # Put the checked reading at the slew that gives the largest or the least value
    def readings(offset: float) -> list[ChargeReading]:
        checked = reading("rise", 20, value, mirror_ff=value + sign * offset)
        other = reading("rise", 300, value / 2 if which == "largest" else value * 2)
        return both_edges([checked, other])

    pin_capacitance("cell", "A", readings(allowed * (1 - NUDGE)))
    with pytest.raises(CharacterisationError, match="in-circuit integrator"):
        pin_capacitance("cell", "A", readings(allowed * (1 + NUDGE)))


def test_integrator_is_not_checked_between_written_values():
    # A reading that is neither the least nor the largest is not written, so it is not checked
    readings = both_edges([reading("rise", 20, 5.0), reading("rise", 60, 6.0, mirror_ff=9.0),
                           reading("rise", 200, 7.0)])
    assert pin_capacitance("cell", "A", readings)["rise_capacitance"] == approx(7.0 * FEMTO, rel=1e-12)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("field", ["value", "mirror"])
def test_non_finite_reading_fails(value, field):
    good = reading("rise", 20, 5.0)
    bad = ChargeReading("rise", 300 * PICO, LOW, value if field == "value" else 6 * FEMTO,
                        value if field == "mirror" else 6 * FEMTO)
    with pytest.raises(CharacterisationError, match="charge reading"):
        pin_capacitance("cell", "A", both_edges([good, bad]))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_missing_edge_fails(edge):
    readings = [reading("rise", 20, 5.0), reading("fall", 20, 5.0)]
    with pytest.raises(CharacterisationError, match=f"no {edge} input charge"):
        pin_capacitance("cell", "A", [item for item in readings if item.edge != edge])


# Figures of one point with a missing or broken charge


def hand_edge() -> Edge:
    return Edge("A", "Y", True, False, (), 50 * PICO, 10 * FEMTO, None, 60 * PICO, 25 * PICO)


MEASURES = {"t_input": 112.5 * PICO, "t_output": 171.25 * PICO, "t_first": 160 * PICO, "t_second": 184.5 * PICO,
            "charge": -4.8 * FEMTO, "mirror_start": 0.125, "mirror_end": -4.675}
THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)


@pytest.mark.parametrize("name", ["charge", "mirror_start", "mirror_end"])
def test_figures_refuse_a_missing_charge_reading(name):
    measures = {key: value for key, value in MEASURES.items() if key != name}
    with pytest.raises(CharacterisationError, match=f"measure {name} is None"):
        figures(measures, hand_edge(), THRESHOLDS, 1.2)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_figures_refuse_a_non_finite_charge(value):
    with pytest.raises(CharacterisationError, match="measure charge is"):
        figures({**MEASURES, "charge": value}, hand_edge(), THRESHOLDS, 1.2)


def test_figures_read_the_charge_by_hand():
    # 4.8 fC drawn over a 1.2 V rise is 4 fF; 4.8 V on the integrator is 4.8 fC through a gain of 1000
    result = figures(MEASURES, hand_edge(), THRESHOLDS, 1.2)
    assert result["capacitance"] == approx(4.0 * FEMTO, rel=1e-12)
    assert result["mirror_capacitance"] == approx(4.0 * FEMTO, rel=1e-12)


# Disable edge of a three-state enable pin, read with the output left to the cell


def disable_grid() -> Grid:
    states = tuple(SideState("TE_B", "Z", (("A", level),), "positive_unate", "three_state_disable")
                   for level in (0, 1))
    grid = Grid("sg13g2_ebufn_4", ArcGroup("TE_B", "Z", "three_state_disable", states), True,
                [20 * PICO, 200 * PICO], [11 * FEMTO, 100 * FEMTO], None)
    for state in states:
        for slew in grid.slews:
            # Give the held bench a larger charge than the free one, as contention does
            grid.measured[(state.levels, slew, grid.loads[0])] = {"capacitance": 9.9 * FEMTO,
                                                                  "mirror_capacitance": 9.9 * FEMTO}
    return grid


def test_a_disable_edge_takes_the_free_readings_not_the_held_bench():
    grid = disable_grid()
    values = {(0, 20): 8.2, (0, 200): 9.0, (1, 20): 8.3, (1, 200): 9.4}
    for (level, slew_ps), value in values.items():
        grid.free_charges[((("A", level),), slew_ps * PICO)] = {"capacitance": value * FEMTO,
                                                                "mirror_capacitance": value * FEMTO}
    readings = disable_readings(grid, {})["TE_B"]
    print([(item.levels, item.slew, item.value) for item in readings])
    assert sorted(item.value / FEMTO for item in readings) == approx(sorted(values.values()), rel=1e-12)
    assert {item.edge for item in readings} == {"rise"}


def test_a_missing_free_reading_fails():
    grid = disable_grid()
    grid.free_charges[((("A", 0),), 20 * PICO)] = {"capacitance": 8.2 * FEMTO, "mirror_capacitance": 8.2 * FEMTO}
    with pytest.raises(CharacterisationError, match="no charge measured with the output left to the cell"):
        disable_readings(grid, {})


def test_a_charge_point_sets_the_load_only_where_given_and_refuses_none():
    harness = Harness("made_up", "tt", "* made-up deck", "made-up")
    thresholds = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
    loaded = charge_point(harness, "TE_B", True, (("A", 1),), 100 * PICO, thresholds, 1.2, load=1 * FEMTO)
    bare = charge_point(harness, "TE_B", True, (("A", 1),), 100 * PICO, thresholds, 1.2)
    print(loaded.alters)
    assert loaded.alters[-1] == "alter cload = 1e-15"
    assert not any("cload" in alter for alter in bare.alters) and loaded.key != bare.key
    with pytest.raises(DeckError, match="not positive"):
        charge_point(harness, "TE_B", True, (("A", 1),), 100 * PICO, thresholds, 1.2, load=0.0)
