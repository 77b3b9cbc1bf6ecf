"""Test nets: platform wire RC, the generator, the committed files and sink pin capacitance."""

import math
import os
import re
from functools import partial
from pathlib import Path

import pytest

from impedance_audit import cli
from impedance_audit import kit as kit_module
from impedance_audit.interconnect import testnets
from impedance_audit.interconnect.spef import Connection, Net, tree_of
from impedance_audit.interconnect.testnets import (CELLS, LAYERS, LENGTH_RANGE, RANDOM_DRIVERS, RANDOM_FUNCTIONS,
                                                   SINK_RANGE, NetsError, cells_of, generate, platform_rc_file,
                                                   read_layers, sections_of, sink_capacitance, write_nets)
from impedance_audit.liberty.read import LibertyError, read_cells

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

ROOT = Path(__file__).resolve().parents[1]
COMMITTED_SPEF = ROOT / "tests" / "cases" / "nets"
COMMITTED_VERILOG = ROOT / "sta" / "nets"
LIBERTY = ROOT / "lib" / "sg13g2_impedance_tt.lib"

NAMED = ("pi_single", "m2_line_2mm", "tree_8sinks")

# Relative step just past a limit
NUDGE = 1e-6

# A made-up wire RC file in the platform's form
MADE_UP_RC = """\
# made-up wire RC
set_layer_rc -layer Metal1 -resistance 9E-03 -capacitance 1e-10
set_layer_rc -layer Metal2 -resistance 2E-03 -capacitance 1E-04
set_layer_rc -layer Metal3 -resistance 1E-03 -capacitance 2E-04
set_layer_rc -layer Metal4 -resistance 5E-04 -capacitance 3E-04
set_layer_rc -via Via1 -resistance 2.0E-3
"""


@pytest.fixture(scope="module")
def layers():
    return read_layers(platform_rc_file())


@pytest.fixture(scope="module")
def nets(layers):
    made = {generated.name: generated for generated in generate(layers)}
    for generated in made.values():
        print(generated.summary())
    return made


def texts(folder: Path) -> dict[str, str]:
    return {path.name: path.read_text() for path in sorted(folder.iterdir())}


def test_platform_layers(layers):
    for rc in layers.values():
        print(f"{rc.layer}: {rc.ohms_per_micron:.6g} ohm/um, {rc.farads_per_micron / 1e-15:.6g} fF/um")
    metal2 = layers["Metal2"]
    print(f"2 mm of Metal2: {2000 * metal2.ohms_per_micron:.1f} ohm, {2000 * metal2.farads_per_micron / 1e-15:.1f} fF")
    assert 4.5e3 < 2000 * metal2.ohms_per_micron < 5.5e3
    assert 300e-15 < 2000 * metal2.farads_per_micron < 380e-15
    assert list(layers) == ["Metal2", "Metal3", "Metal4"]


def test_platform_metal2_by_hand(layers):
    # Read the Metal2 line by hand, in kohm and pF per micron
    text = platform_rc_file().read_text()
    match = re.search(r"^set_layer_rc -layer Metal2 -resistance (\S+) -capacitance (\S+)$", text, re.MULTILINE)
    assert match, "no Metal2 line in the platform file"
    assert layers["Metal2"].ohms_per_micron == approx(float(match.group(1)) * 1e3, rel=1e-12)
    assert layers["Metal2"].farads_per_micron == approx(float(match.group(2)) * 1e-12, rel=1e-12)


def test_made_up_layers(tmp_path):
    path = tmp_path / "setRC.tcl"
    path.write_text(MADE_UP_RC)
    layers = read_layers(path)
    assert layers["Metal3"].ohms_per_micron == approx(1.0, rel=1e-12)
    assert layers["Metal4"].farads_per_micron == approx(3e-16, rel=1e-12)


def test_missing_platform_file(tmp_path):
    path = tmp_path / "platforms" / "setRC.tcl"
    with pytest.raises(NetsError, match=re.escape(str(path))):
        read_layers(path)


def test_missing_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(NetsError, match="FLOW_HOME"):
        platform_rc_file()


def test_missing_layer(tmp_path):
    path = tmp_path / "setRC.tcl"
    path.write_text(MADE_UP_RC.replace("-layer Metal4", "-layer Metal5"))
    with pytest.raises(NetsError, match=f"{re.escape(str(path))}: no set_layer_rc line for Metal4"):
        read_layers(path)


@pytest.mark.parametrize("line", ["-resistance abc -capacitance 1E-04", "-resistance 2E-03 -capacitance 0",
                                  "-resistance -2E-03 -capacitance 1E-04", "-capacitance 1E-04"],
                         ids=["garbled", "zero", "negative", "missing"])
def test_garbled_layer(tmp_path, line):
    path = tmp_path / "setRC.tcl"
    path.write_text(MADE_UP_RC.replace("-resistance 2E-03 -capacitance 1E-04", line))
    with pytest.raises(NetsError, match=f"{re.escape(str(path))}:3: "):
        read_layers(path)


def test_layer_set_twice(tmp_path):
    path = tmp_path / "setRC.tcl"
    path.write_text(MADE_UP_RC + "set_layer_rc -layer Metal3 -resistance 1E-03 -capacitance 2E-04\n")
    with pytest.raises(NetsError, match="Metal3 is set twice"):
        read_layers(path)


def test_section_limit():
    assert sections_of(100.0) == 1
    assert sections_of(100.0 * (1 + NUDGE)) == 2
    assert sections_of(5.0) == 1


def test_deterministic(tmp_path):
    first = write_nets(tmp_path / "one" / "spef", tmp_path / "one" / "verilog")
    write_nets(tmp_path / "two" / "spef", tmp_path / "two" / "verilog")
    for kind in ("spef", "verilog"):
        assert texts(tmp_path / "one" / kind) == texts(tmp_path / "two" / kind)
    assert len(first) == 12


def test_command_regenerates(tmp_path, capsys):
    arguments = ["nets", "--out", str(tmp_path / "spef"), "--verilog", str(tmp_path / "verilog")]
    assert cli.main(arguments) == 0
    first = texts(tmp_path / "spef") | texts(tmp_path / "verilog")
    assert cli.main(arguments) == 0
    assert texts(tmp_path / "spef") | texts(tmp_path / "verilog") == first
    print(capsys.readouterr().out)


def test_command_without_platform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    assert cli.main(["nets", "--out", str(tmp_path / "spef"), "--verilog", str(tmp_path / "verilog")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert str(tmp_path / "flow" / "platforms" / "ihp-sg13g2" / "setRC.tcl") in error
    assert not (tmp_path / "spef").exists()


def test_committed_files_are_fresh(tmp_path):
    write_nets(tmp_path / "spef", tmp_path / "verilog")
    fresh_spef, fresh_verilog = texts(tmp_path / "spef"), texts(tmp_path / "verilog")
    assert sorted(texts(COMMITTED_SPEF)) == sorted(fresh_spef), "run `impedance-audit nets` to regenerate"
    assert sorted(texts(COMMITTED_VERILOG)) == sorted(fresh_verilog), "run `impedance-audit nets` to regenerate"
    for name, text in texts(COMMITTED_SPEF).items():
        assert text == fresh_spef[name], f"tests/cases/nets/{name} differs from a fresh generation"
    for name, text in texts(COMMITTED_VERILOG).items():
        assert text == fresh_verilog[name], f"sta/nets/{name} differs from a fresh generation"
    print(f"{len(fresh_spef)} SPEF files and {len(fresh_verilog)} sta files match a fresh generation")


def test_header_comments():
    text = (COMMITTED_SPEF / "pi_single.spef").read_text()
    assert text.startswith(f"// Generated by `impedance-audit nets` (impedance_audit/interconnect/testnets.py) "
                           f"with seed {testnets.SEED}; do not edit.\n")
    assert (COMMITTED_VERILOG / "pi_single.v").read_text().startswith("// Generated by `impedance-audit nets`")


def test_every_net_is_a_tree(nets):
    for generated in nets.values():
        tree = tree_of(generated.net, sink_capacitance(generated.net, "rise"))
        assert tree.root == f"driver:{CELLS[generated.driver][0]}"
        assert len(tree.preorder()) == generated.nodes
        assert sorted(tree.sinks) == sorted(sink.node for sink in generated.sinks)
        assert tree.coupled == 0
        print(f"{generated.name}: tree of {generated.nodes} nodes from {tree.root}")


def test_ranges(nets, layers):
    for generated in nets.values():
        rc = layers[generated.layer]
        assert LENGTH_RANGE[0] <= generated.length <= LENGTH_RANGE[1]
        assert SINK_RANGE[0] <= len(generated.sinks) <= SINK_RANGE[1]
        assert generated.layer in ("Metal2", "Metal3", "Metal4")

        # Check the totals against the length by hand
        assert generated.resistance == approx(generated.length * rc.ohms_per_micron, rel=1e-9)
        assert generated.net.total == approx(generated.length * rc.farads_per_micron, rel=1e-9)
    assert len(nets) >= 10
    assert sum(generated.single_pi for generated in nets.values()) >= 3
    assert {len(generated.sinks) for generated in nets.values()} >= {1, 8}
    assert len({generated.layer for generated in nets.values()}) == 3


def test_named_nets(nets, layers):
    single = nets["pi_single"].net
    metal2 = layers["Metal2"]
    assert single.resistors == [("driver:Y", "sink1:A", approx(100 * metal2.ohms_per_micron, rel=1e-12))]
    assert [value for _, value in single.grounded] == approx([50 * metal2.farads_per_micron] * 2, rel=1e-12)

    # Check the line: equal sections, half a section's capacitance at either end
    line = nets["m2_line_2mm"]
    assert line.driver == "sg13g2_nor3_2" and len(line.sinks) == 1
    assert len({round(value, 9) for _, _, value in line.net.resistors}) == 1
    section = 2000 / testnets.LINE_SECTIONS * metal2.farads_per_micron
    capacitance = dict(line.net.grounded)
    assert capacitance["driver:Y"] == approx(section / 2, rel=1e-9)
    assert capacitance["sink1:A"] == approx(section / 2, rel=1e-9)
    assert capacitance["m2_line_2mm:1"] == approx(section, rel=1e-9)
    assert 4.5e3 < line.resistance < 5.5e3 and 300e-15 < line.net.total < 380e-15
    assert len(nets["tree_8sinks"].sinks) == 8


def test_drivers_and_sinks(nets):
    drivers = [generated.driver for generated in nets.values()]
    assert set(drivers) == set(CELLS)
    assert max(drivers.count(cell) for cell in CELLS) - min(drivers.count(cell) for cell in CELLS) <= 1
    for generated in nets.values():
        for sink in generated.sinks:
            assert sink.pin in CELLS[sink.cell][1]
        assert [sink.instance for sink in generated.sinks] == [f"sink{number}"
                                                               for number in range(1, len(generated.sinks) + 1)]

    # Check that the strongest drivers got the largest random wires
    randoms = sorted((generated for generated in nets.values() if generated.name.startswith("random_")),
                     key=lambda generated: -generated.net.total)
    assert [generated.driver for generated in randoms] == list(RANDOM_DRIVERS)


def test_cells_match_liberty():
    cells = read_cells(LIBERTY, sorted(CELLS))
    for name, (output, inputs) in CELLS.items():
        pins = cells[name].pins
        assert pins[output].direction == "output"
        assert sorted(pin for pin, record in pins.items() if record.direction == "input") == sorted(inputs)


def test_loads_within_driver_tables(nets):
    cells = read_cells(LIBERTY, sorted(CELLS))
    for generated in nets.values():
        pins = sink_capacitance(generated.net, "rise")
        load = generated.net.total + sum(pins.values())
        limit = cells[generated.driver].pins[CELLS[generated.driver][0]].max_capacitance
        print(f"{generated.name}: {load / 1e-15:.1f} fF on {generated.driver}, limit {limit / 1e-15:.1f} fF")
        assert load <= limit


def liberty_value(cell: str, pin: str, attribute: str) -> float:
    """A pin attribute read from the Liberty text by hand, in farads."""
    text = LIBERTY.read_text()
    cell_text = text[text.index(f"cell ({cell})"):]
    pin_text = cell_text[cell_text.index(f"pin ({pin})"):]
    match = re.search(rf"^\s*{attribute} : ([0-9.eE+-]+);", pin_text, re.MULTILINE)
    assert match, f"no {attribute} on {cell} pin {pin}"
    assert re.search(r"capacitive_load_unit \(1,pf\);", text), "the Liberty's capacitance unit is not 1 pF"
    return float(match.group(1)) * 1e-12


def test_sink_capacitance_by_hand(nets):
    net = nets["pi_single"].net
    for edge in ("rise", "fall"):
        expected = liberty_value("sg13g2_nor3_2", "A", f"{edge}_capacitance")
        print(f"sg13g2_nor3_2 A {edge}: {expected / 1e-15:.4f} fF")
        assert sink_capacitance(net, edge) == {"sink1:A": approx(expected, rel=1e-12)}
    assert sink_capacitance(net, "rise")["sink1:A"] != sink_capacitance(net, "fall")["sink1:A"]


def test_sink_capacitance_of_every_sink(nets):
    net = nets["tree_8sinks"]
    values = sink_capacitance(net.net, "fall")
    for sink in net.sinks:
        assert values[sink.node] == approx(liberty_value(sink.cell, sink.pin, "fall_capacitance"), rel=1e-12)


def made_up_net(cell: str, pin: str) -> Net:
    return Net("made_up", 1e-15, [Connection("driver:Y", "I", "O", "sg13g2_nor3_2"),
                                  Connection(f"sink1:{pin}", "I", "I", cell)],
               [("driver:Y", 1e-15)], [], [("driver:Y", f"sink1:{pin}", 10.0)])


@pytest.mark.parametrize("cell, pin, message", [("sg13g2_nokit_1", "A", "no pin of a cell"),
                                                ("sg13g2_nor3_2", "D", "has no input pin"),
                                                ("sg13g2_nor3_2", "Y", "has no input pin")],
                         ids=["unknown cell", "unknown pin", "output pin"])
def test_sink_capacitance_refuses(cell, pin, message):
    with pytest.raises(NetsError, match=message):
        sink_capacitance(made_up_net(cell, pin), "rise")


def test_sink_capacitance_edge_and_file(tmp_path):
    net = made_up_net("sg13g2_nor3_2", "A")
    with pytest.raises(NetsError, match="neither rise nor fall"):
        sink_capacitance(net, "both")
    with pytest.raises(NetsError, match=re.escape(str(tmp_path / "none.lib"))):
        sink_capacitance(net, "rise", tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (garbled) { cell (sg13g2_nor3_2) { pin (A) { direction : input\n")
    with pytest.raises(LibertyError, match=re.escape(str(garbled))):
        sink_capacitance(net, "rise", garbled)


def test_pin_capacitance_falls_back(tmp_path):
    # Keep only the single capacitance of pin A; Liberty then uses it for both edges
    text = LIBERTY.read_text()
    start = text.index("cell (sg13g2_nor3_2)")
    pin = text.index("pin (A)", start)
    end = text.index("}", pin)
    block = re.sub(r"\n\s*(rise|fall)_capacitance(_range)? *[:(][^\n]*", "", text[pin:end])
    edited = tmp_path / "edited.lib"
    edited.write_text(text[:pin] + block + text[end:])
    expected = liberty_value("sg13g2_nor3_2", "A", "capacitance")
    values = sink_capacitance(made_up_net("sg13g2_nor3_2", "A"), "fall", edited)
    assert values == {"sink1:A": approx(expected, rel=1e-12)}
    assert not math.isclose(expected, liberty_value("sg13g2_nor3_2", "A", "fall_capacitance"))


# Second kit: the sky130A nets, made by the same seed and plan on the kit's own layers and cells
SKY130 = kit_module.kit_record("sky130A")
SKY130_JOB = ROOT / "impedance_audit" / "jobs" / "sky130hd.toml"
SKY130_SPEF = ROOT / "tests" / "cases" / "nets_sky130hd"
SKY130_VERILOG = ROOT / "sta" / "nets_sky130hd"


@pytest.fixture(scope="module")
def sky130_layers():
    return read_layers(platform_rc_file(SKY130), SKY130.routing_layers)


@pytest.fixture(scope="module")
def sky130_nets(sky130_layers):
    made = {generated.name: generated for generated in generate(sky130_layers, SKY130)}
    for generated in made.values():
        print(generated.summary())
    return made


def shipped_sky130_liberty() -> Path:
    return kit_module.corner(kit_module.open_kit(name=SKY130.name), "tt").liberty


def test_sky130_layers_by_hand(sky130_layers):
    # Read the met2 line by hand, capacitance first in this platform, in kohm and pF per micron
    path = platform_rc_file(SKY130)
    assert path == Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "setRC.tcl"
    match = re.search(r"^set_layer_rc -layer met2 -capacitance (\S+) -resistance (\S+)$", path.read_text(),
                      re.MULTILINE)
    assert match, "no met2 line in the platform file"
    assert list(sky130_layers) == ["met2", "met3", "met4"]
    assert sky130_layers["met2"].farads_per_micron == approx(float(match.group(1)) * 1e-12, rel=1e-12)
    assert sky130_layers["met2"].ohms_per_micron == approx(float(match.group(2)) * 1e3, rel=1e-12)
    print(f"met2: {sky130_layers['met2']}")


def test_sky130_nets_follow_the_default_plan(nets, sky130_nets, sky130_layers):
    # Check that both kits share names, lengths, sink counts, pins and the place of each layer in the stack
    assert list(sky130_nets) == list(nets)
    for name, generated in sky130_nets.items():
        other = nets[name]
        assert generated.length == other.length and generated.single_pi == other.single_pi
        assert [(sink.instance, sink.pin) for sink in generated.sinks] == \
            [(sink.instance, sink.pin) for sink in other.sinks]
        assert SKY130.routing_layers.index(generated.layer) == LAYERS.index(other.layer)
        assert generated.driver.startswith(SKY130.cell_prefix)
        assert all(sink.cell.startswith(SKY130.cell_prefix) for sink in generated.sinks)

        # Check the totals against the length by hand
        rc = sky130_layers[generated.layer]
        assert generated.resistance == approx(generated.length * rc.ohms_per_micron, rel=1e-9)
        assert generated.net.total == approx(generated.length * rc.farads_per_micron, rel=1e-9)

    # Check the named nets by function and the ranking of the random drivers
    line = sky130_nets["m2_line_2mm"]
    assert (line.driver, line.layer, line.arc) == ("sky130_fd_sc_hd__nor3_2", "met2", ("A", "Y"))
    assert sky130_nets["tree_8sinks"].layer == "met3"
    randoms = sorted((generated for generated in sky130_nets.values() if generated.name.startswith("random_")),
                     key=lambda generated: -generated.net.total)
    assert [SKY130.function_of(generated.driver) for generated in randoms] == list(RANDOM_FUNCTIONS)


def test_sky130_cells_match_the_shipped_liberty():
    cells = read_cells(shipped_sky130_liberty(), sorted(cells_of(SKY130)))
    for name, (output, inputs) in cells_of(SKY130).items():
        pins = cells[name].pins
        assert pins[output].direction == "output"
        assert sorted(pin for pin, record in pins.items() if record.direction == "input") == sorted(inputs)
        print(f"{name}: {output} from {', '.join(inputs)}")


def test_sky130_committed_files_are_fresh(tmp_path):
    write_nets(tmp_path / "spef", tmp_path / "verilog", record=SKY130)
    fresh_spef, fresh_verilog = texts(tmp_path / "spef"), texts(tmp_path / "verilog")
    regenerate = "run `impedance-audit nets --job impedance_audit/jobs/sky130hd.toml` to regenerate"
    assert texts(SKY130_SPEF) == fresh_spef, regenerate
    assert texts(SKY130_VERILOG) == fresh_verilog, regenerate
    header = (f"Generated by `impedance-audit nets` (impedance_audit/interconnect/testnets.py) from a job of kit "
              f"sky130A, with seed {testnets.SEED}; do not edit.")
    assert fresh_spef["pi_single.spef"].startswith(f"// {header}\n")
    assert fresh_verilog["arcs.tcl"].startswith(f"# {header}\n")
    assert "platforms/sky130hd/setRC.tcl of the flow: met2" in fresh_spef["pi_single.spef"]
    print(f"{len(fresh_spef)} SPEF files and {len(fresh_verilog)} sta files of sky130A match a fresh generation")


def test_command_picks_the_kit_of_the_job(tmp_path, capsys):
    arguments = ["nets", "--job", str(SKY130_JOB), "--out", str(tmp_path / "spef"), "--verilog",
                 str(tmp_path / "verilog")]
    assert cli.main(arguments) == 0
    print(capsys.readouterr().out)
    assert texts(tmp_path / "spef") == texts(SKY130_SPEF)
    assert texts(tmp_path / "verilog") == texts(SKY130_VERILOG)


def test_default_folders_of_each_kit():
    assert testnets.spef_folder(kit_module.kit_record(kit_module.DEFAULT_KIT)) == COMMITTED_SPEF
    assert testnets.verilog_folder(kit_module.kit_record(kit_module.DEFAULT_KIT)) == COMMITTED_VERILOG
    assert testnets.spef_folder(SKY130) == SKY130_SPEF
    assert testnets.verilog_folder(SKY130) == SKY130_VERILOG


def test_command_with_a_job_of_no_kit(tmp_path, capsys):
    job = tmp_path / "nokit.toml"
    job.write_text('kit = "nokit"\ncorner = "tt"\nlibrary = "nokit_impedance"\ncells = ["nokit_inv_1"]\n')
    assert cli.main(["nets", "--job", str(job), "--out", str(tmp_path / "spef"), "--verilog",
                     str(tmp_path / "verilog")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "unknown kit 'nokit'" in error
    assert not (tmp_path / "spef").exists()


def test_sky130_command_without_platform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    assert cli.main(["nets", "--job", str(SKY130_JOB), "--out", str(tmp_path / "spef"), "--verilog",
                     str(tmp_path / "verilog")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert str(tmp_path / "flow" / "platforms" / "sky130hd" / "setRC.tcl") in error


def test_sky130_layer_missing(tmp_path):
    # Give the platform's first three metals only, so that met4 lacks a line
    path = tmp_path / "setRC.tcl"
    path.write_text("\n".join(line for line in platform_rc_file(SKY130).read_text().splitlines()
                              if "-layer met4 " not in line) + "\n")
    with pytest.raises(NetsError, match=f"{re.escape(str(path))}: no set_layer_rc line for met4"):
        read_layers(path, SKY130.routing_layers)


def test_sky130_sink_capacitance_reads_the_kit_cells(sky130_nets):
    # Read the sinks of the eight-sink tree from the kit's shipped Liberty, whose cells carry the kit's prefix
    liberty = shipped_sky130_liberty()
    net = sky130_nets["tree_8sinks"]
    cells = read_cells(liberty, sorted({sink.cell for sink in net.sinks}))
    for edge in ("rise", "fall"):
        values = sink_capacitance(net.net, edge, liberty)
        for sink in net.sinks:
            pin = cells[sink.cell].pins[sink.pin]
            expected = getattr(pin, f"{edge}_capacitance")
            assert values[sink.node] == approx(pin.capacitance if expected is None else expected, rel=1e-12)
    print(f"tree_8sinks: {sum(sink_capacitance(net.net, 'rise', liberty).values()) / 1e-15:.3f} fF of sink pins")


def test_kit_of_a_cell_name():
    assert testnets.record_of_cell("sky130_fd_sc_hd__nor3_2").name == "sky130A"
    assert testnets.record_of_cell("sg13g2_nor3_2").name == "ihp-sg13g2"
    assert testnets.record_of_cell("nokit_nor3_2").name == kit_module.DEFAULT_KIT
