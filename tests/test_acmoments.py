"""Admittance moments from an ngspice AC run against the bottom-up moments of pimodel."""

from functools import partial
from pathlib import Path

import numpy as np
import pytest

from impedance_audit.interconnect import acmoments
from impedance_audit.interconnect.acmoments import (FIT_LIMIT, LUMPED_TIME, AcMomentError, ac_moments, fit_moments,
                                                    time_scale)
from impedance_audit.interconnect.pimodel import PiModelError, moments, pi_model
from impedance_audit.interconnect.spef import Connection, Net, Tree, read_spef, tree_of

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

FEMTO = 1e-15

NETS = Path(__file__).resolve().parent / "cases" / "nets"

# Share by which each AC moment may differ from the bottom-up one
AGREEMENT = 0.01


def named_tree(name: str) -> Tree:
    """The wire-only tree of a named test net, read from its SPEF file."""
    spef = read_spef(NETS / f"{name}.spef")
    assert [net.name for net in spef.nets] == [name]
    return tree_of(spef.nets[0])


@pytest.mark.parametrize("name", ["pi_single", "m2_line_2mm", "tree_8sinks"])
def test_ac_moments_agree_with_bottom_up(name, tmp_path):
    tree = named_tree(name)
    by_tree = moments(tree)
    by_ac = ac_moments(tree, tmp_path)
    pi_tree = pi_model(*by_tree, net=name)
    pi_ac = pi_model(*by_ac, net=name)
    print(f"\n{name}: {len(tree.parent)} resistors, {len(tree.sinks)} sinks, frequencies from "
          f"{time_scale(tree) * 1e12:.4g} ps")
    for way, (y1, y2, y3), model in (("bottom-up", by_tree, pi_tree), ("ngspice AC", by_ac, pi_ac)):
        print(f"  {way:10s}: y1 {y1:.6e} F, y2 {y2:.6e} F s, y3 {y3:.6e} F s^2; C1 {model.c1 / FEMTO:.5f} fF, "
              f"R {model.r:.4f} ohm, C2 {model.c2 / FEMTO:.5f} fF")
    print("  differences: " + ", ".join(f"y{number} {ac / exact - 1:+.2e}"
                                         for number, (ac, exact) in enumerate(zip(by_ac, by_tree), start=1)))
    for ac, exact in zip(by_ac, by_tree):
        assert ac == approx(exact, rel=AGREEMENT)


def test_net_with_no_resistor_gives_y1_alone(tmp_path):
    net = Net("lumped", 30 * FEMTO, [Connection("driver:Y", "I", "O"), Connection("sink1:A", "I", "I")],
              grounded=[("driver:Y", 10 * FEMTO), ("sink1:A", 20 * FEMTO)])
    tree = tree_of(net)
    assert time_scale(tree) == LUMPED_TIME
    y1, y2, y3 = ac_moments(tree, tmp_path)
    print(f"\nlumped: y1 {y1:.6e}, y2 {y2:.3e}, y3 {y3:.3e}")
    assert y1 == approx(30 * FEMTO, rel=1e-6)

    # Hold y2 and y3 to rounding of y1 at the time scale
    assert abs(y2) < 1e-6 * y1 * LUMPED_TIME
    assert abs(y3) < 1e-6 * y1 * LUMPED_TIME ** 2


def test_frequencies_follow_the_longest_elmore_delay():
    # Single pi of 500 ohm into 250 fF: the Elmore delay to the far end is 125 ps
    tree = Tree("pi", "d", {"s": ("d", 500.0)}, {"d": ["s"], "s": []}, {"d": 50 * FEMTO, "s": 250 * FEMTO}, 0.0,
                ["s"])
    assert time_scale(tree) == approx(125e-12, rel=1e-12)


def test_bad_element_fails_before_the_run(tmp_path):
    tree = Tree("broken", "d", {"s": ("d", -5.0)}, {"d": ["s"], "s": []}, {"d": 0.0, "s": FEMTO}, 0.0, ["s"])
    with pytest.raises(PiModelError, match="net broken: resistance from d to s"):
        ac_moments(tree, tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(acmoments.shutil, "which", lambda name: None)
    with pytest.raises(AcMomentError, match="ngspice is not on PATH"):
        ac_moments(named_tree("pi_single"), tmp_path)


def pi_admittance(omega: np.ndarray, near: float, resistance: float, far: float) -> np.ndarray:
    """Exact admittance of a pi model."""
    s = 1j * omega
    return s * near + s * far / (1 + s * resistance * far)


def test_fit_of_exact_pi_admittance_gives_its_moments():
    near, resistance, far = 20 * FEMTO, 1000.0, 80 * FEMTO
    scale = resistance * far
    omega = np.geomspace(0.01, 0.3, 30) / scale
    y1, y2, y3 = fit_moments("exact", omega, pi_admittance(omega, near, resistance, far), scale)
    assert (y1, y2, y3) == (approx(near + far, rel=1e-8), approx(-resistance * far ** 2, rel=1e-7),
                            approx(resistance ** 2 * far ** 3, rel=1e-4))


def test_fit_past_its_limit_fails():
    # Noise ten times the limit cannot be fitted by the moment series
    near, resistance, far = 20 * FEMTO, 1000.0, 80 * FEMTO
    scale = resistance * far
    omega = np.geomspace(0.01, 0.3, 30) / scale
    noise = 1 + 10 * FIT_LIMIT * np.random.default_rng(3).choice([-1.0, 1.0], omega.size)
    with pytest.raises(AcMomentError, match="net noisy: the moment series misses the AC admittance"):
        fit_moments("noisy", omega, pi_admittance(omega, near, resistance, far) * noise, scale)


def test_network_drawing_no_current_fails():
    omega = np.geomspace(1e6, 1e8, 10)
    with pytest.raises(AcMomentError, match="net empty: the network draws no AC current"):
        fit_moments("empty", omega, np.zeros(omega.size, dtype=complex), 1e-9)


def test_pi_of_the_named_line_is_the_uniform_line(tmp_path):
    # Sum the 2 mm Metal2 line's wire; its moments tend to C/6, 12R/25 and 5C/6 as its sections grow
    tree = named_tree("m2_line_2mm")
    capacitance = sum(tree.capacitance.values())
    resistance = sum(value for _, value in tree.parent.values())
    reduced = acmoments.ac_pi(tree, tmp_path)
    expected = (capacitance / 6, 12 * resistance / 25, 5 * capacitance / 6)
    print(f"\nline {resistance:.1f} ohm, {capacitance / FEMTO:.3f} fF in {len(tree.parent)} sections: "
          f"C1 {reduced.near / FEMTO:.4f} fF, R {reduced.resistance:.2f} ohm, C2 {reduced.far / FEMTO:.4f} fF "
          f"against {expected[0] / FEMTO:.4f}, {expected[1]:.2f}, {expected[2] / FEMTO:.4f}")
    for value, hand in zip((reduced.near, reduced.resistance, reduced.far), expected):
        assert value == approx(hand, rel=0.01)


def test_pi_of_moments_of_a_single_pi_by_hand():
    near, resistance, far = 20 * FEMTO, 1000.0, 80 * FEMTO
    reduced = acmoments.pi_of_moments("hand", near + far, -resistance * far ** 2, resistance ** 2 * far ** 3)
    print(f"\n{reduced}")
    assert (reduced.near, reduced.resistance, reduced.far) == (approx(near, rel=1e-12), approx(resistance, rel=1e-12),
                                                                approx(far, rel=1e-12))


def test_pi_of_moments_does_not_use_the_pi_model_of_the_prediction(monkeypatch, tmp_path):
    # Break the project's own reduction; the reference pi must not move
    from impedance_audit.interconnect import pimodel

    def broken(*arguments, **keywords):
        raise AssertionError("pimodel.pi_model was called")

    monkeypatch.setattr(pimodel, "pi_model", broken)
    tree = named_tree("pi_single")
    reduced = acmoments.ac_pi(tree, tmp_path)
    print(f"\npi_single from AC: {reduced}")
    assert reduced.near == approx(8.45605 * FEMTO, rel=1e-3) and reduced.far == approx(8.45605 * FEMTO, rel=1e-3)


@pytest.mark.parametrize("moments, message", [
    ((100 * FEMTO, 1e-24, 1e-35), "need the signs"),
    ((100 * FEMTO, -1e-24, -1e-35), "need the signs"),
    ((-100 * FEMTO, -1e-24, 1e-35), "need the signs"),
    ((100 * FEMTO, -1e-24, float("nan")), "not finite"),
    ((10 * FEMTO, -1000.0 * (80 * FEMTO) ** 2, 1000.0 ** 2 * (80 * FEMTO) ** 3), "near capacitance .* is negative"),
], ids=["y2 positive", "y3 negative", "y1 negative", "y3 not finite", "near below zero"])
def test_moments_that_give_no_passive_pi_fail(moments, message):
    with pytest.raises(AcMomentError, match=message):
        acmoments.pi_of_moments("bad", *moments)
