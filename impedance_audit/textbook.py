"""Textbook study: the 0.6 um Level 3 inverter of the reference text, its switch resistance and capacitances."""

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path
from string import Template

from .parasitics import (EPSILON_0, EPSILON_OXIDE, TEXTBOOK_CHOICES, TEXTBOOK_INVERTER, TEXTBOOK_LEVEL3,
                         TEXTBOOK_VDD, Transistor, capacitances, model_card, oxide_capacitance)
from .spice.cache import digest
from .spice.deck import DECKS
from .switchres import TEXT_RESCALE, Fit, fit_switch_resistance

# Load sweep of the inverter, in farads
LOADS = (10e-15, 20e-15, 50e-15, 100e-15, 150e-15, 200e-15, 300e-15, 500e-15)

# Input edge: a 1 ps ramp through half swing at 20 ps, the text's nearly ideal step
RAMP = 1e-12
HALF_SWING_TIME = 20e-12

# Transient window and largest step of each load
STOP = 4e-9
MAX_STEP = 0.5e-12

# Input levels of the operating points: Table 2.2.1's, and one that puts m1 in saturation
BIASES = (("Table 2.2.1", 0.0), ("m1 saturated", 1.0))

# Agreement of junction and overlap capacitances with ngspice
AGREEMENT = 0.01

# Seconds an ngspice run may take before it counts as failed
RUN_LIMIT = 120

# Figures the text gives: R in ohms, t0 in seconds and Cp in farads, by output edge
TEXT_SWITCH = {"fall": (817.0, 38e-12, 0.047e-12), "rise": (1281.0, 52e-12, 0.041e-12)}

# Table 2.2.1's PSpice values, each gate figure with its overlap added, in farads
TEXT_OPERATING_POINT = {
    "m1": {"cbd": 2.06e-15, "cbs": 4.45e-15, "cgs": 1.80e-15, "cgd": 1.80e-15, "cgb": 3.88e-15 + 2.00e-16},
    "m2": {"cbd": 1.71e-14, "cbs": 1.71e-14, "cgs": 1.10e-14 + 2.88e-15, "cgd": 1.10e-14 + 2.88e-15,
           "cgb": 2.01e-16},
}

OPERATING_QUANTITIES = ("vgs", "vds", "vbs", "von", "cbd", "cbs", "cgs", "cgd", "cgb")
PRINTED = re.compile(r"^@(\w+)\[(\w+)\]\s*=\s*(\S+)\s*$", re.MULTILINE)
DELAY = re.compile(r"^delay_(\d+)\s*=\s*(\S+)", re.MULTILINE)

# Terminals of each device: drain, gate, source, bulk
CONNECTIONS = {"m1": ("out", "in", "0", "0"), "m2": ("out", "in", "vdd", "vdd")}


class TextbookError(RuntimeError):
    """An ngspice run of the study failed, or a junction or overlap capacitance misses ngspice."""


@dataclass(frozen=True)
class Row:
    """One capacitance at one bias: the formula, ngspice, the text, and the cause of any difference."""
    bias: str
    device: str
    region: str
    quantity: str
    kind: str
    formula: float
    ngspice: float
    text: float | None
    cause: str

    @property
    def difference(self) -> float:
        return self.ngspice / self.formula - 1.0

    @property
    def agrees(self) -> bool:
        return abs(self.difference) <= AGREEMENT


def device_lines(devices: tuple[Transistor, ...]) -> str:
    return "\n".join(f"{device.name} {' '.join(CONNECTIONS[device.name])} {device.model} w={device.width:g} "
                     f"l={device.length:g} ad={device.drain_area:g} as={device.source_area:g} "
                     f"pd={device.drain_perimeter:g} ps={device.source_perimeter:g}" for device in devices)


def models() -> str:
    return "\n".join(model_card(name, model) for name, model in TEXTBOOK_LEVEL3.items())


def render_sweep(output_rises: bool) -> str:
    """Fill the inverter deck with one tran and one delay measure a load."""
    start, end = (TEXTBOOK_VDD, 0.0) if output_rises else (0.0, TEXTBOOK_VDD)
    half = TEXTBOOK_VDD / 2
    input_edge, output_edge = ("fall", "rise") if output_rises else ("rise", "fall")
    sweep = []
    for number, load in enumerate(LOADS):
        sweep += [f"alter cload = {load:g}", f"tran {MAX_STEP / 5:g} {STOP:g} 0 {MAX_STEP:g}",
                  f"meas tran delay_{number} trig v(in) val={half:g} {input_edge}=1 "
                  f"targ v(out) val={half:g} {output_edge}=1"]
    return Template((DECKS / "textbook_inverter.sp").read_text()).substitute(
        vdd=f"{TEXTBOOK_VDD:g}", edge="rising" if output_rises else "falling", models=models(),
        start=f"{start:g}", end=f"{end:g}", ramp_start=f"{HALF_SWING_TIME - RAMP / 2:g}",
        ramp_end=f"{HALF_SWING_TIME + RAMP / 2:g}", devices=device_lines(TEXTBOOK_INVERTER), sweep="\n".join(sweep))


def render_operating_point(input_level: float) -> str:
    quantities = " ".join(f"@{device.name}[{name}]" for device in TEXTBOOK_INVERTER for name in OPERATING_QUANTITIES)
    return Template((DECKS / "textbook_op.sp").read_text()).substitute(
        vdd=f"{TEXTBOOK_VDD:g}", input=f"{input_level:g}", models=models(),
        devices=device_lines(TEXTBOOK_INVERTER), quantities=quantities)


def run_deck(text: str, name: str, folder: Path) -> str:
    """Run one deck in ngspice, single-threaded, and return what it printed."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise TextbookError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "OMP_THREAD_LIMIT": "1"}
    try:
        result = subprocess.run([executable, "-b", name], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise TextbookError(f"{folder / name}: ngspice ran past {RUN_LIMIT} s") from error
    if result.returncode != 0:
        raise TextbookError(f"{folder / name}: ngspice exited with {result.returncode}: {result.stderr.strip()[-500:]}")
    return result.stdout


def parse_delays(output: str, deck: str) -> list[float]:
    found = {int(number): value for number, value in DELAY.findall(output)}
    delays = []
    for number in range(len(LOADS)):
        try:
            delays.append(float(found[number]))
        except (KeyError, ValueError):
            raise TextbookError(f"{deck}: no delay for load {LOADS[number]:g} F, printed {found.get(number)!r}") \
                from None
    return delays


def parse_operating_point(output: str, deck: str) -> dict[str, dict[str, float]]:
    values: dict[str, dict[str, float]] = {}
    for device, name, value in PRINTED.findall(output):
        values.setdefault(device, {})[name] = float(value)
    for device in TEXTBOOK_INVERTER:
        missing = [name for name in OPERATING_QUANTITIES if name not in values.get(device.name, {})]
        if missing:
            raise TextbookError(f"{deck}: ngspice printed no {', '.join(missing)} for {device.name}")
    return values


def cause(row_kind: str, region: str, quantity: str, device: Transistor, point: dict, formula: float,
          ngspice: float) -> str:
    """Explain a gate row's difference from the model each side uses."""
    if row_kind != "gate":
        return ""
    model = TEXTBOOK_LEVEL3[device.model]
    permittivity = 3.9 * EPSILON_0 / EPSILON_OXIDE - 1
    if region == "off" and quantity == "cgb":
        meyer = oxide_capacitance(device, model) * (1 + permittivity) * (point["von"] - point["vgs"]) / model["phi"]
        return (f"the text puts C0 in series with the depletion capacitance at PHI; ngspice's Meyer model "
                f"takes C0 (VON - VGS) / PHI = {meyer * 1e15:.3f} fF in depletion, plus the overlap")
    if abs(ngspice / formula - 1) <= 2 * permittivity:
        return (f"ngspice takes the oxide permittivity as 3.9 eps0, {permittivity * 100:.2f} % above the text's "
                f"3.45e-11 F/m")
    return (f"Meyer's model in ngspice moves away from the region's fixed share as VDS grows "
            f"(VDS {point['vds']:.3g} V); the formula keeps the share")


def terminal_voltages(point: dict[str, float], model: dict) -> dict[str, float]:
    """Turn ngspice's vgs, vds and vbs of a PMOS back to the terminals' own signs.

    MOS3 reports those three multiplied by the device's polarity, and von as it is.
    """
    polarity = 1 if model["type"] == "nmos" else -1
    return {**point, **{name: polarity * point[name] for name in ("vgs", "vds", "vbs")}}


def compare(points: dict[str, dict[str, dict[str, float]]]) -> list[Row]:
    """Set the formulas beside ngspice's operating point for each bias and device."""
    rows = []
    for bias, _ in BIASES:
        for device in TEXTBOOK_INVERTER:
            model = TEXTBOOK_LEVEL3[device.model]
            point = terminal_voltages(points[bias][device.name], model)
            figures = capacitances(device, model, point["vgs"], point["vds"], point["vbs"], point["von"])
            text = TEXT_OPERATING_POINT[device.name] if bias == BIASES[0][0] else {}
            for quantity in ("cbd", "cbs"):
                rows.append(Row(bias, device.name, figures["region"], quantity, "junction", figures[quantity],
                                point[quantity], text.get(quantity), ""))

            # Gate figures in ngspice hold the overlap, so add it to the channel part
            for quantity, overlap_name in (("cgs", "cgsov"), ("cgd", "cgdov"), ("cgb", "cgbov")):
                kind = "gate" if figures[quantity] > 0 else "overlap"
                formula = figures[quantity] + figures[overlap_name]
                rows.append(Row(bias, device.name, figures["region"], quantity, kind, formula, point[quantity],
                                text.get(quantity),
                                cause(kind, figures["region"], quantity, device, point, formula, point[quantity])))
    return rows


def misses(rows: list[Row]) -> list[Row]:
    """Junction and overlap rows that miss ngspice by more than the agreement."""
    return [row for row in rows if row.kind in ("junction", "overlap") and not row.agrees]


@dataclass(frozen=True)
class Study:
    fits: dict[str, Fit]
    delays: dict[str, list[float]]
    rows: list[Row]
    run: str


def run_study(folder: Path) -> Study:
    """Sweep the inverter's load for both edges and read its operating points."""
    fits, delays, texts = {}, {}, []
    for output_rises in (True, False):
        edge = "rise" if output_rises else "fall"
        deck = render_sweep(output_rises)
        name = f"textbook_inverter_{edge}.sp"
        output = run_deck(deck, name, folder)
        delays[edge] = parse_delays(output, name)
        fits[edge] = fit_switch_resistance(LOADS, delays[edge])
        texts += [deck, repr(delays[edge])]
    points = {}
    for bias, level in BIASES:
        deck = render_operating_point(level)
        name = f"textbook_op_{level:g}.sp"
        output = run_deck(deck, name, folder)
        points[bias] = parse_operating_point(output, name)
        texts += [deck, repr(sorted((device, sorted(values.items())) for device, values in points[bias].items()))]
    # Name the run by the decks and the values read, since ngspice also prints its own timing
    return Study(fits, delays, compare(points), digest(*texts)[:16])


def femtofarads(value: float | None) -> str:
    return "" if value is None else f"{value * 1e15:.4g}"


def report(study: Study, command: str) -> str:
    """Write the committed Markdown report of the study."""
    lines = [
        "# Textbook study: the 0.6 um Level 3 inverter",
        "",
        f"Generated by `{command}` (impedance_audit/textbook.py) from textbook run {study.run}: ngspice on "
        "decks/textbook_inverter.sp and decks/textbook_op.sp with the Level 3 cards of Application-Specific "
        "Integrated Circuit Design, Tables 2.1.1 and 2.2.2. Do not edit; run the command again.",
        "",
        "## Parameter set",
        "",
        *[f"{choice}" for choice in TEXTBOOK_CHOICES],
        "",
        "```",
        *[model_card(name, model) for name, model in TEXTBOOK_LEVEL3.items()],
        "```",
        "",
        f"The inverter of Figure 2.1.3 holds m1 (cmosn, W/L 6/0.6 um) and m2 (cmosp, W/L 12/0.6 um) at "
        f"{TEXTBOOK_VDD:g} V, with the drain and source areas and perimeters of Section 2.2.1 "
        "(7.2 um2 and 8.4 um for m1, 14.4 um2 and 14.4 um for m2). Section 2.2.1 works out 12 um x 1.2 um = "
        "14.4 um2 for m2 and then prints 14 um2; the study takes the product, while Table 2.2.1's 17.1 fF for m2 "
        "lies nearer the 17.2 fF that 14 um2 gives. ngspice runs at its default 27 C.",
        "",
        "## Switch resistance",
        "",
        f"The input is a {RAMP * 1e12:g} ps ramp through half swing at {HALF_SWING_TIME * 1e12:g} ps. The load "
        f"runs over {', '.join(f'{load * 1e15:g}' for load in LOADS)} fF. Each 50 % delay is rescaled by "
        f"{TEXT_RESCALE:.4f} and fitted by the switch-resistance code that serves the kit cells. The text's "
        "figures stand beside them as a comparison, not as a pass mark.",
        "",
        "| output | R | R (ohm) | t0 (ps) | Cp (fF) | linear | text R (ohm) | text t0 (ps) | text Cp (fF) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for edge, kind in (("fall", "pull-down"), ("rise", "pull-up")):
        fit = study.fits[edge]
        resistance, intercept, parasitic = TEXT_SWITCH[edge]
        lines.append(f"| {edge} | {kind} | {fit.R:.0f} | {fit.t0 * 1e12:.2f} | {fit.Cp * 1e15:.1f} | "
                     f"{'yes' if fit.linear else 'no'} | {resistance:.0f} | {intercept * 1e12:.0f} | "
                     f"{parasitic * 1e15:.0f} |")
    lines += [
        "",
        "| load (fF) | " + " | ".join(f"{load * 1e15:g}" for load in LOADS) + " |",
        "|---|" + "---|" * len(LOADS),
        *[f"| {edge} delay (ps) | " + " | ".join(f"{delay * 1e12:.2f}" for delay in study.delays[edge]) + " |"
          for edge in ("fall", "rise")],
        "",
        "## Capacitances at the operating point",
        "",
        "The formulas of Table 2.2.2 (impedance_audit/parasitics.py) are set against the capacitances of "
        "ngspice's operating point, at the bias of Table 2.2.1 (input at 0 V) and with the input at 1 V, where "
        "m1 saturates. ngspice's gate figures hold the overlap, so the formula column adds it. A row whose "
        f"channel part is zero compares the overlap alone. Junction and overlap rows must agree within "
        f"{AGREEMENT * 100:g} %; gate rows give the cause of any difference. The Table 2.2.1 column is the "
        "text's PSpice run, its gate rows with the overlap added.",
        "",
        "| bias | device | region | quantity | kind | formula (fF) | ngspice (fF) | Table 2.2.1 (fF) "
        "| difference (%) | cause |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in study.rows:
        lines.append(f"| {row.bias} | {row.device} | {row.region} | {row.quantity.upper()} | {row.kind} | "
                     f"{femtofarads(row.formula)} | {femtofarads(row.ngspice)} | {femtofarads(row.text)} | "
                     f"{row.difference * 100:+.2f} | {row.cause} |")
    return "\n".join(lines) + "\n"


def command_textbook(build: Path) -> Path:
    """Run the study, write its report and fail where a junction or overlap row misses."""
    started = time.monotonic()
    print("stage textbook: start", flush=True)
    study = run_study(build / "textbook")
    for edge in ("fall", "rise"):
        fit = study.fits[edge]
        resistance = TEXT_SWITCH[edge][0]
        print(f"textbook: output {edge}: R {fit.R:.0f} ohm against the text's {resistance:.0f} ohm, "
              f"t0 {fit.t0 * 1e12:.2f} ps, Cp {fit.Cp * 1e15:.1f} fF", flush=True)
    path = build / "reports" / "textbook.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(study, "impedance-audit textbook"))
    print(f"textbook: wrote {path} (run {study.run})", flush=True)
    missed = misses(study.rows)
    if missed:
        raise TextbookError("junction or overlap capacitance misses ngspice by more than "
                            f"{AGREEMENT * 100:g} %: " + "; ".join(
                                f"{row.device} {row.quantity} at {row.bias}: formula {row.formula:.4g} F, "
                                f"ngspice {row.ngspice:.4g} F" for row in missed))
    print(f"stage textbook: {time.monotonic() - started:.1f} s", flush=True)
    return path
