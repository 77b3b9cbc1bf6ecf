"""Tests of the deck writer that loads a cell output with the whole network of a SPEF net."""

import math
import os
import re
import shutil
import subprocess
from functools import partial
from pathlib import Path

import pytest

from impedance_audit.interconnect.netdeck import network_deck, spice_names
from impedance_audit.interconnect.spef import Connection, Net, SpefError, read_spef
from impedance_audit.kit import simulation_environment

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

FEMTO = 1e-15
PICO = 1e-12

SPEF_FILE = Path(__file__).resolve().parent / "cases" / "spef" / "two_resistors.spef"

# Pin capacitance of sink1:A, added at the sink
SINK_PIN = 2 * FEMTO

# Step source behind a resistor much larger than the wire, so one pole dominates
SOURCE_RESISTANCE = 2000.0

# Share by which the 50 % time may differ from ln 2 times the Elmore delay
STEP_TOLERANCE = 0.03

WRITTEN = """\
* net two_resistors driven from driver:Y
r_two_resistors_1 y wire_two_resistors_1 100
r_two_resistors_2 wire_two_resistors_1 wire_sink1_a 150
c_two_resistors_1 y 0 4e-15
c_two_resistors_2 wire_sink1_a 0 1e-14
c_two_resistors_3 wire_two_resistors_1 0 1.6e-14
"""

STEP_DECK = """\
* Step through a source resistor into net two_resistors
vstep in 0 pulse(0 1 10p 0.1p 0.1p 1u 2u)
rsource in y {resistance}
{network}.control
tran 0.01p 400p 0 0.05p
meas tran t50 trig v(in) val=0.5 rise=1 targ v({probe}) val=0.5 rise=1
echo result t50 $&t50
quit
.endc
.end
"""


def two_resistors() -> Net:
    """The net of tests/cases/spef/two_resistors.spef, read afresh."""
    spef = read_spef(SPEF_FILE)
    assert [net.name for net in spef.nets] == ["two_resistors"]
    return spef.nets[0]


def test_hand_written_file_reads_as_written():
    net = two_resistors()
    print(f"\nread {SPEF_FILE.name}: {len(net.resistors)} resistors, {len(net.grounded)} grounded and "
          f"{len(net.coupled)} coupling capacitors, total {net.total / FEMTO:.6g} fF")
    assert net.total == approx(28 * FEMTO, rel=1e-12)
    assert net.connections == [Connection("driver:Y", "I", "O", "sg13g2_buf_1"),
                               Connection("sink1:A", "I", "I", "sg13g2_buf_1")]
    assert net.grounded == [("driver:Y", approx(4 * FEMTO, rel=1e-12)),
                            ("two_resistors:1", approx(10 * FEMTO, rel=1e-12)),
                            ("sink1:A", approx(8 * FEMTO, rel=1e-12))]
    assert net.coupled == [("two_resistors:1", "victim:1", approx(6 * FEMTO, rel=1e-12))]
    assert net.resistors == [("driver:Y", "two_resistors:1", 100.0), ("two_resistors:1", "sink1:A", 150.0)]


def test_deck_of_two_resistors_line_by_line():
    deck = network_deck(two_resistors(), {"sink1:A": SINK_PIN}, "y")
    print("\n" + deck.text)
    written = WRITTEN.splitlines()
    assert len(deck.lines) == len(written)
    for number, (line, expected) in enumerate(zip(deck.lines, written), start=1):
        assert line == expected, f"line {number}"
    assert deck.nodes == {"driver:Y": "y", "sink1:A": "wire_sink1_a", "two_resistors:1": "wire_two_resistors_1"}
    assert deck.probes == {"sink1:A": "wire_sink1_a"}


def test_step_through_source_resistor_matches_elmore(tmp_path):
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH; the step check cannot run")
    deck = network_deck(two_resistors(), {"sink1:A": SINK_PIN}, "y")
    text = STEP_DECK.format(resistance=SOURCE_RESISTANCE, network=deck.text, probe=deck.probes["sink1:A"])
    (tmp_path / "step.sp").write_text(text)
    environment = {**os.environ, **simulation_environment()}
    result = subprocess.run([executable, "-b", "step.sp"], cwd=tmp_path, env=environment, capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}:\n{result.stderr[-2000:]}")
    found = re.search(r"^result t50 (\S+)\s*$", result.stdout, re.MULTILINE)
    if found is None:
        pytest.fail(f"ngspice printed no 50 % time:\n{result.stdout[-2000:]}")
    measured = float(found.group(1))

    # Elmore delay by hand, the source resistor included
    # 2000 ohm * 30 fF = 60 ps, 100 ohm * (16 + 10) fF = 2.6 ps, 150 ohm * 10 fF = 1.5 ps, so 64.1 ps
    elmore = 64.1 * PICO
    expected = math.log(2) * elmore
    print(f"\n50 % time at sink1:A {measured / PICO:.4g} ps against ln 2 x Elmore {expected / PICO:.4g} ps "
          f"({measured / expected - 1:+.2%})")
    assert measured == approx(expected, rel=STEP_TOLERANCE)


def test_coupling_listed_from_the_other_net_lands_on_this_net():
    net = two_resistors()
    net.coupled = [("victim:1", "two_resistors:1", 6 * FEMTO)]
    deck = network_deck(net, {"sink1:A": SINK_PIN}, "y")
    assert "c_two_resistors_3 wire_two_resistors_1 0 1.6e-14" in deck.lines
    assert "victim:1" not in deck.nodes


def test_net_with_no_resistor_is_lumped_on_the_output():
    net = Net("lumped", 12 * FEMTO, [Connection("driver:Y", "I", "O"), Connection("sink1:A", "I", "I")],
              grounded=[("driver:Y", 5 * FEMTO), ("sink1:A", 7 * FEMTO)])
    deck = network_deck(net, {"sink1:A": SINK_PIN}, "out")
    assert deck.lines == ("* net lumped driven from driver:Y", "c_lumped_1 out 0 1.4e-14")
    assert deck.probes == {"sink1:A": "out"}


def test_names_that_fold_together_stay_apart():
    names = spice_names(["n:A", "n:a", "n/a", "driver:Y"], {"driver:Y": "y"})
    print(f"\n{names}")
    assert names == {"driver:Y": "y", "n:A": "wire_n_a", "n:a": "wire_n_a_2", "n/a": "wire_n_a_3"}


@pytest.mark.parametrize("change, message", [
    (lambda net: net.grounded.append(("sink1:A", -1e-18)), r"capacitor at sink1:A is -1e-18"),
    (lambda net: net.coupled.append(("two_resistors:1", "victim:2", math.nan)), r"coupling capacitor .* is nan"),
    (lambda net: net.resistors.__setitem__(1, ("two_resistors:1", "sink1:A", 0.0)), r"resistor .* is 0.0"),
    (lambda net: net.resistors.pop(), r"no resistor path from driver driver:Y to sink1:A"),
    (lambda net: net.coupled.append(("other:1", "victim:2", 1e-15)),
     r"coupling capacitor other:1 to victim:2 touches no node"),
    (lambda net: net.connections.append(Connection("driver2:Y", "I", "O")), r"needs one driver, has 2"),
])
def test_bad_net_fails_naming_it(change, message):
    net = two_resistors()
    change(net)
    with pytest.raises(SpefError, match=f"net two_resistors: {message}"):
        network_deck(net, {"sink1:A": SINK_PIN}, "y")


def test_zero_capacitance_writes_no_element():
    net = two_resistors()
    net.grounded = [("driver:Y", 0.0), *net.grounded[1:]]
    deck = network_deck(net, {"sink1:A": SINK_PIN}, "y")
    assert [line.split()[1] for line in deck.lines if line.startswith("c_")] == ["wire_sink1_a",
                                                                                   "wire_two_resistors_1"]


def test_pin_capacitance_of_no_sink_fails():
    with pytest.raises(SpefError, match="pin capacitance given for sink9:A, which is no sink"):
        network_deck(two_resistors(), {"sink9:A": SINK_PIN}, "y")


@pytest.mark.parametrize("output", ["0", "a:b", ""])
def test_output_that_is_no_plain_node_fails(output):
    with pytest.raises(SpefError, match="is no plain SPICE node name"):
        network_deck(two_resistors(), {}, output)
