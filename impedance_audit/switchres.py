"""Switch-resistance fits of delay against load."""

import math
from collections.abc import Sequence
from dataclasses import dataclass

import numpy as np

from .characterise import STAGE_DRIVES, STAGE_STEP

# Bound residuals by 5 % of the delay, never below 2 ps
RESIDUAL_FRACTION = 0.05
RESIDUAL_FLOOR = 2e-12

MINIMUM_FIT_LOADS = 3


class FitError(ValueError):
    """Delay and load data cannot give a switch-resistance fit."""


def remaining_fraction_factor(from_fraction_remaining: float, to_fraction_remaining: float) -> float:
    """Return the RC-step time ratio between two remaining fractions of swing."""
    for fraction in (from_fraction_remaining, to_fraction_remaining):
        if not (0.0 < fraction < 1.0):
            raise FitError(f"remaining fraction of swing must lie strictly between 0 and 1, got {fraction}")
    return math.log(1.0 / to_fraction_remaining) / math.log(1.0 / from_fraction_remaining)


# Rescale 50 % delays to the trip points of Application-Specific Integrated
# Circuit Design, Section 2.1: 0.35 VDD falling and 0.65 VDD rising both leave
# 35 % of the swing to go, so one factor serves both edges.
TEXT_REMAINING = 0.35
TEXT_RESCALE = remaining_fraction_factor(0.5, TEXT_REMAINING)


@dataclass(frozen=True)
class Fit:
    """Line delay = t0 + R * Cload over the rescaled delays of one arc.

    R is the slope in ohms, t0 the intercept in seconds and Cp = t0 / R the
    output's own capacitance in farads, None where the fit does not derive it.
    Residuals are per fitted load. linear_range is the widest run of fitted
    loads one line holds within the bound, set only when linear is False.
    """

    R: float
    t0: float
    Cp: float | None
    fit_loads: tuple[float, ...]
    residuals: tuple[float, ...]
    worst_residual_ratio: float
    linear: bool
    linear_range: tuple[float, float] | None
    note: str


def _as_finite_array(values: Sequence[float], name: str) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name} are not numbers: {error}") from error
    if array.ndim != 1:
        raise FitError(f"{name} must be a flat list, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} hold a value that is not finite: {array.tolist()}")
    return array


def _check_loads(loads: np.ndarray) -> None:
    if np.any(loads <= 0.0):
        raise FitError(f"loads must be positive: {loads.tolist()}")
    if np.any(np.diff(loads) <= 0.0):
        raise FitError(f"loads must be strictly increasing: {loads.tolist()}")


def _check_delays(delays: np.ndarray, loads: np.ndarray) -> None:
    if delays.shape != loads.shape:
        raise FitError(f"{delays.size} delays given for {loads.size} loads")
    if np.any(delays <= 0.0):
        raise FitError(f"delays must be positive: {delays.tolist()}")


def fit_line(loads: Sequence[float], delays: Sequence[float]) -> tuple[float, float]:
    """Fit delay = t0 + R * Cload by least squares; return (t0, R)."""
    load_array = _as_finite_array(loads, "loads")
    delay_array = _as_finite_array(delays, "delays")
    if delay_array.shape != load_array.shape:
        raise FitError(f"{delay_array.size} delays given for {load_array.size} loads")
    if load_array.size < 2:
        raise FitError(f"a line needs at least 2 points, got {load_array.size}")

    # Centre the loads to keep femtofarad sums well conditioned
    load_mean = load_array.mean()
    delay_mean = delay_array.mean()
    load_offsets = load_array - load_mean
    spread = float(np.dot(load_offsets, load_offsets))
    if spread <= 0.0:
        raise FitError(f"loads must not all be equal: {load_array.tolist()}")
    slope = float(np.dot(load_offsets, delay_array - delay_mean)) / spread
    intercept = float(delay_mean - slope * load_mean)
    return intercept, slope


def residual_bounds(delays: np.ndarray) -> np.ndarray:
    """Return the allowed residual at each rescaled delay."""
    return np.maximum(RESIDUAL_FRACTION * np.abs(delays), RESIDUAL_FLOOR)


def _worst_ratio(loads: np.ndarray, delays: np.ndarray) -> tuple[float, float, np.ndarray, float]:
    intercept, slope = fit_line(loads, delays)
    residuals = delays - (intercept + slope * loads)
    worst = float(np.max(np.abs(residuals) / residual_bounds(delays)))
    return intercept, slope, residuals, worst


def _linear_range(loads: np.ndarray, delays: np.ndarray) -> tuple[float, float] | None:
    # Try the widest runs first; among equal widths take the lowest loads
    count = loads.size
    for width in range(count, MINIMUM_FIT_LOADS - 1, -1):
        for first in range(count - width + 1):
            run = slice(first, first + width)
            if _worst_ratio(loads[run], delays[run])[3] <= 1.0:
                return float(loads[first]), float(loads[first + width - 1])
    return None


def _first_index_above(values: np.ndarray, threshold: float) -> int:
    above = np.nonzero(values > threshold)[0]
    return int(above[0]) if above.size else values.size


def fit_switch_resistance(loads: Sequence[float], delays_50: Sequence[float],
                          derive_cp: bool = True) -> Fit:
    """Fit the switch resistance of one arc from its 50 % delays."""
    load_array = _as_finite_array(loads, "loads")
    delay_array = _as_finite_array(delays_50, "delays")
    _check_loads(load_array)
    _check_delays(delay_array, load_array)
    if load_array.size < MINIMUM_FIT_LOADS:
        raise FitError(f"a fit needs at least {MINIMUM_FIT_LOADS} loads, got {load_array.size}")

    # Rescale to the textbook trip points
    rescaled = delay_array * TEXT_RESCALE

    # Choose the fit range
    if derive_cp:
        first_intercept, first_slope = fit_line(load_array, rescaled)
        if first_slope <= 0.0:
            raise FitError(f"delay does not rise with load (slope {first_slope:.4g} ohm)")
        first_cp = first_intercept / first_slope
        start = _first_index_above(load_array, first_cp)
        rule = f"loads above the first-fit Cp of {first_cp:.4g} F"
    else:
        start = _first_index_above(rescaled, 2.0 * rescaled[0])
        rule = "loads whose delay exceeds twice the delay at the smallest load"
    note = ""
    if load_array.size - start < MINIMUM_FIT_LOADS:
        start = load_array.size - MINIMUM_FIT_LOADS
        note = (f"fewer than {MINIMUM_FIT_LOADS} {rule}; "
                f"fitted the last {MINIMUM_FIT_LOADS} loads instead")

    # Refit over the chosen loads
    fit_loads = load_array[start:]
    fit_delays = rescaled[start:]
    intercept, slope, residuals, worst = _worst_ratio(fit_loads, fit_delays)
    if slope <= 0.0:
        raise FitError(f"delay does not rise with load over the fit range (slope {slope:.4g} ohm)")

    # Check linearity
    linear = worst <= 1.0
    linear_range = None if linear else _linear_range(fit_loads, fit_delays)

    return Fit(
        R=slope,
        t0=intercept,
        Cp=intercept / slope if derive_cp else None,
        fit_loads=tuple(float(load) for load in fit_loads),
        residuals=tuple(float(residual) for residual in residuals),
        worst_residual_ratio=worst,
        linear=linear,
        linear_range=linear_range,
        note=note,
    )


def slew_tables(slews: Sequence[float], loads: Sequence[float],
                delay_grid: Sequence[Sequence[float]],
                fit_loads: Sequence[float]) -> list[tuple[float, float, float]]:
    """Fit R and t0 for each input slew over fixed fit loads."""
    slew_array = _as_finite_array(slews, "slews")
    load_array = _as_finite_array(loads, "loads")
    chosen_loads = _as_finite_array(fit_loads, "fit loads")
    _check_loads(load_array)
    if slew_array.size == 0 or np.any(slew_array <= 0.0) or np.any(np.diff(slew_array) <= 0.0):
        raise FitError(f"slews must be positive and strictly increasing: {slew_array.tolist()}")
    if chosen_loads.size < MINIMUM_FIT_LOADS:
        raise FitError(f"a fit needs at least {MINIMUM_FIT_LOADS} loads, got {chosen_loads.size}")

    # Check the grid shape: one row per slew, one column per load
    try:
        grid = np.asarray(delay_grid, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"delay grid is not a table of numbers: {error}") from error
    if grid.shape != (slew_array.size, load_array.size):
        raise FitError(f"delay grid has shape {grid.shape}, "
                       f"expected ({slew_array.size}, {load_array.size})")
    # Allow a delay of zero or less, which an internal node crossing after the output gives at large slews
    if not np.all(np.isfinite(grid)):
        raise FitError(f"delay grid must hold only finite delays: {grid.tolist()}")

    # Find the columns of the fit loads
    columns = []
    for load in chosen_loads:
        matches = np.nonzero(np.isclose(load_array, load, rtol=1e-9, atol=0.0))[0]
        if matches.size != 1:
            raise FitError(f"fit load {load:.6g} F is not one of the loads {load_array.tolist()}")
        columns.append(int(matches[0]))
    if any(later <= earlier for earlier, later in zip(columns, columns[1:])):
        raise FitError(f"fit loads must be strictly increasing: {chosen_loads.tolist()}")

    # Fit each slew row
    results = []
    for slew, row in zip(slew_array, grid):
        intercept, slope = fit_line(load_array[columns], row[columns] * TEXT_RESCALE)
        results.append((float(slew), slope, intercept))
    return results


@dataclass(frozen=True)
class ArcFit:
    """Switch-resistance results of one arc and output edge.

    Where the cell has an output stage driven by one internal node, fit comes from
    that stage driven alone by a near step, at_index_slew from the same stage at the
    smallest index slew, in_cell from the node's crossing inside the whole cell and
    from_related_pin from the whole delay; the last three are kept for comparison.
    """

    cell: str
    related_pin: str
    output_pin: str
    output_edge: str
    start_node: str
    fit: Fit
    slew_rows: tuple[tuple[float, float, float], ...]
    from_related_pin: Fit | None
    in_cell: Fit | None = None
    at_index_slew: Fit | None = None


def stage_sweeps(record: dict, grid: dict) -> dict:
    """Return the output-stage sweeps of a grid, refusing a record without both drives or with them swapped."""
    name = f"{record['cell']} {grid['related_pin']}-{grid['output_pin']} {grid['output_edge']}"
    sweeps = grid.get("stage_sweep")
    if not sweeps:
        raise FitError(f"{name}: no sweep of the output stage driven from {grid['stage_node']}")
    for drive in STAGE_DRIVES:
        sweep = sweeps.get(drive)
        missing = [key for key in ("slew", "loads", "delay") if not isinstance(sweep, dict) or key not in sweep]
        if missing:
            raise FitError(f"{name}: the output-stage sweep driven by the {drive.replace('_', ' ')} lacks "
                           f"{', '.join(missing)}; characterise the cell again")
    step, index = (sweeps[drive]["slew"] for drive in STAGE_DRIVES)
    if not step < index:
        raise FitError(f"{name}: the output stage's step of {step:.4g} s is not faster than its smallest index "
                       f"slew of {index:.4g} s")
    return sweeps


def fit_record(record: dict) -> list[ArcFit]:
    """Fit every arc of one characterised cell at its smallest index slew."""
    results = []
    for grid in record["grids"]:
        # Fit combinational arcs only; an enable or disable arc has no switch of its own to model
        if grid.get("timing_type", "combinational") != "combinational":
            continue

        # Fit against the capacitor outside the cell, which the index exceeds by a three-state pin's own
        loads = [load - grid.get("load_offset", 0.0) for load in grid["loads"]]
        stage = grid.get("stage_node")
        delays = grid["stage_delay"] if stage else grid["delay"]
        derive_cp = grid["single_stage_input"]

        # Take the output stage driven alone by the step, and keep it at the smallest index slew beside
        in_cell = at_index_slew = None
        if stage:
            sweeps = stage_sweeps(record, grid)
            step, index = (sweeps[drive] for drive in STAGE_DRIVES)
            in_cell = fit_switch_resistance(loads, delays[0], derive_cp=derive_cp)
            fit = fit_switch_resistance(step["loads"], step["delay"])
            at_index_slew = fit_switch_resistance(index["loads"], index["delay"])
        else:
            fit = fit_switch_resistance(loads, delays[0], derive_cp=derive_cp)
        rows = slew_tables(grid["slews"], loads, delays, (in_cell or fit).fit_loads)

        # Fit the whole delay too where an internal stage comes first, to show what it would add to Cp
        whole = fit_switch_resistance(loads, grid["delay"][0]) if stage else None
        results.append(ArcFit(record["cell"], grid["related_pin"], grid["output_pin"], grid["output_edge"],
                              f"{record['cell']}.{stage}" if stage else grid["related_pin"], fit, tuple(rows),
                              whole, in_cell, at_index_slew))
    return results


def ohms(value: float) -> str:
    return f"{value:.0f}"


def picoseconds(value: float) -> str:
    return f"{value * 1e12:.2f}"


def femtofarads(value: float | None) -> str:
    return "none" if value is None else f"{value * 1e15:.2f}"


def arc_label(item: ArcFit) -> str:
    """Name the arc by its related pin, and by the stage input the fit starts from where it has one."""
    label = f"{item.related_pin} to {item.output_pin}"
    if item.start_node != item.related_pin:
        label += f" through {item.start_node.split('.', 1)[-1]}"
    return label


def report(fits: list[ArcFit], corner, run: str, command: str) -> str:
    """Write the committed Markdown report of R, t0 and Cp."""
    lines = [
        f"# Switch resistance at {corner.name}",
        "",
        f"Generated by `{command}` (impedance_audit/switchres.py) from characterisation run {run}: "
        f"ngspice on the kit's transistor netlists, {corner.section}, {corner.vdd:g} V, {corner.temperature:g} C. "
        "Do not edit; run the command again.",
        "",
        "Each 50 % delay is rescaled by ln(1/0.35) / ln 2 = "
        f"{TEXT_RESCALE:.4f} to the trip points of Application-Specific Integrated Circuit Design, "
        "Section 2.1, and fitted as delay = t0 + R * Cload over the loads above the first fit's Cp. "
        "R is the pull-up resistance for a rising output and the pull-down resistance for a falling one, "
        "and Cp = t0 / R. The delays are taken at the smallest index slew, the nearest to the text's step input, "
        "except where the cell has an internal stage. There the output stage is cut from the kit netlist and its "
        f"input node is driven alone by a near step, {STAGE_STEP * 1e12:g} ps between the slew thresholds, as the "
        "text's method assumes.",
        "",
        "| cell | arc | output | R | R (ohm) | t0 (ps) | Cp (fF) | fit loads (fF) | linear | one R holds (fF) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for item in fits:
        fit = item.fit
        kind = "pull-up" if item.output_edge == "rise" else "pull-down"
        loads = f"{fit.fit_loads[0] * 1e15:.3g} to {fit.fit_loads[-1] * 1e15:.3g}"
        holds = "" if fit.linear_range is None else \
            f"{fit.linear_range[0] * 1e15:.3g} to {fit.linear_range[1] * 1e15:.3g}"
        lines.append(f"| {item.cell} | {arc_label(item)} | {item.output_edge} | {kind} | "
                     f"{ohms(fit.R)} | {picoseconds(fit.t0)} | {femtofarads(fit.Cp)} | {loads} | "
                     f"{'yes' if fit.linear else 'no'} | {holds} |")

    # Output stage alone against the node's crossing in the cell and the whole delay
    staged = [item for item in fits if item.from_related_pin is not None]
    if staged:
        lines += [
            "",
            "## Multi-stage arcs",
            "",
            "The table above drives the output stage alone, cut from the kit netlist, by a near step. "
            "For comparison, the same stage driven at the smallest index slew keeps part of the input ramp in t0, "
            "the fit of the delay from the stage input's 50 % crossing inside the whole cell keeps that node's "
            "own slew in t0, and the fit of the whole delay from the related pin also counts the first stage's "
            "delay.",
            "",
            "| cell | arc | output | Cp, stage by a step (fF) | R, stage at the smallest index slew (ohm) "
            "| t0, stage at the smallest index slew (ps) | Cp, stage at the smallest index slew (fF) "
            "| R, in the cell (ohm) | t0, in the cell (ps) | Cp, in the cell (fF) | R, whole (ohm) | t0, whole (ps) "
            "| Cp, whole (fF) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for item in staged:
            ramp, inside, whole = item.at_index_slew, item.in_cell, item.from_related_pin
            lines.append(f"| {item.cell} | {arc_label(item)} | {item.output_edge} | {femtofarads(item.fit.Cp)} | "
                         f"{ohms(ramp.R)} | {picoseconds(ramp.t0)} | {femtofarads(ramp.Cp)} | "
                         f"{ohms(inside.R)} | "
                         f"{picoseconds(inside.t0)} | {femtofarads(inside.Cp)} | {ohms(whole.R)} | "
                         f"{picoseconds(whole.t0)} | {femtofarads(whole.Cp)} |")

    # R and t0 at every index slew
    lines += [
        "",
        "## R and t0 at every index slew",
        "",
        "Fitted over the same loads as above. No Cp is derived here, because t0 also holds the input slew. "
        "Where the cell has an internal stage, the delay runs from that node's crossing inside the whole cell.",
        "",
        "| cell | arc | output | slew (ps) | R (ohm) | t0 (ps) |",
        "|---|---|---|---|---|---|",
    ]
    for item in fits:
        for slew, resistance, intercept in item.slew_rows:
            lines.append(f"| {item.cell} | {arc_label(item)} | {item.output_edge} | "
                         f"{slew * 1e12:.4g} | {ohms(resistance)} | {picoseconds(intercept)} |")
    return "\n".join(lines) + "\n"


def command_switchres(project) -> None:
    """Fit every arc of the job's characterised cells and write the report."""
    import json
    import time

    from .characterise import read_record
    from .spice.cache import digest

    started = time.monotonic()
    print("stage switchres: start", flush=True)
    records = [read_record(project.records, cell) for cell in project.selected]
    run = digest(*(json.dumps(record, sort_keys=True) for record in records))[:16]
    fits = [item for record in records for item in fit_record(record)]
    text = report(fits, project.corner, run,
                  f"impedance-audit switchres{project.job_flag} --corner {project.corner_name}{project.sample_flags}")
    path = project.build / "reports" / f"switchres_{project.corner_name}{project.suffix}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    for item in fits:
        fit = item.fit
        flag = "" if fit.linear else "  departs from the linear model"
        beside = "" if item.at_index_slew is None else \
            f" by a step, {femtofarads(item.at_index_slew.Cp)} fF at the smallest index slew"
        print(f"switchres: {item.cell} {arc_label(item)} {item.output_edge}: "
              f"R {ohms(fit.R)} ohm, t0 {picoseconds(fit.t0)} ps, Cp {femtofarads(fit.Cp)} fF{beside}{flag}",
              flush=True)
    print(f"switchres: wrote {path}", flush=True)
    print(f"stage switchres: {time.monotonic() - started:.1f} s", flush=True)
