"""SPICE lines that load a cell output with the whole RC network of a SPEF net."""

import re
from collections.abc import Iterable
from dataclasses import dataclass

from .spef import Net, SpefError, checked_net

# Prefix of every network node, which keeps them apart from the harness's own nodes
NODE_PREFIX = "wire_"

# Characters kept in SPICE names, which ngspice folds to lower case
UNSAFE = re.compile(r"[^a-z0-9_]")
SPICE_NODE = re.compile(r"[a-z_][a-z0-9_]*")


@dataclass(frozen=True)
class NetworkDeck:
    """Deck lines of one net, the SPICE node of every SPEF node and the probe node of every sink."""
    lines: tuple[str, ...]
    nodes: dict[str, str]
    probes: dict[str, str]

    @property
    def text(self) -> str:
        return "\n".join(self.lines) + "\n"


def safe_name(name: str) -> str:
    """Fold a SPEF name to lower case letters, digits and underscores."""
    return UNSAFE.sub("_", name.lower())


def spice_names(nodes: Iterable[str], fixed: dict[str, str] | None = None) -> dict[str, str]:
    """Map each SPEF node to a distinct SPICE node; fixed pins some nodes to names given by the caller.

    Names that fold to the same text take _2, _3 and so on in the order the nodes come.
    """
    fixed = dict(fixed or {})
    names = dict(fixed)
    taken = set(fixed.values())
    for node in nodes:
        if node in names:
            continue
        base = NODE_PREFIX + safe_name(node)
        name = base
        number = 1
        while name in taken:
            number += 1
            name = f"{base}_{number}"
        names[node] = name
        taken.add(name)
    return names


def local_end(net: Net, known: set[str], node: str, other: str) -> str:
    """The end of a coupling capacitor that lies on this net."""
    if node in known:
        return node
    if other in known:
        return other
    raise SpefError(f"net {net.name}: coupling capacitor {node} to {other} touches no node of the net")


def network_deck(net: Net, pin_capacitance: dict[str, float], output: str) -> NetworkDeck:
    """Write the net as R and C elements hung on the deck node output, where the cell output drives it.

    Each SPEF resistor becomes one R element. Each node's capacitance becomes one C element to ground, holding
    its grounded capacitors, its coupling capacitors at full value and, at a sink, the sink pin's capacitance.
    A net with no resistor is lumped on output. Every sink gets a probe, the SPICE node to save and measure.
    """
    if not SPICE_NODE.fullmatch(output.lower()):
        raise SpefError(f"net {net.name}: output node {output!r} is no plain SPICE node name")
    driver, sinks = checked_net(net, pin_capacitance)

    # Name the nodes, driver first
    known = {driver, *sinks, *(node for node, _ in net.grounded),
             *(end for node, other, _ in net.resistors for end in (node, other))}
    lumped = not net.resistors
    coupled = [(node if lumped else local_end(net, known, node, other), value) for node, other, value in net.coupled]
    order = [driver, *sinks, *(node for node, _ in net.grounded), *(node for node, _ in coupled),
             *(end for node, other, _ in net.resistors for end in (node, other))]
    if lumped:
        nodes = {node: output for node in order}
    else:
        nodes = spice_names(order, {driver: output})

    # Check resistor paths from the driver
    if not lumped:
        neighbours: dict[str, list[str]] = {}
        for node, other, _ in net.resistors:
            neighbours.setdefault(node, []).append(other)
            neighbours.setdefault(other, []).append(node)
        reached = {driver}
        stack = [driver]
        while stack:
            for other in neighbours.get(stack.pop(), []):
                if other not in reached:
                    reached.add(other)
                    stack.append(other)
        missing = [node for node in dict.fromkeys(order) if node not in reached]
        if missing:
            raise SpefError(f"net {net.name}: no resistor path from driver {driver} to {', '.join(missing[:5])}")

    # Sum capacitance per node
    totals: dict[str, float] = {}
    for node, value in [*net.grounded, *coupled, *pin_capacitance.items()]:
        totals[nodes[node]] = totals.get(nodes[node], 0.0) + value

    # Write the elements
    label = safe_name(net.name)
    lines = [f"* net {net.name} driven from {driver}"]
    for number, (node, other, value) in enumerate(net.resistors, start=1):
        lines.append(f"r_{label}_{number} {nodes[node]} {nodes[other]} {value:.9g}")
    charged = [name for name in dict.fromkeys(nodes.values()) if totals.get(name, 0.0) > 0]
    for number, name in enumerate(charged, start=1):
        lines.append(f"c_{label}_{number} {name} 0 {totals[name]:.9g}")
    return NetworkDeck(tuple(lines), nodes, {sink: nodes[sink] for sink in sinks})
