"""Tests of switch-resistance fitting and the RC-step trip points."""

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from impedance_audit.characterise import CharacterisationError
from impedance_audit.switchres import (
    TEXT_RESCALE,
    FitError,
    command_switchres,
    fit_line,
    fit_record,
    fit_switch_resistance,
    remaining_fraction_factor,
    report,
    slew_tables,
)

DECK = Path(__file__).resolve().parents[1] / "decks" / "rc_step.sp"

FEMTO = 1e-15
PICO = 1e-12

# Linear set: R = 2 kohm, Cp = 15 fF, fit range from 40 fF
LINEAR_R = 2000.0
LINEAR_CP = 15 * FEMTO
LINEAR_LOADS = np.array([1, 5, 15, 40, 80, 150, 300]) * FEMTO
LINEAR_FIT_START = 3

# Small set: every delay under 40 ps, so the 2 ps floor bounds the residuals
SMALL_R = 2000.0
SMALL_CP = 0.5 * FEMTO
SMALL_LOADS = np.array([1, 2, 3, 4, 5, 6]) * FEMTO

SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def near(expected, rel=1e-9, absolute=0.0):
    """Compare within a relative tolerance.

    Set the absolute tolerance to zero by default, because the pytest
    default of 1e-12 would pass any two femtofarad or picosecond values.
    """
    return pytest.approx(expected, rel=rel, abs=absolute)


def line_delays_50(loads, resistance, parasitic, extra=None):
    """Return 50 % delays whose rescaled values lie on R (C + Cp) plus extra."""
    rescaled = resistance * (np.asarray(loads) + parasitic)
    if extra is not None:
        rescaled = rescaled + extra
    return rescaled / TEXT_RESCALE


def without_line(loads, values):
    """Remove the least-squares line from values, leaving a pure bend."""
    basis = np.column_stack([np.ones_like(loads), loads / loads.max()])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return values - basis @ coefficients


def worst_ratio(rescaled, residuals):
    """Return the largest residual over its bound, computed independently."""
    bounds = np.maximum(0.05 * rescaled, 2 * PICO)
    return float(np.max(np.abs(residuals) / bounds))


def planted_bend(loads, start, resistance, parasitic, target_ratio):
    """Return a bend, zero below start, whose worst ratio is target_ratio.

    The bend has no line component over the fitted loads, so neither fit
    moves and the residuals equal the bend exactly.
    """
    fit_loads = loads[start:]
    shape = without_line(fit_loads, (fit_loads / fit_loads.max()) ** 2)
    line = resistance * (fit_loads + parasitic)

    # Scale the bend until its worst ratio meets the target
    def miss(scale):
        return worst_ratio(line + scale * shape, scale * shape) - target_ratio

    scale = brentq(miss, 0.0, line.max() / np.abs(shape).max(), xtol=1e-30, rtol=1e-14)
    bend = np.zeros_like(loads)
    bend[start:] = scale * shape
    return bend


def chosen_residuals(loads, chosen):
    """Return residuals with the chosen values that carry no line component."""
    count = loads.size
    chosen_indices = sorted(chosen)
    other_indices = [index for index in range(count) if index not in chosen]
    basis = np.column_stack([np.ones(count), loads / loads.max()])
    chosen_values = np.array([chosen[index] for index in chosen_indices])

    # Solve the other residuals so the residuals sum to zero in both moments
    pull = basis[chosen_indices].T @ chosen_values
    other_values = -np.linalg.pinv(basis[other_indices].T) @ pull
    residuals = np.zeros(count)
    residuals[chosen_indices] = chosen_values
    residuals[other_indices] = other_values
    return residuals


# Rescale factors

def test_text_rescale_is_ln_of_035_over_ln_2():
    assert TEXT_RESCALE == near(math.log(1 / 0.35) / math.log(2), rel=1e-12)
    assert TEXT_RESCALE == near(1.515, rel=0.0, absolute=1e-3)


def test_remaining_fraction_factor_from_035_to_010():
    factor = remaining_fraction_factor(0.35, 0.10)
    assert factor == near(math.log(10) / math.log(1 / 0.35), rel=1e-12)


def test_remaining_fraction_factor_is_reciprocal_when_swapped():
    forward = remaining_fraction_factor(0.5, 0.35)
    backward = remaining_fraction_factor(0.35, 0.5)
    assert forward * backward == near(1.0, rel=1e-12)
    assert forward > 1.0 > backward


@pytest.mark.parametrize("fractions", [(0.0, 0.35), (0.5, 1.0), (1.2, 0.35), (0.5, -0.1),
                                       (float("nan"), 0.35)])
def test_remaining_fraction_factor_rejects_fractions_outside_open_interval(fractions):
    with pytest.raises(FitError, match="strictly between 0 and 1"):
        remaining_fraction_factor(*fractions)


def test_remaining_fraction_factor_accepts_fractions_just_inside_limits():
    assert math.isfinite(remaining_fraction_factor(1e-9, 1 - 1e-9))


# Least-squares line

def test_fit_line_recovers_exact_line():
    loads = np.array([2, 7, 30, 90]) * FEMTO
    delays = 12 * PICO + 3500.0 * loads
    intercept, slope = fit_line(loads, delays)
    assert intercept == near(12 * PICO, rel=1e-9)
    assert slope == near(3500.0, rel=1e-9)


def test_fit_line_least_squares_of_scattered_points():
    # Take the line worked by hand: slope 5.5 / 5, intercept 3.75 - 1.1 * 2.5
    loads = np.array([1.0, 2.0, 3.0, 4.0])
    delays = np.array([2.0, 4.0, 3.0, 6.0])
    intercept, slope = fit_line(loads, delays)
    assert slope == near(1.1, rel=1e-12)
    assert intercept == near(1.0, rel=1e-12)


@pytest.mark.parametrize("loads, delays, message", [
    ([1e-15], [1e-12], "at least 2 points"),
    ([1e-15, 1e-15, 1e-15], [1e-12, 2e-12, 3e-12], "not all be equal"),
    ([1e-15, 2e-15], [1e-12], "2 loads"),
    ([1e-15, float("nan")], [1e-12, 2e-12], "not finite"),
    ([1e-15, 2e-15], ["fast", 2e-12], "not numbers"),
])
def test_fit_line_rejects_bad_input(loads, delays, message):
    with pytest.raises(FitError, match=message):
        fit_line(loads, delays)


# Switch-resistance fit on a linear set

def test_linear_set_gives_r_and_cp():
    fit = fit_switch_resistance(LINEAR_LOADS, line_delays_50(LINEAR_LOADS, LINEAR_R, LINEAR_CP))
    assert fit.R == near(LINEAR_R, rel=1e-3)
    assert fit.Cp == near(LINEAR_CP, rel=1e-3)
    assert fit.t0 == near(LINEAR_R * LINEAR_CP, rel=1e-3)
    assert fit.fit_loads == near(tuple(LINEAR_LOADS[LINEAR_FIT_START:]))
    assert len(fit.residuals) == len(fit.fit_loads)
    assert fit.linear is True
    assert fit.linear_range is None
    assert fit.worst_residual_ratio < 1e-6
    assert fit.note == ""


def test_fit_is_frozen():
    fit = fit_switch_resistance(LINEAR_LOADS, line_delays_50(LINEAR_LOADS, LINEAR_R, LINEAR_CP))
    with pytest.raises(AttributeError):
        fit.R = 1.0


@pytest.mark.parametrize("parasitic, first_fit_load", [
    (40 * FEMTO * (1 - 1e-6), 40 * FEMTO),
    (40 * FEMTO * (1 + 1e-6), 80 * FEMTO),
])
def test_fit_range_starts_at_first_load_above_cp(parasitic, first_fit_load):
    fit = fit_switch_resistance(LINEAR_LOADS, line_delays_50(LINEAR_LOADS, LINEAR_R, parasitic))
    assert fit.fit_loads[0] == near(first_fit_load, rel=1e-9)
    assert fit.Cp == near(parasitic, rel=1e-6)
    assert fit.note == ""


def test_fewer_than_three_loads_above_cp_fits_last_three_with_note():
    parasitic = 80 * FEMTO * (1 + 1e-6)
    fit = fit_switch_resistance(LINEAR_LOADS, line_delays_50(LINEAR_LOADS, LINEAR_R, parasitic))
    assert fit.fit_loads == near(tuple(LINEAR_LOADS[-3:]))
    assert "last 3 loads" in fit.note
    assert fit.R == near(LINEAR_R, rel=1e-6)


def test_negative_first_fit_cp_keeps_every_load():
    delays = (-5 * PICO + LINEAR_R * LINEAR_LOADS) / TEXT_RESCALE
    delays[0] = 0.5 * PICO
    fit = fit_switch_resistance(LINEAR_LOADS, delays)
    assert fit.fit_loads[0] == near(LINEAR_LOADS[0])


# Linearity

@pytest.mark.parametrize("bend_scale", [1.2, 1.3])
def test_bend_at_large_load_is_not_linear_and_range_excludes_it(bend_scale):
    rescaled = LINEAR_R * (LINEAR_LOADS + LINEAR_CP)
    rescaled[-1] *= bend_scale
    fit = fit_switch_resistance(LINEAR_LOADS, rescaled / TEXT_RESCALE)
    assert fit.linear is False
    assert fit.worst_residual_ratio > 1.0
    assert fit.linear_range is not None
    first, last = fit.linear_range
    assert last == near(150 * FEMTO)
    assert any(first == near(load) for load in fit.fit_loads)
    assert sum(first * (1 - 1e-9) <= load <= last * (1 + 1e-9) for load in fit.fit_loads) >= 3


def test_bend_at_small_load_is_not_linear_and_range_excludes_it():
    rescaled = LINEAR_R * (LINEAR_LOADS + LINEAR_CP)
    rescaled[3] *= 0.7
    fit = fit_switch_resistance(LINEAR_LOADS, rescaled / TEXT_RESCALE)
    assert fit.linear is False
    assert fit.linear_range == near((80 * FEMTO, 300 * FEMTO))


def test_linear_range_run_holds_within_bound():
    rescaled = LINEAR_R * (LINEAR_LOADS + LINEAR_CP)
    rescaled[-1] *= 1.2
    fit = fit_switch_resistance(LINEAR_LOADS, rescaled / TEXT_RESCALE)
    first, last = fit.linear_range
    inside = (LINEAR_LOADS >= first * (1 - 1e-9)) & (LINEAR_LOADS <= last * (1 + 1e-9))
    assert inside.sum() >= 3
    intercept, slope = fit_line(LINEAR_LOADS[inside], rescaled[inside])
    residuals = rescaled[inside] - (intercept + slope * LINEAR_LOADS[inside])
    assert worst_ratio(rescaled[inside], residuals) <= 1.0


def test_no_run_of_three_fits_gives_no_linear_range():
    loads = np.array([10, 20, 30, 40]) * FEMTO
    rescaled = np.array([50, 100, 50, 100]) * PICO + 3000.0 * loads
    fit = fit_switch_resistance(loads, rescaled / TEXT_RESCALE, derive_cp=False)
    assert fit.linear is False
    assert fit.linear_range is None


@pytest.mark.parametrize("target_ratio, expected_linear", [(0.999, True), (1.001, False)])
def test_bend_against_five_percent_bound(target_ratio, expected_linear):
    bend = planted_bend(LINEAR_LOADS, LINEAR_FIT_START, LINEAR_R, LINEAR_CP, target_ratio)
    fit = fit_switch_resistance(LINEAR_LOADS, line_delays_50(LINEAR_LOADS, LINEAR_R, LINEAR_CP, bend))

    # Check the bend bounds at 5 %, not at the 2 ps floor
    rescaled = LINEAR_R * (LINEAR_LOADS + LINEAR_CP) + bend
    assert np.all(0.05 * rescaled[LINEAR_FIT_START:] > 2 * PICO)

    assert fit.fit_loads == near(tuple(LINEAR_LOADS[LINEAR_FIT_START:]))
    assert fit.residuals == near(tuple(bend[LINEAR_FIT_START:]), rel=1e-6, absolute=1e-18)
    assert fit.worst_residual_ratio == near(target_ratio, rel=1e-6)
    assert fit.linear is expected_linear


@pytest.mark.parametrize("target_ratio, expected_linear", [(0.999, True), (1.001, False)])
def test_bend_against_two_picosecond_floor(target_ratio, expected_linear):
    bend = planted_bend(SMALL_LOADS, 0, SMALL_R, SMALL_CP, target_ratio)
    fit = fit_switch_resistance(SMALL_LOADS, line_delays_50(SMALL_LOADS, SMALL_R, SMALL_CP, bend))

    # Check the floor, not the 5 % term, bounds every residual
    rescaled = SMALL_R * (SMALL_LOADS + SMALL_CP) + bend
    assert np.all(0.05 * rescaled < 2 * PICO)

    assert fit.fit_loads == near(tuple(SMALL_LOADS))
    assert max(abs(residual) for residual in fit.residuals) == near(
        2 * PICO * target_ratio, rel=1e-6)
    assert fit.linear is expected_linear


@pytest.mark.parametrize("chosen", [{2: 1.6 * PICO, 3: -0.8 * PICO},
                                    {2: 0.8 * PICO, 3: -1.6 * PICO}])
def test_worst_ratio_same_for_both_orders_of_two_residuals(chosen):
    residuals = chosen_residuals(SMALL_LOADS, chosen)
    others = np.delete(np.abs(residuals), sorted(chosen))
    assert others.max() < 0.8 * PICO

    fit = fit_switch_resistance(SMALL_LOADS, line_delays_50(SMALL_LOADS, SMALL_R, SMALL_CP, residuals))
    assert fit.residuals == near(tuple(residuals), rel=1e-6, absolute=1e-18)
    assert fit.worst_residual_ratio == near(0.8, rel=1e-6)


# Fit without Cp

INTERNAL_DELAY = 20 * PICO
INTERNAL_R = 200.0
INTERNAL_CP = 20 * FEMTO
INTERNAL_LOADS = np.array([1, 10, 50, 100, 200, 400, 800]) * FEMTO


def internal_stage_delays(loads):
    """Return 50 % delays of a stage behind a fixed 20 ps internal delay."""
    return INTERNAL_DELAY + math.log(2) * INTERNAL_R * (loads + INTERNAL_CP)


def test_internal_stage_inflates_derived_cp():
    fit = fit_switch_resistance(INTERNAL_LOADS, internal_stage_delays(INTERNAL_LOADS))
    assert fit.Cp > 5 * INTERNAL_CP


def test_fit_without_cp_gives_text_r_and_no_cp():
    fit = fit_switch_resistance(INTERNAL_LOADS, internal_stage_delays(INTERNAL_LOADS), derive_cp=False)
    assert fit.Cp is None
    assert fit.R == near(210.0, rel=0.01)
    assert fit.R == near(INTERNAL_R * math.log(1 / 0.35), rel=1e-9)

    # Fit from 200 fF, the first load past twice the smallest-load delay
    assert fit.fit_loads == near((200 * FEMTO, 400 * FEMTO, 800 * FEMTO))
    assert fit.note == ""


@pytest.mark.parametrize("third_delay, first_fit_load", [
    (20 * PICO * (1 + 1e-6), 3 * FEMTO),
    (20 * PICO * (1 - 1e-6), 4 * FEMTO),
])
def test_fit_without_cp_starts_past_twice_smallest_delay(third_delay, first_fit_load):
    loads = np.array([1, 2, 3, 4, 5, 6]) * FEMTO
    delays = np.array([10 * PICO, 14 * PICO, third_delay, 30 * PICO, 40 * PICO, 50 * PICO])
    fit = fit_switch_resistance(loads, delays, derive_cp=False)
    assert fit.fit_loads[0] == near(first_fit_load)
    assert fit.Cp is None


def test_fit_without_cp_falls_back_to_last_three_loads():
    delays = internal_stage_delays(LINEAR_LOADS)
    fit = fit_switch_resistance(LINEAR_LOADS, delays, derive_cp=False)
    assert fit.fit_loads == near(tuple(LINEAR_LOADS[-3:]))
    assert "last 3 loads" in fit.note
    assert "twice the delay" in fit.note


# Bad input to the switch-resistance fit

GOOD_DELAYS = line_delays_50(LINEAR_LOADS, LINEAR_R, LINEAR_CP)


@pytest.mark.parametrize("loads, delays, message", [
    (LINEAR_LOADS[[0, 2, 1, 3, 4, 5, 6]], GOOD_DELAYS, "strictly increasing"),
    (LINEAR_LOADS[[0, 1, 1, 3, 4, 5, 6]], GOOD_DELAYS, "strictly increasing"),
    (np.concatenate([[-1 * FEMTO], LINEAR_LOADS[1:]]), GOOD_DELAYS, "positive"),
    (np.concatenate([[0.0], LINEAR_LOADS[1:]]), GOOD_DELAYS, "positive"),
    (LINEAR_LOADS, np.concatenate([[-1 * PICO], GOOD_DELAYS[1:]]), "positive"),
    (LINEAR_LOADS, np.concatenate([GOOD_DELAYS[:3], [float("nan")], GOOD_DELAYS[4:]]), "not finite"),
    (LINEAR_LOADS, np.concatenate([GOOD_DELAYS[:6], [float("inf")]]), "not finite"),
    (np.concatenate([LINEAR_LOADS[:6], [float("nan")]]), GOOD_DELAYS, "not finite"),
    (LINEAR_LOADS[:2], GOOD_DELAYS[:2], "at least 3 loads"),
    (LINEAR_LOADS, GOOD_DELAYS[:6], "6 delays given for 7 loads"),
    (LINEAR_LOADS, [["a"]] * 7, "not numbers|flat list"),
])
def test_fit_rejects_bad_input(loads, delays, message):
    with pytest.raises(FitError, match=message):
        fit_switch_resistance(loads, delays)


def test_fit_accepts_three_points():
    fit = fit_switch_resistance(LINEAR_LOADS[:3], GOOD_DELAYS[:3])
    assert fit.R == near(LINEAR_R, rel=1e-6)


@pytest.mark.parametrize("delays", [np.full(7, 50 * PICO), GOOD_DELAYS[::-1].copy()])
def test_fit_rejects_delay_not_rising_with_load(delays):
    with pytest.raises(FitError, match="does not rise with load"):
        fit_switch_resistance(LINEAR_LOADS, delays)
    with pytest.raises(FitError, match="does not rise with load"):
        fit_switch_resistance(LINEAR_LOADS, delays, derive_cp=False)


# Fits per input slew

SLEWS = np.array([10, 50, 200]) * PICO
SLEW_LINES = [(30 * PICO, 2000.0), (42 * PICO, 2100.0), (75 * PICO, 2300.0)]


def slew_grid():
    """Return 50 % delays, bent below 40 fF so only the fit loads are linear."""
    rows = []
    for intercept, slope in SLEW_LINES:
        rescaled = intercept + slope * LINEAR_LOADS
        rescaled[:LINEAR_FIT_START] *= 1.5
        rows.append(rescaled / TEXT_RESCALE)
    return np.array(rows)


def test_slew_tables_fit_each_slew_over_fit_loads():
    results = slew_tables(SLEWS, LINEAR_LOADS, slew_grid(), LINEAR_LOADS[LINEAR_FIT_START:])
    assert len(results) == len(SLEWS)
    for (slew, resistance, intercept), expected_slew, (expected_intercept, expected_slope) in zip(
            results, SLEWS, SLEW_LINES):
        assert slew == expected_slew
        assert resistance == near(expected_slope, rel=1e-9)
        assert intercept == near(expected_intercept, rel=1e-9)


def test_slew_tables_take_fit_loads_of_smallest_slew_fit():
    grid = line_delays_50(LINEAR_LOADS, LINEAR_R, LINEAR_CP)[None, :] * np.array([[1.0], [1.2], [1.5]])
    fit = fit_switch_resistance(LINEAR_LOADS, grid[0])
    results = slew_tables(SLEWS, LINEAR_LOADS, grid, fit.fit_loads)
    assert results[0][1] == near(fit.R, rel=1e-12)
    assert results[0][2] == near(fit.t0, rel=1e-12)
    assert results[2][1] == near(1.5 * LINEAR_R, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda grid, fit_loads, slews: (grid[:2], fit_loads, slews), "shape"),
    (lambda grid, fit_loads, slews: (grid[:, :6], fit_loads, slews), "shape"),
    (lambda grid, fit_loads, slews: (grid, np.append(fit_loads[:3], 333 * FEMTO), slews),
     "not one of the loads"),
    (lambda grid, fit_loads, slews: (grid, fit_loads[:2], slews), "at least 3 loads"),
    (lambda grid, fit_loads, slews: (grid, fit_loads[::-1], slews), "strictly increasing"),
    (lambda grid, fit_loads, slews: (grid, fit_loads, slews[::-1]), "slews"),
    (lambda grid, fit_loads, slews: (np.where(grid == grid[1, 0], np.nan, grid), fit_loads, slews),
     "only finite"),
    (lambda grid, fit_loads, slews: (np.where(grid == grid[2, 3], np.inf, grid), fit_loads, slews),
     "only finite"),
])
def test_slew_tables_reject_bad_input(change, message):
    grid, fit_loads, slews = change(slew_grid(), LINEAR_LOADS[LINEAR_FIT_START:], SLEWS)
    with pytest.raises(FitError, match=message):
        slew_tables(slews, LINEAR_LOADS, grid, fit_loads)


# Output stage driven by a step and at the smallest index slew

STEP_CP = 20 * FEMTO
RAMP_CP = 40 * FEMTO
CELL_CP = 60 * FEMTO
WHOLE_CP = 90 * FEMTO


def staged_record(**sweep_changes):
    """A record of one arc with an output stage: the step, the ramp, the node in the cell and the whole delay each
    on a line of R = 2 kohm with its own Cp."""
    def sweep(slew, parasitic):
        return {"slew": slew, "levels": {}, "loads": list(LINEAR_LOADS),
                "delay": list(line_delays_50(LINEAR_LOADS, LINEAR_R, parasitic)), "transition": [1e-11] * 7}

    sweeps = {"step": sweep(1 * PICO, STEP_CP), "smallest_index_slew": sweep(18.6 * PICO, RAMP_CP)}
    for drive, change in sweep_changes.items():
        sweeps[drive] = change(sweeps[drive])
    stage_delay = [list(line_delays_50(LINEAR_LOADS, LINEAR_R, CELL_CP * scale)) for scale in (1.0, 1.5)]
    delay = [list(line_delays_50(LINEAR_LOADS, LINEAR_R, WHOLE_CP * scale)) for scale in (1.0, 1.5)]
    grid = {"related_pin": "A", "output_pin": "X", "output_edge": "rise", "timing_type": "combinational",
            "slews": [18.6 * PICO, 100 * PICO], "loads": list(LINEAR_LOADS), "load_offset": 0.0,
            "stage_node": "net1", "single_stage_input": True, "stage_delay": stage_delay, "delay": delay,
            "stage_sweep": sweeps}
    return {"cell": "made_up", "grids": [grid]}


def test_record_fit_takes_cp_from_the_step_and_keeps_the_ramp_beside():
    (item,) = fit_record(staged_record())
    print(f"step Cp {item.fit.Cp / FEMTO:.3f} fF, ramp {item.at_index_slew.Cp / FEMTO:.3f} fF, in the cell "
          f"{item.in_cell.Cp / FEMTO:.3f} fF, whole {item.from_related_pin.Cp / FEMTO:.3f} fF")
    assert item.fit.Cp == near(STEP_CP, rel=1e-6)
    assert item.at_index_slew.Cp == near(RAMP_CP, rel=1e-6)
    assert item.in_cell.Cp == near(CELL_CP, rel=1e-6)
    assert item.from_related_pin.Cp == near(WHOLE_CP, rel=1e-6)
    assert item.fit.R == near(LINEAR_R, rel=1e-6) and item.at_index_slew.R == near(LINEAR_R, rel=1e-6)

    # R and t0 at every index slew still come from the node's crossing in the cell
    assert [row[0] for row in item.slew_rows] == [18.6 * PICO, 100 * PICO]
    assert item.slew_rows[0][2] == near(LINEAR_R * CELL_CP, rel=1e-6)


def test_record_without_a_stage_keeps_one_fit():
    record = staged_record()
    grid = record["grids"][0]
    grid.update(stage_node=None, stage_sweep=None)
    (item,) = fit_record(record)
    assert item.fit.Cp == near(WHOLE_CP, rel=1e-6)
    assert item.at_index_slew is None and item.in_cell is None and item.from_related_pin is None


@pytest.mark.parametrize("step_slew, accepted", [(18.6 * PICO * (1 - 1e-9), True), (18.6 * PICO, False),
                                                 (40 * PICO, False)], ids=["just faster", "equal", "swapped"])
def test_record_fit_refuses_a_step_no_faster_than_the_index_slew(step_slew, accepted):
    record = staged_record(step=lambda sweep: {**sweep, "slew": step_slew})
    if accepted:
        assert fit_record(record)[0].fit.Cp == near(STEP_CP, rel=1e-6)
    else:
        with pytest.raises(FitError, match="is not faster than its smallest index slew"):
            fit_record(record)


@pytest.mark.parametrize("sweep_changes, message", [
    ({"step": lambda sweep: None}, "driven by the step lacks slew, loads, delay"),
    ({"smallest_index_slew": lambda sweep: {key: value for key, value in sweep.items() if key != "delay"}},
     "driven by the smallest index slew lacks delay"),
    ({"step": lambda sweep: {**sweep, "delay": sweep["delay"][:6]}}, "6 delays given for 7 loads"),
    ({"step": lambda sweep: {**sweep, "delay": [math.nan, *sweep["delay"][1:]]}}, "not finite"),
], ids=["no step", "no ramp delays", "short sweep", "not a number"])
def test_record_fit_refuses_a_missing_or_broken_sweep(sweep_changes, message):
    with pytest.raises(FitError, match=message):
        fit_record(staged_record(**sweep_changes))


def test_record_fit_refuses_a_sweep_of_the_earlier_format():
    # A record written before the step holds one sweep at the smallest index slew, with no drive named
    record = staged_record()
    grid = record["grids"][0]
    grid["stage_sweep"] = grid["stage_sweep"]["smallest_index_slew"]
    with pytest.raises(FitError, match="made_up A-X rise: the output-stage sweep driven by the step lacks"):
        fit_record(record)
    grid["stage_sweep"] = None
    with pytest.raises(FitError, match="no sweep of the output stage driven from net1"):
        fit_record(record)


def test_report_puts_the_ramp_beside_the_step():
    corner = SimpleNamespace(name="tt", section="mos_tt", vdd=1.2, temperature=25)
    text = report(fit_record(staged_record()), corner, "0123456789abcdef", "impedance-audit switchres")
    print(text)
    assert "driven alone by a near step, 1 ps between the slew thresholds" in text
    main, staged_part = text.split("## Multi-stage arcs")
    (row,) = [line for line in main.splitlines() if line.startswith("| made_up")]
    assert "| pull-up | 2000 | 40.00 | 20.00 |" in row
    staged_part = staged_part.split("## R and t0 at every index slew")[0]
    staged = [line for line in staged_part.splitlines() if line.startswith("| made_up")]
    assert staged == ["| made_up | A to X through net1 | rise | 20.00 | 2000 | 80.00 | 40.00 | 2000 | 120.00 | "
                      "60.00 | 2000 | 180.00 | 90.00 |"]


# RC step in ngspice

MEASURE_NAMES = ("t_dis_50", "t_dis_35", "t_dis_10", "t_chg_50", "t_chg_65", "t_chg_90")
TOLERANCE = 0.005


def spice_number(text):
    """Read a SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if match is None:
        pytest.fail(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


def deck_parameters(path):
    """Read the .param values of a deck."""
    pattern = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)", flags=re.MULTILINE | re.IGNORECASE)
    found = dict(pattern.findall(path.read_text()))
    return {name.lower(): spice_number(value) for name, value in found.items()}


def parse_measures(transcript):
    """Read the step measures from ngspice output; fail on any missing."""
    found = dict(re.findall(r"^\s*(t_\w+)\s*=\s*([-+0-9.eE]+)", transcript, flags=re.MULTILINE))
    missing = [name for name in MEASURE_NAMES if name not in found]
    if missing:
        pytest.fail(f"ngspice printed no value for {', '.join(missing)}")
    return {name: float(found[name]) for name in MEASURE_NAMES}


@pytest.fixture(scope="module")
def step_measures(tmp_path_factory):
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH; the RC step check cannot run")
    if not DECK.is_file():
        pytest.fail(f"deck missing: {DECK}")

    # Run the deck single-threaded in a scratch folder
    environment = dict(os.environ, OMP_NUM_THREADS="1", OMP_THREAD_LIMIT="1")
    result = subprocess.run([executable, "-b", str(DECK)], cwd=tmp_path_factory.mktemp("rc_step"),
                            env=environment, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}:\n{result.stderr[-2000:]}")
    return parse_measures(result.stdout)


def test_deck_parameters_are_as_specified():
    parameters = deck_parameters(DECK)
    assert parameters["rval"] == near(1e3)
    assert parameters["cval"] == near(100 * FEMTO)
    assert parameters["vdd"] == near(1.2)


def test_step_discharge_035_over_050_is_text_rescale(step_measures):
    ratio = step_measures["t_dis_35"] / step_measures["t_dis_50"]
    assert ratio == near(TEXT_RESCALE, rel=TOLERANCE)


def test_step_charge_065_over_050_is_text_rescale(step_measures):
    ratio = step_measures["t_chg_65"] / step_measures["t_chg_50"]
    assert ratio == near(TEXT_RESCALE, rel=TOLERANCE)


def test_step_discharge_010_over_035(step_measures):
    ratio = step_measures["t_dis_10"] / step_measures["t_dis_35"]
    assert ratio == near(math.log(10) / math.log(1 / 0.35), rel=TOLERANCE)
    assert ratio == near(remaining_fraction_factor(0.35, 0.10), rel=TOLERANCE)


def test_step_charge_090_over_065(step_measures):
    ratio = step_measures["t_chg_90"] / step_measures["t_chg_65"]
    assert ratio == near(math.log(10) / math.log(1 / 0.35), rel=TOLERANCE)


@pytest.mark.parametrize("name", ["t_dis_35", "t_chg_65"])
def test_step_text_trip_point_is_rc_ln_1_over_035(step_measures, name):
    parameters = deck_parameters(DECK)
    expected = parameters["rval"] * parameters["cval"] * math.log(1 / 0.35)
    assert step_measures[name] == near(expected, rel=TOLERANCE)


def test_step_charge_ratio_catches_swapped_sense(step_measures):
    simulated = step_measures["t_chg_65"] / step_measures["t_chg_50"]
    swapped = remaining_fraction_factor(0.5, 0.65)
    assert swapped == near(0.62, rel=0.0, absolute=0.01)
    assert abs(swapped / simulated - 1) > 20 * TOLERANCE


def test_parse_measures_fails_on_missing_measure():
    transcript = "\n".join(f"{name}            =  1.0e-10 targ=  1.1e-10 trig=  1.0e-11"
                           for name in MEASURE_NAMES if name != "t_chg_90")
    transcript += "\nError: measure  t_chg_90  trig(TARG) : out of interval\n"
    with pytest.raises(pytest.fail.Exception, match="t_chg_90"):
        parse_measures(transcript)


def test_parse_measures_fails_on_garbled_value():
    transcript = "\n".join(f"{name}            =  failed" for name in MEASURE_NAMES)
    with pytest.raises(pytest.fail.Exception, match="no value"):
        parse_measures(transcript)


def test_slew_tables_keep_a_negative_delay_of_a_large_slew():
    # An internal node that crosses after the output gives a negative delay at a small load and large slew
    grid = slew_grid()
    grid[-1, 0] = -5e-12
    results = slew_tables(SLEWS, LINEAR_LOADS, grid, LINEAR_LOADS[LINEAR_FIT_START:])
    assert len(results) == len(SLEWS)
    assert all(math.isfinite(value) for row in results for value in row)


def switchres_project(build: Path, job_flag: str) -> SimpleNamespace:
    """A project of one made-up cell whose record lies in the build folder's tt records."""
    records = build / "characterise" / "tt"
    records.mkdir(parents=True)
    (records / "made_up.json").write_text(json.dumps(staged_record()))
    corner = SimpleNamespace(name="tt", section="tt", vdd=1.8, temperature=25)
    return SimpleNamespace(records=records, selected=["made_up"], corner=corner, corner_name="tt", build=build,
                           job_flag=job_flag, sample_flags="", suffix="")


@pytest.mark.parametrize("job_flag", ["", " --job impedance_audit/jobs/sky130hd.toml"], ids=["default", "job"])
def test_command_writes_to_the_job_build_and_names_the_job(tmp_path, job_flag):
    build = tmp_path / "build" / "sky130hd"
    command_switchres(switchres_project(build, job_flag))
    text = (build / "reports" / "switchres_tt.md").read_text()
    print(text)
    assert f"Generated by `impedance-audit switchres{job_flag} --corner tt` (impedance_audit/switchres.py)" in text
    assert "| made_up | A to X through net1 | rise | pull-up |" in text


def test_command_without_the_record_fails(tmp_path):
    project = switchres_project(tmp_path / "build", "")
    (project.records / "made_up.json").unlink()
    with pytest.raises(CharacterisationError, match="made_up.json missing"):
        command_switchres(project)
