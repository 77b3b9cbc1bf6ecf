"""Output stage driven alone: rails, the small-signal charge and its agreement with the fitted Cp."""

import dataclasses
from functools import partial
from pathlib import Path

import pytest

from impedance_audit import kit as kit_module
from impedance_audit.cells import OutputStage
from impedance_audit.characterise import Context, figures, grids_of
from impedance_audit.liberty.read import read_library
from impedance_audit.smallsignal import BIAS_POINTS, SmallSignalError, biases, stage_charge
from impedance_audit.spice.cache import Cache, ngspice_library, point_key
from impedance_audit.spice.deck import LEAD, Edge, edge_point
from impedance_audit.spice.pool import Pool
from impedance_audit.switchres import TEXT_REMAINING, fit_switch_resistance

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

CASES = Path(__file__).parent / "cases" / "cells"
CELL = "sg13g2_buf_8"
FEMTO = 1e-15

# Largest ratio between the fitted Cp and the small-signal charge, either way. Any bound under the
# square root of 2 lets no pair that passes pass again after a factor of 2 in either figure.
CHARGE_RATIO = 1.4


@pytest.fixture(scope="module")
def kit():
    return kit_module.open_kit()


@pytest.fixture(scope="module")
def corner(kit):
    return kit_module.corner(kit, "tt")


@pytest.fixture(scope="module")
def setup(kit, corner, tmp_path_factory):
    header, shipped = read_library(corner.liberty, [CELL])
    build = tmp_path_factory.mktemp("build")
    context = Context(kit, corner, header, shipped, None, build, kit_module.simulation_environment(),
                      ngspice_library())
    return header, build, grids_of(context, CELL)


def stage_point(setup_record, corner, output_rises: bool, load: float, measures=()):
    """Build a point of the stage harness at the smallest index slew, with extra measures if given."""
    header, _, setup = setup_record
    grid = next(grid for grid in setup.grids if grid.output_rises == output_rises)
    edge = Edge(setup.stage.node, setup.stage.output, not output_rises, output_rises, (), grid.slews[0], load, None,
                200e-12, 200e-12)
    point = edge_point(setup.stage_harness, edge, header.thresholds, corner.vdd)
    if measures:
        point = dataclasses.replace(point, measures=point.measures + tuple(measures), key="")
        point = dataclasses.replace(point, key=point_key(setup.stage_harness.key, point.commands()))
    return edge, point


def test_stage_harness_output_reaches_both_rails(setup, kit, corner, tmp_path):
    _, _, cell = setup
    assert cell.stage.node == "net1" and cell.stage.held == ()

    # Read the output just before the ramp and at the end of the window, for both edges
    points = []
    for output_rises in (True, False):
        stop = stage_point(setup, corner, output_rises, 50 * FEMTO)[1].stop
        extra = (("v_before", f"find v(x) at={LEAD / 2:.6g}"), ("v_after", f"find v(x) at={stop * 0.999:.6g}"))
        points.append((output_rises, stage_point(setup, corner, output_rises, 50 * FEMTO, extra)[1]))
    pool = Pool(tmp_path / "run", kit.spiceinit, kit_module.simulation_environment(), Cache(tmp_path / "cache"), 2)
    results = pool.run([(cell.stage_harness, [point for _, point in points])], "stage rails")

    # Check each edge starts on one rail and ends on the other, within 1 % of the supply
    for output_rises, point in points:
        measures = results[point.key]["measures"]
        start, end = (0.0, corner.vdd) if output_rises else (corner.vdd, 0.0)
        print(f"output {'rise' if output_rises else 'fall'}: {measures['v_before']:.4f} V to "
              f"{measures['v_after']:.4f} V")
        assert measures["v_before"] == approx(start, abs=0.01 * corner.vdd)
        assert measures["v_after"] == approx(end, abs=0.01 * corner.vdd)


# Small-signal charge


def linear_stage() -> OutputStage:
    text = (CASES / "linear_stage.sp").read_text()
    return OutputStage("linear", "linear_stage", "X", "net1", (), ("X", "net1", "VDD", "VSS"), text)


@pytest.mark.parametrize("output_rises", [True, False], ids=["rise", "fall"])
def test_small_signal_charge_by_hand(kit, corner, tmp_path, output_rises):
    # 10 fF and 3 fF at the output, and 3 fF moved by the whole swing against 65 % of it
    charge = stage_charge(linear_stage(), CASES / "linear_stage.sp", corner, output_rises, {}, tmp_path,
                          kit.spiceinit, kit_module.simulation_environment())
    print(charge)
    assert charge.node == approx([13 * FEMTO] * BIAS_POINTS, rel=1e-3)
    assert charge.gate == approx([3 * FEMTO] * BIAS_POINTS, rel=1e-3)
    assert charge.figure == approx((13 + 3 / 0.65) * FEMTO, rel=1e-3)


def test_small_signal_biases_follow_the_edge():
    # A rising output runs from 0 to 65 % of the supply, a falling one from the supply down to 35 %
    rising, falling = biases(1.2, True), biases(1.2, False)
    assert (rising[0], rising[-1]) == approx((0.0, 1.2 * (1 - TEXT_REMAINING)), rel=1e-12)
    assert (falling[0], falling[-1]) == approx((1.2, 1.2 * TEXT_REMAINING), rel=1e-12)
    assert len(rising) == len(falling) == BIAS_POINTS


def test_small_signal_refuses_a_missing_held_level(kit, corner, tmp_path):
    stage = OutputStage("linear", "linear_stage", "X", "net1", ("EN",), ("X", "net1", "EN", "VDD", "VSS"), "")
    with pytest.raises(SmallSignalError, match="no level for held gates EN"):
        stage_charge(stage, CASES / "linear_stage.sp", corner, True, {}, tmp_path, kit.spiceinit,
                     kit_module.simulation_environment())


def test_small_signal_refuses_a_deck_that_prints_nothing(kit, corner, tmp_path):
    stage = OutputStage("linear", "nokit_stage", "X", "net1", (), ("X", "net1", "VDD", "VSS"), "")
    with pytest.raises(SmallSignalError, match="ngspice"):
        stage_charge(stage, CASES / "linear_stage.sp", corner, True, {}, tmp_path, kit.spiceinit,
                     kit_module.simulation_environment())


# Fitted Cp against the small-signal charge


@pytest.fixture(scope="module")
def compared(setup, kit, corner, tmp_path_factory):
    """Fit Cp of both edges from the stage harness and read the small-signal charge beside it."""
    header, build, cell = setup
    folder = tmp_path_factory.mktemp("compare")
    pool = Pool(folder / "run", kit.spiceinit, kit_module.simulation_environment(), Cache(folder / "cache"), 2)
    rows = {}
    for output_rises in (True, False):
        grid = next(grid for grid in cell.grids if grid.output_rises == output_rises)
        edges = [stage_point(setup, corner, output_rises, load) for load in grid.loads]
        results = pool.run([(cell.stage_harness, [point for _, point in edges])], "stage sweep")
        delays = [figures(results[point.key]["measures"], edge, header.thresholds, corner.vdd)["delay"]
                  for edge, point in edges]
        fit = fit_switch_resistance(grid.loads, delays)
        charge = stage_charge(cell.stage, build / "netlists" / f"{cell.stage.subckt}.sp", corner, output_rises, {},
                              folder / "ac", kit.spiceinit, kit_module.simulation_environment())
        rows["rise" if output_rises else "fall"] = (fit, charge)
        print(f"{CELL} output {'rise' if output_rises else 'fall'}: Cp {fit.Cp / FEMTO:.2f} fF, small-signal charge "
              f"{charge.figure / FEMTO:.2f} fF (node {charge.node[0] / FEMTO:.2f} to {charge.node[-1] / FEMTO:.2f} fF, "
              f"input to output {charge.gate[0] / FEMTO:.2f} to {charge.gate[-1] / FEMTO:.2f} fF)")
    return rows


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_small_signal_charge_is_in_the_range_of_the_devices(compared, edge):
    # The output's own capacitance lies between a few and a few tens of femtofarads for this stage
    _, charge = compared[edge]
    assert 5 * FEMTO < charge.figure < 50 * FEMTO


@pytest.mark.xfail(strict=True, reason="listed miss project:switchres-cp-small-signal: Cp at the smallest index "
                                       "slew holds the input ramp's delay")
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_cp_agrees_with_the_small_signal_charge(compared, edge):
    fit, charge = compared[edge]
    ratio = fit.Cp / charge.figure
    assert 1 / CHARGE_RATIO <= ratio <= CHARGE_RATIO, f"Cp {fit.Cp / FEMTO:.2f} fF is {ratio:.2f} times the charge"
