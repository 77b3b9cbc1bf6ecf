"""OpenSTA's delay calculation with the committed Liberties against ngspice, on the three-state output of each
kit's ebufn_4.

Each library is set against ngspice on the netlist that it was characterised from: the plain kit netlist, or the
one extracted from the kit's layout.
"""

import re
import shutil
import subprocess
from functools import partial
from pathlib import Path

import pytest

from benches import bench_of
from impedance_audit.characterise import EXTRACTED, PLAIN
from impedance_audit.liberty.read import read_library
from impedance_audit.spice.deck import Edge, edge_point, enable_point

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default
approx = partial(pytest.approx, abs=0)

ROOT = Path(__file__).resolve().parents[1]

# Cell and committed library name of each kit
CELLS = {"ihp-sg13g2": "sg13g2_ebufn_4", "sky130A": "sky130_fd_sc_hd__ebufn_4"}
LIBRARIES = {"ihp-sg13g2": "sg13g2_impedance", "sky130A": "sky130hd_impedance"}

# Kits, netlists and corners of the committed libraries
VARIANTS = [("ihp-sg13g2", netlist, corner) for corner in ("tt", "ss", "ff") for netlist in (PLAIN, EXTRACTED)]
VARIANTS.append(("sky130A", PLAIN, "tt"))


def library(kit: str, netlist: str, corner: str) -> Path:
    return ROOT / "lib" / f"{LIBRARIES[kit]}_{corner}{'' if netlist == PLAIN else '_' + netlist}.lib"

# The point: an external load between index points, an input slew between index points
EXTERNAL_LOAD = 23.3e-15
SLEW = 96.6e-12

# Agreement of OpenSTA and ngspice, the bound of the arcs check: 5 % or 2 ps, whichever is larger
PERCENT = 5.0
FLOOR = 2e-12

NETLIST = """module top (a, te_b, z);
  input a, te_b;
  output z;
  {cell} u1 (.A(a), .TE_B(te_b), .Z(z));
endmodule
"""

# Arcs of the point: from pin, OpenSTA's edge texts of input and output, the case on the other input, output edge
ARCS = [("A", "^", "^", ("te_b", 0), True), ("A", "v", "v", ("te_b", 0), False),
        ("TE_B", "v", "Z1", ("a", 1), True)]


def run_sta(tmp_path: Path, liberty: Path, cell: str, related: str, case: tuple[str, int]) -> str:
    executable = shutil.which("sta")
    if executable is None:
        pytest.fail("sta (OpenSTA) is not on PATH; the delay calculation check cannot run")
    (tmp_path / "top.v").write_text(NETLIST.format(cell=cell))
    script = tmp_path / f"dcalc_{related}.tcl"
    script.write_text(f"""read_liberty {liberty}
read_verilog top.v
link_design top
set_load {EXTERNAL_LOAD * 1e12:.6g} [get_ports z]
set_input_transition {SLEW * 1e9:.6g} [get_ports {related.lower()}]
set_case_analysis {case[1]} [get_ports {case[0]}]
report_dcalc -from u1/{related} -to u1/Z -digits 6
""")
    result = subprocess.run([executable, "-no_init", "-exit", str(script)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        pytest.fail(f"OpenSTA failed: {result.stdout[-2000:]} {result.stderr[-2000:]}")
    return result.stdout


def section(report: str, related: str, edge: str, output: str) -> str:
    """Cut one arc's part out of report_dcalc."""
    head = f"{related} {edge} -> Z {output}"
    if head not in report:
        pytest.fail(f"report_dcalc has no arc {head}:\n{report}")
    return report.split(head, 1)[1].split("....")[0]


def read_figure(text: str, name: str) -> float:
    match = re.search(rf"^{name} = ([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if match is None:
        pytest.fail(f"report_dcalc gives no {name}:\n{text}")
    return float(match.group(1))


@pytest.fixture(scope="module", params=VARIANTS, ids=[f"{kit} {netlist} {corner}" for kit, netlist, corner in VARIANTS])
def variant(request):
    return request.param


@pytest.fixture(scope="module")
def liberty_pin(variant):
    liberty = library(*variant)
    if not liberty.is_file():
        pytest.fail(f"committed Liberty missing: {liberty}")
    cell = CELLS[variant[0]]
    _, cells = read_library(liberty, [cell])
    return cells[cell].pins["Z"]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory, variant):
    """Simulate each arc of the point in ngspice on the library's own netlist, with the external load alone on Z."""
    kit_name, netlist, corner_name = variant
    cell = CELLS[kit_name]
    bench = bench_of(tmp_path_factory.mktemp(f"dcalc_build_{kit_name}_{netlist}_{corner_name}"), kit_name,
                     corner_name, netlist, cell)
    header, corner, setup = bench.header, bench.corner, bench.setup
    work = []
    for related, _, _, case, output_rises in ARCS:
        levels = ((case[0].upper(), case[1]),)
        if related == "A":
            edge = Edge("A", "Z", output_rises, output_rises, levels, SLEW, EXTERNAL_LOAD, None, 300e-12, 300e-12)
            work.append((setup.harness, edge_point(setup.harness, edge, header.thresholds, corner.vdd)))
        else:
            edge = Edge("TE_B", "Z", False, output_rises, levels, SLEW, EXTERNAL_LOAD, None, 300e-12, 300e-12)
            work.append((setup.enable_harness, enable_point(setup.enable_harness, edge, header.thresholds,
                                                            corner.vdd)))
    results = bench.run([(harness, [point]) for harness, point in work], "dcalc points")
    figures = []
    for harness, point in work:
        measures = results[point.key]["measures"]
        figures.append((measures["t_output"] - measures["t_input"],
                        (measures["t_second"] - measures["t_first"]) / header.thresholds.slew_derate))
    return figures


@pytest.mark.parametrize("number", range(len(ARCS)), ids=[f"{arc[0]}{arc[1]}-Z{arc[2]}" for arc in ARCS])
def test_opensta_adds_the_pins_own_capacitance_and_agrees_with_ngspice(tmp_path, variant, liberty_pin, simulated,
                                                                       number):
    related, edge, output, case, output_rises = ARCS[number]
    kit, netlist, corner = variant
    report = run_sta(tmp_path, library(kit, netlist, corner), CELLS[kit], related, case)

    # Find no arc that the library leaves out, such as the enable arc of the plain netlist at ff
    kind = "three_state_enable" if related == "TE_B" else "combinational"
    if not any(timing.related_pin == related and timing.timing_type == kind for timing in liberty_pin.timings):
        print(f"{kit} {netlist} {corner}: the library leaves out {related} to Z, and report_dcalc has no such arc")
        assert f"{related} {edge} -> Z {output}" not in report
        return
    report = section(report, related, edge, output)

    # Check OpenSTA looks the tables up at the external load plus Z's own capacitance for the edge
    own = liberty_pin.rise_capacitance if output_rises else liberty_pin.fall_capacitance
    total = float(re.search(r"total_output_net_capacitance = ([0-9.]+)", report).group(1)) * 1e-12
    assert total == approx(EXTERNAL_LOAD + own, rel=1e-3)

    # Compare delay and slew with ngspice, which sees the external load alone
    delay = read_figure(report, "Delay") * 1e-9
    slew = read_figure(report, "Slew") * 1e-9
    spice_delay, spice_slew = simulated[number]
    print(f"{kit} {netlist} {corner}: {related} {edge} -> Z {output}: load {total * 1e15:.2f} fF; OpenSTA delay {delay * 1e12:.2f} ps, slew "
          f"{slew * 1e12:.2f} ps; ngspice {spice_delay * 1e12:.2f} ps, {spice_slew * 1e12:.2f} ps")
    for table, spice in ((delay, spice_delay), (slew, spice_slew)):
        assert abs(table - spice) <= max(abs(spice) * PERCENT / 100, FLOOR)
