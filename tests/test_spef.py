"""Tests of the SPEF reader, with RC trees of the nets it reads and a file that OpenROAD writes."""

import math
import re
import shutil
import subprocess
from functools import partial
from pathlib import Path

import pytest

from impedance_audit import kit as kit_module
from impedance_audit.interconnect.spef import (Connection, Net, Spef, SpefError, driver_of, read_spef, tree_of,
                                               write_spef)

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spef"
LIBERTY = ROOT / "lib" / "sg13g2_impedance_tt.lib"

FEMTO = 1e-15

# The writer keeps six significant digits
WRITTEN = 1e-5


def case(name: str) -> Path:
    return CASES / f"{name}.spef"


def only_net(name: str) -> Net:
    spef = read_spef(case(name))
    assert len(spef.nets) == 1
    return spef.nets[0]


def assert_same_net(read: Net, expected: Net, rel: float) -> None:
    assert read.name == expected.name
    assert read.total == approx(expected.total, rel=rel)
    assert read.connections == expected.connections
    for got, want in ((read.grounded, expected.grounded), (read.coupled, expected.coupled),
                      (read.resistors, expected.resistors)):
        assert [entry[:-1] for entry in got] == [entry[:-1] for entry in want]
        assert [entry[-1] for entry in got] == approx([entry[-1] for entry in want], rel=rel)


def test_round_trip_through_the_writer(tmp_path):
    # Build two nets with awkward values, a port driver and coupling
    line = Net("line", 41.234567e-15,
               [Connection("driver:X", "I", "O", "sg13g2_buf_8"), Connection("sink1:A", "I", "I", "sg13g2_buf_8"),
                Connection("sink2:B", "I", "I", None)],
               [("driver:X", 1.234567e-15), ("line:1", 20.5e-15), ("sink1:A", 3.3333333e-15),
                ("sink2:B", 0.0)],
               [("line:1", "other:4", 16.1666667e-15)],
               [("driver:X", "line:1", 123.456789), ("line:1", "sink1:A", 1234.5678),
                ("line:1", "sink2:B", 0.0123456789)])
    port = Net("in", 2e-15, [Connection("in", "P", "I"), Connection("sink1:B", "I", "I", "sg13g2_nor3_2")],
               [("in", 2e-15)], [], [])
    written = Spef("round_trip", [line, port], ["Two nets for the round trip", ""])
    path = write_spef(written, tmp_path / "round_trip.spef")

    # Read back within the written precision
    read = read_spef(path)
    print(f"read {len(read.nets)} nets of {read.design} back from {path.name}")
    assert read.design == written.design
    assert read.comments == written.comments
    assert len(read.nets) == 2
    for got, want in zip(read.nets, written.nets):
        assert_same_net(got, want, WRITTEN)


def test_femtofarads_and_kilohms_read_as_picofarads_and_ohms():
    scaled = only_net("name_map_ff_kohm")
    plain = only_net("plain_pf_ohm")
    print(f"trunk: total {scaled.total / FEMTO:.6g} fF from fF and kohm, {plain.total / FEMTO:.6g} fF from pF "
          f"and ohm")
    assert_same_net(scaled, plain, 1e-12)

    # Check values by hand: 12 fF at trunk:1, 0.5 kohm from trunk:1 to trunk:2
    assert dict(scaled.grounded)["trunk:1"] == approx(12 * FEMTO, rel=1e-12)
    assert scaled.resistors[1] == ("trunk:1", "trunk:2", approx(500.0, rel=1e-12))
    assert scaled.total == approx(28.75 * FEMTO, rel=1e-12)


def test_name_map_indexes_become_names():
    spef = read_spef(case("name_map_ff_kohm"))
    net = spef.nets[0]
    print(f"name map read: net {net.name}, nodes {sorted({node for node, _ in net.grounded})}")
    assert spef.design == "two_cells"
    assert net.name == "trunk"
    assert [connection.node for connection in net.connections] == ["driver:X", "sink1:A"]
    assert [node for node, _ in net.grounded] == ["driver:X", "sink1:A", "trunk:1", "trunk:2", "trunk:3"]
    assert net.resistors[0][:2] == ("driver:X", "trunk:1")

    # Keep the header comments, not the one inside the net
    assert spef.comments == ["Net trunk of two_cells.v, with a stub at trunk:3",
                             "Capacitance in fF, resistance in kohm"]


def test_port_driver_with_every_connection_attribute():
    net = only_net("port_driven")
    print(f"net {net.name}: driver {driver_of(net).node}, connections {net.connections}")
    assert net.connections == [Connection("in", "P", "I", None), Connection("sink1:A", "I", "I", "sg13g2_buf_8")]
    assert driver_of(net).node == "in"

    # Drop the comment after the first capacitor, keep its value
    assert net.grounded[0] == ("in", approx(3 * FEMTO, rel=1e-12))
    tree = tree_of(net)
    assert tree.parent["sink1:A"] == ("in:1", 40.0)


def test_coupling_capacitor_is_grounded_at_full_value_and_counted():
    net = only_net("coupling")

    # Put this net's node first, whichever way round the file writes it
    assert net.coupled == [("victim:1", "aggressor:2", approx(6 * FEMTO, rel=1e-12)),
                           ("sink1:A", "aggressor:1", approx(2 * FEMTO, rel=1e-12))]
    tree = tree_of(net)
    print(f"victim: coupled {tree.coupled / FEMTO:.6g} fF, victim:1 {tree.capacitance['victim:1'] / FEMTO:.6g} fF, "
          f"sink1:A {tree.capacitance['sink1:A'] / FEMTO:.6g} fF")
    assert tree.coupled == approx(8 * FEMTO, rel=1e-12)
    assert tree.capacitance["victim:1"] == approx((10 + 6) * FEMTO, rel=1e-12)
    assert tree.capacitance["sink1:A"] == approx((2 + 2) * FEMTO, rel=1e-12)
    assert sum(tree.capacitance.values()) == approx(net.total, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("loop", "a loop closes at loop:1"),
    ("unreached_node", "unreached_node:7 not reached"),
    ("two_drivers", "needs one driver, has 2 (driver:X, driver2:X)"),
    ("no_driver", "needs one driver, has 0"),
    ("negative_resistor", "resistor negative_resistor:1 to sink1:A is -100.0"),
    ("zero_resistor", "resistor zero_resistor:1 to sink1:A is 0.0"),
    ("negative_capacitor", "capacitor at negative_capacitor:1 is -5e-16"),
])
def test_tree_errors_name_the_net(name, message):
    net = only_net(name)
    with pytest.raises(SpefError) as error:
        tree_of(net)
    print(f"{name}: {error.value}")
    assert str(error.value).startswith(f"net {name}: ")
    assert message in str(error.value)


@pytest.mark.parametrize("value", [math.inf, -math.inf, math.nan])
def test_non_finite_resistor_is_an_error(value):
    net = only_net("zero_resistor")
    net.resistors[1] = (*net.resistors[1][:2], value)
    print(f"resistor of {value} ohm from zero_resistor:1 to sink1:A")
    with pytest.raises(SpefError, match=r"^net zero_resistor: resistor zero_resistor:1 to sink1:A is"):
        tree_of(net)


def test_element_limits_just_inside_are_accepted():
    # Accept a resistor just above zero and a capacitor of exactly zero
    net = only_net("zero_resistor")
    net.resistors[1] = (*net.resistors[1][:2], 1e-6)
    net.grounded[1] = (net.grounded[1][0], 0.0)
    tree = tree_of(net)
    print(f"accepted: 1 uohm resistor, capacitor of {tree.capacitance['zero_resistor:1']} F at zero_resistor:1")
    assert tree.parent["sink1:A"] == ("zero_resistor:1", 1e-6)

    # Reject a capacitor just below zero
    net.grounded[1] = (net.grounded[1][0], -1e-21)
    with pytest.raises(SpefError, match=r"^net zero_resistor: capacitor at zero_resistor:1 is -1e-21"):
        tree_of(net)


def test_pin_capacitance_is_added_on_a_sink_and_refused_elsewhere():
    net = only_net("plain_pf_ohm")
    tree = tree_of(net, {"sink1:A": 7 * FEMTO})
    print(f"sink1:A with 7 fF of pin capacitance: {tree.capacitance['sink1:A'] / FEMTO:.6g} fF")
    assert tree.capacitance["sink1:A"] == approx((1.5 + 7) * FEMTO, rel=1e-12)
    for node in ("trunk:1", "driver:X"):
        with pytest.raises(SpefError, match=rf"^net trunk: pin capacitance given for {node}, which is no sink"):
            tree_of(net, {node: 7 * FEMTO})


@pytest.mark.parametrize("name, line, message", [
    ("garbled_line", 27, "garbled line: a resistor is ID NODE OTHER VALUE: 1 driver:X sink1:A"),
    ("truncated", 27, "truncated file: end of file inside net truncated"),
    ("missing_end", 29, "net missing_end (line 16) has no *END before this *D_NET"),
    ("no_c_unit", 15, "unit-less file: no *C_UNIT before the first net"),
    ("no_r_unit", 15, "unit-less file: no *R_UNIT before the first net"),
    ("not_a_number", 27, "resistance '1OO' is not a number"),
    ("keyword_out_of_place", 24, "keyword out of place: *CAP after *RES in net keyword_out_of_place"),
    ("unknown_name_index", 27, "*9 is not in the name map"),
])
def test_bad_files_fail_with_file_and_line(name, line, message):
    path = case(name)
    with pytest.raises(SpefError) as error:
        read_spef(path)
    print(f"{name}: {error.value}")
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert message in str(error.value)


def test_missing_empty_and_foreign_files_fail(tmp_path):
    print("reading a missing file, an empty file and a Verilog netlist as SPEF")
    missing = tmp_path / "missing.spef"
    with pytest.raises(SpefError, match=rf"^{re.escape(str(missing))}:0: cannot read the file"):
        read_spef(missing)
    empty = tmp_path / "empty.spef"
    empty.write_text("")
    with pytest.raises(SpefError, match=rf"^{re.escape(str(empty))}:0: no \*SPEF header"):
        read_spef(empty)
    verilog = CASES / "two_cells.v"
    with pytest.raises(SpefError, match=rf"^{re.escape(str(verilog))}:2: the file must begin with \*SPEF"):
        read_spef(verilog)


def path_signature(net: Net) -> list[tuple[tuple[str, ...], float]]:
    """Each node's capacitance, keyed by the resistances on its path from the driver, so internal names drop out."""
    tree = tree_of(net)
    rows = []
    for node in tree.preorder():
        resistances = []
        walk = node
        while walk in tree.parent:
            walk, resistance = tree.parent[walk]
            resistances.insert(0, f"{resistance:.6g}")
        name = node if node == tree.root or node in tree.sinks else "internal"
        rows.append(((name, *resistances), tree.capacitance[node]))
    return sorted(rows)


def test_spef_written_by_openroad_reads_back(tmp_path):
    # Write with OpenROAD, because OpenSTA 3.1.0 has no write_spef command
    executable = shutil.which("openroad")
    if executable is None:
        pytest.fail("openroad is not on PATH; the check on a SPEF file OpenROAD writes cannot run")
    lef = kit_module.open_kit().stdcell_dir / "lef"
    source = case("name_map_ff_kohm")
    script = tmp_path / "write_spef.tcl"
    script.write_text(f"""read_lef {lef / 'sg13g2_tech.lef'}
read_lef {lef / 'sg13g2_stdcell.lef'}
read_liberty {LIBERTY}
read_verilog {CASES / 'two_cells.v'}
link_design two_cells
rcx::read_spef {source}
write_spef plain.spef
write_spef -coordinates coordinates.spef
""")
    result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "[ERROR" in log:
        pytest.fail(f"OpenROAD failed:\n{log[-3000:]}")
    summary = re.search(r"Have read .*", log)
    if summary is None:
        pytest.fail(f"OpenROAD did not report reading {source.name}:\n{log[-3000:]}")
    print(summary.group(0))

    # Compare each node's capacitance along each resistor path
    expected = read_spef(source).nets[0]
    for name in ("plain", "coordinates"):
        written = read_spef(tmp_path / f"{name}.spef")
        print(f"{name}.spef: design {written.design}, nets {[net.name for net in written.nets]}")
        assert written.design == "two_cells"
        assert [net.name for net in written.nets] == ["trunk"]
        net = written.nets[0]
        assert net.connections == expected.connections
        assert net.total == approx(expected.total, rel=1e-6)
        assert sorted(value for *_, value in net.resistors) == approx(
            sorted(value for *_, value in expected.resistors), rel=1e-6)
        got = path_signature(net)
        want = path_signature(expected)
        assert [key for key, _ in got] == [key for key, _ in want]
        assert [value for _, value in got] == approx([value for _, value in want], rel=1e-6)
