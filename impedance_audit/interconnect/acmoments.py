"""Driving-point admittance moments of an RC tree from an ngspice AC run, and the pi model they give."""

import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit import simulation_environment
from ..smallsignal import RUN_LIMIT
from .netdeck import safe_name, spice_names
from .pimodel import check_tree, node_delays
from .spef import Tree

# Frequency span as omega times the tree's longest Elmore delay, which bounds its slowest time constant
LOW_SPAN = 0.01
HIGH_SPAN = 0.3

# AC points a decade
POINTS_PER_DECADE = 20

# Powers of omega^2 fitted after the constant term, in both the real and the imaginary part
FIT_DEGREE = 4

# Largest miss of the fit at any point, as a share of |Y| there
FIT_LIMIT = 1e-6

# Time scale of a tree with no resistance, whose admittance is s C at every frequency
LUMPED_TIME = 1e-9

SOURCE = "vdrive"


class AcMomentError(RuntimeError):
    """The AC run failed, its admittance does not fit the moment series, or the moments give no pi."""


@dataclass(frozen=True)
class AcPi:
    """The pi load of the Ceff check's reference runs: near at the driver, resistance, far behind it."""
    near: float
    resistance: float
    far: float


def time_scale(tree: Tree) -> float:
    """The longest Elmore delay to any node of the tree, or LUMPED_TIME when the tree has no resistance."""
    longest = max(node_delays(tree).values())
    return longest if longest > 0 else LUMPED_TIME


def admittance_deck(tree: Tree, low: float, high: float, data: str) -> str:
    """An AC deck of the whole tree, node by node, driven by 1 V AC at the driver, writing Y to data."""
    names = spice_names(tree.preorder())
    lines = [f"* Driving-point admittance of net {tree.net} from {tree.root}",
             f"{SOURCE} {names[tree.root]} 0 dc 0 ac 1"]

    # Write the elements node by node
    for number, node in enumerate(tree.preorder()[1:], start=1):
        parent, resistance = tree.parent[node]
        lines.append(f"r{number} {names[parent]} {names[node]} {resistance:.17g}")
    charged = [node for node in tree.preorder() if tree.capacitance.get(node, 0.0) > 0]
    for number, node in enumerate(charged, start=1):
        lines.append(f"c{number} {names[node]} 0 {tree.capacitance[node]:.17g}")

    # Negate the source current, because ngspice counts it flowing into the positive terminal.
    lines += [".control", f"ac dec {POINTS_PER_DECADE} {low:.17g} {high:.17g}",
              f"let admittance = -i({SOURCE})", f"wrdata {data} admittance", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_moments(tree: Tree, folder: Path) -> tuple[float, float, float]:
    """Run the tree's AC deck in one ngspice process and fit y1, y2, y3 of Y(s) = y1 s + y2 s^2 + y3 s^3 + ...

    At s = j omega, Im Y / omega = y1 - y3 omega^2 + y5 omega^4 - ... and Re Y / omega^2 = -y2 + y4 omega^2 - ...
    Both are fitted by least squares as polynomials in omega^2, with omega from LOW_SPAN to HIGH_SPAN over the
    tree's longest Elmore delay. That delay bounds the slowest time constant, so the series converges quickly
    there, while the y3 term still stands well clear of rounding.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise AcMomentError("ngspice is not on PATH")
    check_tree(tree)
    scale = time_scale(tree)
    low, high = LOW_SPAN / scale / (2 * math.pi), HIGH_SPAN / scale / (2 * math.pi)

    # Run the deck single-threaded in its own folder
    folder.mkdir(parents=True, exist_ok=True)
    label = safe_name(tree.net)
    data = folder / f"{label}.admittance.txt"
    data.unlink(missing_ok=True)
    deck = folder / f"{label}.ac.sp"
    deck.write_text(admittance_deck(tree, low, high, data.name))
    result = subprocess.run([executable, "-b", deck.name], cwd=folder,
                            env={**os.environ, **simulation_environment()}, capture_output=True, text=True,
                            timeout=RUN_LIMIT)
    if result.returncode != 0:
        raise AcMomentError(f"{deck}: ngspice exited with {result.returncode}: {result.stderr.strip()[-500:]}")
    if not data.is_file():
        raise AcMomentError(f"{deck}: ngspice wrote no {data.name}: {result.stdout.strip()[-500:]}")

    # Read frequency, real and imaginary part on each row
    try:
        table = np.loadtxt(data, ndmin=2)
    except ValueError as error:
        raise AcMomentError(f"{data}: garbled admittance table: {error}") from None
    expected = math.floor(POINTS_PER_DECADE * math.log10(high / low)) + 1
    if table.shape[1] != 3 or table.shape[0] < expected:
        raise AcMomentError(f"{data}: expected {expected} rows of 3 columns, found {table.shape[0]} of "
                            f"{table.shape[1]}")
    if not np.all(np.isfinite(table)):
        raise AcMomentError(f"{data}: admittance not finite")
    omega = 2 * math.pi * table[:, 0]
    admittance = table[:, 1] + 1j * table[:, 2]
    return fit_moments(tree.net, omega, admittance, scale)


def fit_moments(net: str, omega: np.ndarray, admittance: np.ndarray, scale: float) -> tuple[float, float, float]:
    """Fit Im Y / omega and Re Y / omega^2 as polynomials in (omega scale)^2 and return y1, y2, y3."""
    if not np.all(np.abs(admittance) > 0):
        raise AcMomentError(f"net {net}: the network draws no AC current")

    # Scale each column to unit size before the solve
    powers = ((omega * scale) ** 2)[:, None] ** np.arange(FIT_DEGREE + 1)
    sizes = np.abs(powers).max(axis=0)
    imaginary = np.linalg.lstsq(powers / sizes, admittance.imag / omega, rcond=None)[0] / sizes
    real = np.linalg.lstsq(powers / sizes, admittance.real / omega ** 2, rcond=None)[0] / sizes

    # Check the fit at every point
    fitted = omega ** 2 * (powers @ real) + 1j * omega * (powers @ imaginary)
    miss = float(np.max(np.abs(fitted - admittance) / np.abs(admittance)))
    if miss > FIT_LIMIT:
        raise AcMomentError(f"net {net}: the moment series misses the AC admittance by {miss:.3g} of |Y|, "
                            f"more than {FIT_LIMIT:g}")
    return float(imaginary[0]), float(-real[0]), float(-imaginary[1] * scale ** 2)


def pi_of_moments(net: str, y1: float, y2: float, y3: float) -> AcPi:
    """Reduce three admittance moments to the pi with far = y2^2 / y3, near = y1 - far, R = -y3^2 / y2^3.

    This reduction is written apart from pimodel's, so that a fault there moves only the Ceff prediction and
    never its reference. Only a passive pi with a positive resistance serves as a load.
    """
    if not all(math.isfinite(value) for value in (y1, y2, y3)):
        raise AcMomentError(f"net {net}: moments not finite: y1 {y1!r}, y2 {y2!r}, y3 {y3!r}")
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise AcMomentError(f"net {net}: moments y1 {y1:.6g}, y2 {y2:.6g}, y3 {y3:.6g} need the signs +, -, + "
                            f"of an RC tree with resistance")
    far = y2 * y2 / y3
    near = y1 - far
    if near < 0:
        raise AcMomentError(f"net {net}: near capacitance y1 - y2^2 / y3 = {near:.6g} F is negative")
    return AcPi(near, -y3 * y3 / (y2 * y2 * y2), far)


def ac_pi(tree: Tree, folder: Path) -> AcPi:
    """The pi model of a tree from the moments of its ngspice AC run."""
    return pi_of_moments(tree.net, *ac_moments(tree, folder))
