"""Tests of the admittance moments, the pi model, the Elmore delay and the second moment."""

import math
from functools import partial
from pathlib import Path

import pytest

from impedance_audit.interconnect.pimodel import (ROUNDING, PiModel, PiModelError, elmore, moments, pi_model,
                                                  reduce, second_moments)
from impedance_audit.interconnect.spef import Connection, Net, Tree, read_spef, tree_of

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

FEMTO = 1e-15
PICO = 1e-12

NETS = Path(__file__).resolve().parent / "cases" / "nets"

# Uniform line: the 2 mm Metal2 figures
LINE_R = 5000.0
LINE_C = 340 * FEMTO


def build(net: str, root: str, root_capacitance: float, branches: list[tuple[str, str, float, float]],
          sinks: list[str]) -> Tree:
    """A tree from (node, parent, resistance, capacitance) rows, each parent listed before its children."""
    parent = {}
    children = {root: []}
    capacitance = {root: root_capacitance}
    for node, above, resistance, value in branches:
        parent[node] = (above, resistance)
        children[above].append(node)
        children[node] = []
        capacitance[node] = value
    return Tree(net, root, parent, children, capacitance, 0.0, sinks)


def uniform_line(sections: int) -> Tree:
    """The line cut into equal pi sections: C / 2n at each end of every section of R / n."""
    nodes = ["line:driver"] + [f"line:{number}" for number in range(1, sections + 1)]
    share = LINE_C / sections
    branches = [(nodes[number], nodes[number - 1], LINE_R / sections,
                 share if number < sections else share / 2) for number in range(1, sections + 1)]
    return build("line", nodes[0], share / 2, branches, [nodes[-1]])


def test_single_pi_reduces_to_itself():
    tree = build("pi_single", "driver:Y", 50 * FEMTO, [("sink1:A", "driver:Y", 500.0, 250 * FEMTO)], ["sink1:A"])
    model = reduce(tree)
    print(f"\npi: C1 {model.c1 / FEMTO:.6g} fF, R {model.r:.6g} ohm, C2 {model.c2 / FEMTO:.6g} fF")
    assert model.c1 == approx(50 * FEMTO, rel=1e-12)
    assert model.r == approx(500.0, rel=1e-12)
    assert model.c2 == approx(250 * FEMTO, rel=1e-12)


def test_named_single_pi_reduces_to_its_own_elements():
    net = read_spef(NETS / "pi_single.spef").nets[0]
    grounded = dict(net.grounded)
    near, far, (resistor,) = grounded["driver:Y"], grounded["sink1:A"], net.resistors
    model = reduce(tree_of(net))
    print(f"\npi_single: C1 {model.c1 / FEMTO:.6g} fF, R {model.r:.6g} ohm, C2 {model.c2 / FEMTO:.6g} fF")
    assert model == PiModel(approx(near, rel=1e-12), approx(resistor[2], rel=1e-12), approx(far, rel=1e-12))


def test_uniform_line_approaches_one_sixth_twelve_25ths_five_sixths():
    target = PiModel(LINE_C / 6, 12 * LINE_R / 25, 5 * LINE_C / 6)
    errors = []
    print()
    for sections in (1, 10, 100):
        model = reduce(uniform_line(sections))
        error = [abs(model.c1 / target.c1 - 1), abs(model.r / target.r - 1), abs(model.c2 / target.c2 - 1)]
        print(f"{sections:3d} sections: C1 {model.c1 / FEMTO:.5g} fF, R {model.r:.5g} ohm, C2 {model.c2 / FEMTO:.5g} fF"
              f" against {target.c1 / FEMTO:.5g} fF, {target.r:.5g} ohm, {target.c2 / FEMTO:.5g} fF;"
              f" errors {', '.join(f'{value:.2%}' for value in error)}")
        errors.append(error)

    # Check that every element gets closer with more sections
    for coarse, fine in zip(errors, errors[1:]):
        assert all(later < earlier for earlier, later in zip(coarse, fine))
    assert max(errors[-1]) < 0.01


def test_tree_with_no_resistance_gives_c1_alone():
    # A net with no resistor is lumped on the driver
    net = Net("lumped", 30 * FEMTO, [Connection("driver:Y", "I", "O"), Connection("sink1:A", "I", "I")],
              grounded=[("driver:Y", 10 * FEMTO), ("sink1:A", 20 * FEMTO)])
    tree = tree_of(net)
    assert moments(tree) == (approx(30 * FEMTO, rel=1e-12), 0.0, 0.0)
    assert reduce(tree) == PiModel(approx(30 * FEMTO, rel=1e-12), 0.0, 0.0)
    assert elmore(tree) == {"sink1:A": 0.0}
    assert second_moments(tree) == {"sink1:A": 0.0}


def test_resistor_into_no_capacitance_gives_c1_alone():
    tree = build("bare", "driver:Y", 10 * FEMTO, [("sink1:A", "driver:Y", 100.0, 0.0)], ["sink1:A"])
    assert reduce(tree) == PiModel(10 * FEMTO, 0.0, 0.0)


def test_no_capacitance_at_driver_gives_c1_zero():
    # Rounding leaves C1 a few parts in 1e16 of y1 either side of zero
    tree = build("far", "driver:Y", 0.0, [("sink1:A", "driver:Y", 300.0, 70 * FEMTO)], ["sink1:A"])
    model = reduce(tree)
    assert model.c1 == approx(0.0, abs=1e-12 * 70 * FEMTO)
    assert model.c2 == approx(70 * FEMTO, rel=1e-12)
    assert model.r == approx(300.0, rel=1e-12)


@pytest.mark.parametrize("value", [-1e-30, math.nan, math.inf])
def test_bad_capacitance_fails_naming_the_net(value):
    tree = build("broken", "driver:Y", 10 * FEMTO, [("sink1:A", "driver:Y", 100.0, value)], ["sink1:A"])
    with pytest.raises(PiModelError, match="net broken: capacitance at sink1:A"):
        moments(tree)


@pytest.mark.parametrize("value", [-1e-9, math.nan, -math.inf])
def test_bad_resistance_fails_naming_the_net(value):
    tree = build("broken", "driver:Y", 10 * FEMTO, [("sink1:A", "driver:Y", value, 10 * FEMTO)], ["sink1:A"])
    with pytest.raises(PiModelError, match="net broken: resistance from driver:Y to sink1:A"):
        reduce(tree)
    with pytest.raises(PiModelError, match="net broken"):
        elmore(tree)


def test_pi_model_error_is_a_value_error():
    assert issubclass(PiModelError, ValueError)


def test_moments_with_c1_just_below_rounding_pass_and_past_it_fail():
    # Build moments of C1, R, C2 directly: y1 = C1 + C2, y2 = -R C2^2, y3 = R^2 C2^3
    resistance, far = 400.0, 100 * FEMTO
    y2, y3 = -resistance * far ** 2, resistance ** 2 * far ** 3
    inside = far * (1 - ROUNDING / 2)
    assert pi_model(inside, y2, y3).c1 == 0.0
    outside = far * (1 - 10 * ROUNDING)
    with pytest.raises(PiModelError, match="net edge: C1 .* is negative"):
        pi_model(outside, y2, y3, net="edge")


@pytest.mark.parametrize("y2, y3, message", [
    (4e-25, 1e-36, "R would not be positive"),
    (-4e-25, -1e-36, "C2 would not be positive"),
    (0.0, 1e-36, "R would not be positive"),
    (-4e-25, 0.0, "C2 would not be positive"),
    (math.nan, 1e-36, "not finite"),
])
def test_moments_that_give_no_passive_pi_fail(y2, y3, message):
    with pytest.raises(PiModelError, match=f"net bad: .*{message}"):
        pi_model(100 * FEMTO, y2, y3, net="bad")


def test_two_branch_tree_by_hand():
    # Driver d (10 fF), 100 ohm to a (20 fF), then 200 ohm to b (30 fF) and 300 ohm to c (40 fF)
    tree = build("fork", "d", 10 * FEMTO, [("a", "d", 100.0, 20 * FEMTO), ("b", "a", 200.0, 30 * FEMTO),
                                           ("c", "a", 300.0, 40 * FEMTO)], ["b", "c"])

    # Work in fF, ohm and their products, so fF^2 ohm is 1e-30 F^2 ohm = 1e-30 F s
    # Branch b: b1 = 30, b2 = -200 * 30^2 = -180000, b3 = 200^2 * 30^3 = 1.08e9
    # Branch c: b1 = 40, b2 = -300 * 40^2 = -480000, b3 = 300^2 * 40^3 = 5.76e9
    # Node a: a1 = 20 + 30 + 40 = 90, a2 = -660000, a3 = 6.84e9
    # Through 100 ohm: b1 = 90, b2 = -660000 - 100 * 90^2 = -1470000,
    # b3 = 6.84e9 - 2 * 100 * 90 * (-660000) + 100^2 * 90^3 = 6.84e9 + 1.188e10 + 7.29e9 = 2.601e10
    # Driver: y1 = 10 + 90 = 100 fF, y2 = -1470000 fF^2 ohm, y3 = 2.601e10 fF^3 ohm^2
    by_hand = (100 * FEMTO, -1470000 * FEMTO ** 2, 2.601e10 * FEMTO ** 3)
    computed = moments(tree)
    print(f"\nfork: y1 {computed[0]:.6g}, y2 {computed[1]:.6g}, y3 {computed[2]:.6g}; by hand {by_hand}")
    for value, expected in zip(computed, by_hand):
        assert value == approx(expected, rel=1e-12)


def two_node_line() -> Tree:
    # Driver d (5 fF), 1 kohm to n1 (20 fF), 2 kohm to n2 (30 fF)
    return build("pair", "d", 5 * FEMTO, [("n1", "d", 1000.0, 20 * FEMTO), ("n2", "n1", 2000.0, 30 * FEMTO)],
                 ["n1", "n2"])


def test_elmore_of_two_node_line_by_hand():
    # T(n1) = 1000 * (20 + 30) fF = 50 ps; T(n2) = 50 ps + 2000 * 30 fF = 110 ps
    delays = elmore(two_node_line())
    print(f"\nElmore: n1 {delays['n1'] / PICO:.6g} ps, n2 {delays['n2'] / PICO:.6g} ps")
    assert delays == {"n1": approx(50 * PICO, rel=1e-12), "n2": approx(110 * PICO, rel=1e-12)}


def test_second_moment_of_two_node_line_by_hand():
    # Sum of C T below n2: 30 fF * 110 ps = 3.3e-24; below n1: 20 fF * 50 ps + 3.3e-24 = 4.3e-24
    # m2(n1) = 1000 * 4.3e-24 = 4.3e-21 s^2; m2(n2) = 4.3e-21 + 2000 * 3.3e-24 = 1.09e-20 s^2
    second = second_moments(two_node_line())
    print(f"\nsecond moment: n1 {second['n1']:.6g} s^2, n2 {second['n2']:.6g} s^2")
    assert second == {"n1": approx(4.3e-21, rel=1e-12), "n2": approx(1.09e-20, rel=1e-12)}


def test_second_moment_of_one_resistor_is_rc_squared():
    tree = build("rc", "d", 0.0, [("s", "d", 1000.0, 100 * FEMTO)], ["s"])
    assert second_moments(tree) == {"s": approx((100 * PICO) ** 2, rel=1e-12)}


def test_sink_off_the_tree_fails():
    tree = build("stray", "d", 0.0, [("s", "d", 1000.0, 100 * FEMTO)], ["s", "t"])
    with pytest.raises(PiModelError, match="net stray: sink t is not on the tree"):
        elmore(tree)
