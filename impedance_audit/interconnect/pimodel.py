"""Admittance moments, pi model, Elmore delay and second moment of an RC tree."""

import math
from dataclasses import dataclass

from .spef import Tree

# Share of y1 by which C1 may fall below zero and still count as zero
ROUNDING = 1e-9


class PiModelError(ValueError):
    """A tree holds a negative or non-finite element, or its moments give no passive pi model."""


@dataclass(frozen=True)
class PiModel:
    """C1 at the driver, R in series, C2 behind it; farads and ohms."""
    c1: float
    r: float
    c2: float


def check_tree(tree: Tree) -> None:
    """Fail on any negative or non-finite capacitance or resistance in the tree."""
    for node, value in tree.capacitance.items():
        if not math.isfinite(value) or value < 0:
            raise PiModelError(f"net {tree.net}: capacitance at {node} is {value!r}")
    for node, (parent, value) in tree.parent.items():
        if not math.isfinite(value) or value < 0:
            raise PiModelError(f"net {tree.net}: resistance from {parent} to {node} is {value!r}")


def subtree_moments(tree: Tree) -> dict[str, tuple[float, float, float]]:
    """First three admittance moments looking into each node, its own capacitor and every branch below it.

    A subtree of moments (a1, a2, a3) behind a series resistor R is seen from above as
    b1 = a1, b2 = a2 - R a1^2 and b3 = a3 - 2 R a1 a2 + R^2 a1^3, the series of A / (1 + R A).
    A node adds s C to the sum of its branches.
    """
    check_tree(tree)
    seen: dict[str, tuple[float, float, float]] = {}

    # Visit every node after all of its children
    for node in reversed(tree.preorder()):
        a1, a2, a3 = tree.capacitance.get(node, 0.0), 0.0, 0.0
        for child in tree.children.get(node, []):
            c1, c2, c3 = seen[child]
            resistance = tree.parent[child][1]
            a1 += c1
            a2 += c2 - resistance * c1 ** 2
            a3 += c3 - 2 * resistance * c1 * c2 + resistance ** 2 * c1 ** 3
        seen[node] = (a1, a2, a3)
    return seen


def moments(tree: Tree) -> tuple[float, float, float]:
    """y1, y2, y3 of the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ..., in F, F s and F s^2."""
    return subtree_moments(tree)[tree.root]


def pi_model(y1: float, y2: float, y3: float, net: str = "") -> PiModel:
    """Reduce three moments to the pi model C2 = y2^2 / y3, C1 = y1 - C2, R = -y3^2 / y2^3.

    Moments of a tree with no resistance (y2 = y3 = 0) give C1 = y1 alone. net names the net in an error.
    """
    where = f"net {net}" if net else "pi model"
    if not all(math.isfinite(value) for value in (y1, y2, y3)):
        raise PiModelError(f"{where}: moments not finite: y1 {y1!r}, y2 {y2!r}, y3 {y3!r}")
    if y1 < 0:
        raise PiModelError(f"{where}: y1 {y1:.6g} F is negative")

    # Lump a tree with no resistance
    if y2 == 0 and y3 == 0:
        return PiModel(y1, 0.0, 0.0)
    if not y2 < 0:
        raise PiModelError(f"{where}: y2 {y2:.6g} is not negative, so R would not be positive")
    if not y3 > 0:
        raise PiModelError(f"{where}: y3 {y3:.6g} is not positive, so C2 would not be positive")
    far = y2 ** 2 / y3
    resistance = -y3 ** 2 / y2 ** 3
    near = y1 - far

    # Take C1 as zero when rounding alone makes it negative. A tree with no capacitance at the driver lands there.
    if near < 0 and -near <= ROUNDING * y1:
        near = 0.0
    if near < 0:
        raise PiModelError(f"{where}: C1 = y1 - y2^2 / y3 = {near:.6g} F is negative")
    return PiModel(near, resistance, far)


def reduce(tree: Tree) -> PiModel:
    """The pi model of a tree."""
    return pi_model(*moments(tree), net=tree.net)


def elmore(tree: Tree) -> dict[str, float]:
    """Elmore delay from the driver to each sink, in seconds.

    T(k) = T(parent) + R(k) * Cdown(k), with T(root) = 0, where R(k) is the resistor from the parent to k and
    Cdown(k) the capacitance of the subtree below and at k. It is minus the first moment of the voltage transfer
    V(k) / V(root) = 1 + m1 s + m2 s^2 + ..., so m1(k) = -T(k).
    """
    return at_sinks(tree, node_delays(tree))


def second_moments(tree: Tree) -> dict[str, float]:
    """Second moment m2 of each sink's voltage transfer V(sink) / V(root) = 1 - T s + m2 s^2 - ..., in s^2.

    m2(k) = m2(parent) + R(k) * S(k), with m2(root) = 0, where S(k) is the sum of C(i) T(i) over the nodes i of the
    subtree below and at k and T the Elmore delay. The impulse response at the sink has mean T and variance
    2 m2 - T^2, which sets how far the tree spreads the edge.
    """
    delays = node_delays(tree)

    # Sum C T over each subtree, children first
    weighted: dict[str, float] = {}
    for node in reversed(tree.preorder()):
        weighted[node] = tree.capacitance.get(node, 0.0) * delays[node] + sum(
            weighted[child] for child in tree.children.get(node, []))

    # Accumulate from the driver outwards
    second = {tree.root: 0.0}
    for node in tree.preorder()[1:]:
        parent, resistance = tree.parent[node]
        second[node] = second[parent] + resistance * weighted[node]
    return at_sinks(tree, second)


def node_delays(tree: Tree) -> dict[str, float]:
    """Elmore delay of every node of the tree."""
    down = {node: values[0] for node, values in subtree_moments(tree).items()}
    delays = {tree.root: 0.0}
    for node in tree.preorder()[1:]:
        parent, resistance = tree.parent[node]
        delays[node] = delays[parent] + resistance * down[node]
    return delays


def at_sinks(tree: Tree, values: dict[str, float]) -> dict[str, float]:
    """Pick each sink's value; the sinks of a net with no resistor sit on the driver and take zero."""
    picked = {}
    for sink in tree.sinks:
        if sink in values:
            picked[sink] = values[sink]
        elif not tree.parent:
            picked[sink] = 0.0
        else:
            raise PiModelError(f"net {tree.net}: sink {sink} is not on the tree")
    return picked
