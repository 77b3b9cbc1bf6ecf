"""The two kits side by side: pairing by function, the weakest switch, kit figures and refused inputs."""

import json
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from impedance_audit import kits
from impedance_audit.cli import JOBS, load_job
from impedance_audit.kit import IHP_SG13G2, SKY130A
from impedance_audit.spice.cache import digest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "kits"
FUNCTIONS = ("inv_1", "nand2_1", "ebufn_4")

# R (ohm), t0 (ps) and Cp (fF) that the hand case's delays lie on, by kit, function, arc and output edge
ARCS = {
    "ihp-sg13g2": {
        ("inv_1", "A", "Y", "rise"): (4000, 20.0, 5.0), ("inv_1", "A", "Y", "fall"): (3000, 24.0, 8.0),
        ("nand2_1", "A", "Y", "rise"): (4000, 24.0, 6.0), ("nand2_1", "B", "Y", "rise"): (4500, 27.0, 6.0),
        ("nand2_1", "A", "Y", "fall"): (6000, 30.0, 5.0), ("nand2_1", "B", "Y", "fall"): (5000, 25.0, 5.0),
        ("ebufn_4", "A", "Z", "rise"): (2000, 30.0, 15.0), ("ebufn_4", "A", "Z", "fall"): (1500, 24.0, 16.0),
    },
    "sky130A": {
        ("inv_1", "A", "Y", "rise"): (11000, 22.0, 2.0), ("inv_1", "A", "Y", "fall"): (5000, 15.0, 3.0),
        ("nand2_1", "A", "Y", "rise"): (9000, 36.0, 4.0), ("nand2_1", "B", "Y", "rise"): (8000, 40.0, 5.0),
        ("nand2_1", "A", "Y", "fall"): (7000, 28.0, 4.0), ("nand2_1", "B", "Y", "fall"): (7500, 30.0, 4.0),
        ("ebufn_4", "A", "Z", "rise"): (2500, 25.0, 10.0), ("ebufn_4", "A", "Z", "fall"): (1800, 27.0, 15.0),
    },
}

# Weakest arc of nand2_1 by edge: B then A for rise, A then B for fall, so each kit order picks differently
WEAKEST = {("nand2_1", "rise"): ("B", "A"), ("nand2_1", "fall"): ("A", "B")}


def case_inputs(root: Path) -> tuple[kits.KitInputs, kits.KitInputs]:
    """The hand case's two kits, read from a copy under root."""
    return tuple(kits.KitInputs(record, "tt", tuple(record.cell_prefix + function for function in FUNCTIONS),
                                root / folder, flag, root / "signoff")
                 for record, folder, flag in ((IHP_SG13G2, "sg13g2", ""),
                                              (SKY130A, "sky130hd", " --job impedance_audit/jobs/sky130hd.toml")))


@pytest.fixture
def case(tmp_path) -> Path:
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def sides_of(root: Path, inputs=None) -> tuple[kits.KitSide, kits.KitSide]:
    inputs = inputs or case_inputs(root)
    sides = tuple(kits.read_side(item) for item in inputs)
    for side in sides:
        print(f"read {side.inputs.kit.name}: run {side.run}, {len(side.records)} functions", flush=True)
    return sides


def refused(root: Path, inputs=None) -> str:
    """Read both kits and write the report, which must fail; return the reason."""
    with pytest.raises(kits.KitsError) as error:
        kits.report(sides_of(root, inputs), "impedance-audit kits --corner tt")
    print(f"refused: {error.value}", flush=True)
    return str(error.value)


def restamp(root: Path, folder: str, inputs: kits.KitInputs | None = None) -> None:
    """Name the records' present run in the kit's Ceff and findings reports, after a test changed a record."""
    inputs = inputs or {item.build.name: item for item in case_inputs(root)}[folder]
    records = [json.loads((inputs.records / f"{cell}.json").read_text()) for cell in inputs.cells]
    run = digest(*(json.dumps(record, sort_keys=True) for record in records))[:16]
    for path, pattern in ((inputs.ceff_report, kits.CEFF_RUN), (inputs.findings_report, kits.FINDINGS_RUN)):
        text = path.read_text()
        path.write_text(text.replace(pattern.search(text).group(1), run))


def test_hand_case_fits_figures_and_report(case):
    sides = sides_of(case)
    text = kits.report(sides, "impedance-audit kits --corner tt")

    # Check each fit against the line its delays lie on; abs=0, since pytest's default passes any picosecond
    for row in kits.arc_rows(sides):
        for side, item in zip(sides, row.fits):
            resistance, t0, cp = ARCS[side.inputs.kit.name][(row.function, row.related_pin, row.output_pin,
                                                             row.output_edge)]
            print(f"{side.inputs.kit.name} {row.function} {row.related_pin}-{row.output_pin} {row.output_edge}: "
                  f"R {item.fit.R:.1f} ohm, t0 {item.fit.t0 * 1e12:.3f} ps", flush=True)
            assert item.fit.R == pytest.approx(resistance, rel=1e-6, abs=0)
            assert item.fit.t0 == pytest.approx(t0 * 1e-12, rel=1e-6, abs=0)
            assert item.fit.Cp == pytest.approx(cp * 1e-15, rel=1e-6, abs=0)
    assert len(kits.arc_rows(sides)) == len(ARCS["ihp-sg13g2"])

    # Check the kit figures and the findings by kind
    assert [side.kit_median for side in sides] == [2.5, 3.75]
    assert [side.ceff_ratio for side in sides] == [0.53, 1.27]
    assert sides[0].findings["table"] == 3 and sides[0].findings["pin_capacitance"] == 1
    assert sides[1].findings["logic"] == 2 and sides[1].findings["table"] == 1
    assert sum(sides[0].findings.values()) == 4 and sum(sides[1].findings.values()) == 3
    assert "| kit median error, plain netlist (%) | 2.50 | 3.75 |" in text
    assert "| Ceff worst driver delay error over its bound | 0.530 | 1.27 |" in text
    assert "| findings, all kinds | 4 | 3 |" in text
    assert "| findings, stuck_entries | 0 | 0 |" in text and "scalar_table" not in text

    # Check the generated first lines, the runs and the commands that made them
    lines = text.splitlines()
    assert lines[0] == "# The two kits side by side at tt"
    assert lines[2].startswith("Generated by `impedance-audit kits --corner tt` (impedance_audit/kits.py)")
    assert "Do not edit" in lines[2]
    for side in sides:
        assert f"| {side.run} | `{side.inputs.command('characterise')}` |" in text
        assert f"`{side.inputs.signoff_command}` (signoff hand case)" in text
    assert "`impedance-audit characterise --corner tt --job impedance_audit/jobs/sky130hd.toml`" in text
    assert "| nand2_1 | A to Y | fall | A | A | 6000 | 7000 | 30.00 | 28.00 | 5.00 | 4.00 |" in text
    assert "| ebufn_4 | Z, three-state output | 10.70 | 6.20 | 9.80 | 6.40 |" in text
    assert "Every fit holds one line within its residual bound." in text


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_weakest_switch_in_both_orders(case, order):
    sides = sides_of(case)
    sides = (sides[order[0]], sides[order[1]])
    rows = {(row.function, row.output_edge): row for row in kits.weakest_rows(sides)}
    for (function, edge), pins in WEAKEST.items():
        expected = (pins[order[0]], pins[order[1]])
        row = rows[(function, edge)]
        print(f"order {order}: {function} {edge}: {row.fits[0].related_pin}, {row.fits[1].related_pin}, "
              f"ratio {row.ratio:.4f}", flush=True)
        assert (row.fits[0].related_pin, row.fits[1].related_pin) == expected
        names = [side.inputs.kit.name for side in sides]
        greatest = [ARCS[name][(function, pin, "Y", edge)][0] for name, pin in zip(names, expected)]
        assert row.ratio == pytest.approx(greatest[1] / greatest[0], rel=1e-6, abs=0)


def test_each_row_pairs_one_function(case):
    sides = sides_of(case)
    records = [side.inputs.kit for side in sides]
    for row in kits.arc_rows(sides):
        cells = [item.cell for item in row.fits]
        assert [record.function_of(cell) for record, cell in zip(records, cells)] == [row.function] * 2
        assert {kits.arc_key(item) for item in row.fits} == {(row.related_pin, row.output_pin, row.output_edge)}
    for row in kits.weakest_rows(sides):
        assert [record.function_of(item.cell) for record, item in zip(records, row.fits)] == [row.function] * 2
    pins = kits.pin_rows(sides)
    assert [(row.function, row.pin) for row in pins] == [
        ("inv_1", "A"), ("nand2_1", "A"), ("nand2_1", "B"), ("ebufn_4", "A"), ("ebufn_4", "TE_B"), ("ebufn_4", "Z")]


def test_shipped_jobs_pair_each_function():
    default, sky130 = (load_job(JOBS / name) for name in ("default.toml", "sky130hd.toml"))
    functions = [[record.function_of(cell) for cell in job["cells"]]
                 for record, job in ((IHP_SG13G2, default), (SKY130A, sky130))]
    print(f"functions: {functions[0]}", flush=True)
    assert functions[0] == functions[1]
    assert functions[0] == ["nor3_2", "buf_8", "xnor2_1", "a221oi_1", "mux4_1", "ebufn_4", "inv_1", "nand2_1"]


@pytest.mark.parametrize("path, reason", [
    ("sky130hd/characterise/tt/sky130_fd_sc_hd__nand2_1.json",
     "missing: run `impedance-audit characterise --corner tt --job impedance_audit/jobs/sky130hd.toml` first"),
    ("signoff/sky130hd/report.json", "missing: run `signoff run signoff/sky130hd.toml` first"),
    ("signoff/sg13g2/report.json", "missing: run `signoff run signoff/sg13g2.toml` first"),
    ("sg13g2/reports/ceff_tt.md", "missing: run `impedance-audit ceff --corner tt` first"),
    ("sky130hd/findings/findings_tt.csv",
     "missing: run `impedance-audit findings --corner tt --job impedance_audit/jobs/sky130hd.toml` first"),
    ("sg13g2/reports/findings_tt.md", "missing: run `impedance-audit findings --corner tt` first"),
])
def test_missing_input_fails(case, path, reason):
    (case / path).unlink()
    assert reason in refused(case)


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("path, old, new, reason", [
    ("sg13g2/characterise/tt/sg13g2_inv_1.json", '"grids"', '"grids" ,,', "not readable JSON"),
    ("signoff/sky130hd/report.json", '"kit_median_error_tt_plain_pct"', '"kit_median_error_tt_extracted_pct"',
     "figure kit_median_error_tt_plain_pct is None, not a number; run `signoff run signoff/sky130hd.toml`"),
    ("signoff/sg13g2/report.json", "2.5", '"2.5"', "figure kit_median_error_tt_plain_pct is '2.5'"),
    ("signoff/sg13g2/report.json", '"figures"', '"figures": null, "other"', "no figures"),
    ("signoff/sg13g2/report.json", '"name": "sg13g2"', '"name": "nokit"', "report of 'nokit', not sg13g2"),
    ("signoff/sky130hd/report.json", "{", "{{", "not readable JSON"),
    ("signoff/sky130hd/report.json", '"version"', '"release"', "names no signoff version"),
    ("sky130hd/reports/ceff_tt.md", "| worst_delay_ratio |", "| best_delay_ratio |",
     "figure worst_delay_ratio missing from the Figures section"),
    ("sky130hd/reports/ceff_tt.md", "| 1.27 |", "| n/a |", "figure worst_delay_ratio is 'n/a', not a number"),
    ("sg13g2/reports/ceff_tt.md", "## Figures", "## Points of interest", "no '## Figures' section"),
    ("sg13g2/reports/ceff_tt.md", "characterisation run ", "characterisation run 0123456789abcdef, not ",
     "made from run 0123456789abcdef, but the records are run"),
    ("sky130hd/reports/findings_tt.md", "from plain run", "from a run", "names no characterisation run"),
    ("sg13g2/findings/findings_tt.csv", "2,table,open", "2,tables,open", "line 3: unknown kind 'tables'"),
    ("sg13g2/findings/findings_tt.csv", "sg13g2_inv_1", "sky130_fd_sc_hd__inv_1",
     "cell 'sky130_fd_sc_hd__inv_1' is not in the ihp-sg13g2 job"),
    ("sky130hd/findings/findings_tt.csv", ",tt,", ",ss,", "line 2: corner 'ss', not tt"),
    ("sky130hd/findings/findings_tt.csv", "rank,kind,", "rank,sort,", "no column kind"),
    ("sky130hd/findings/findings_tt.csv", ",write 10 ps\n", "\n", "line 2 has 15 fields, the header 16"),
])
def test_garbled_input_fails(case, path, old, new, reason):
    edit(case / path, old, new)
    assert reason in refused(case)


def test_garbled_record_fails(case):
    path = case / "sky130hd/characterise/tt/sky130_fd_sc_hd__inv_1.json"
    record = json.loads(path.read_text())
    del record["grids"][0]["loads"]
    path.write_text(json.dumps(record))
    restamp(case, "sky130hd")
    reason = refused(case)
    assert "sky130_fd_sc_hd__inv_1.json: garbled record (KeyError: 'loads')" in reason


def test_kind_of_one_kit_liberty_is_counted_where_it_occurs(case):
    edit(case / "sky130hd/findings/findings_tt.csv", "2,table,open", "2,scalar_table,open")
    sides = sides_of(case)
    text = kits.report(sides, "impedance-audit kits --corner tt")
    assert sides[1].findings["scalar_table"] == 1 and sides[1].findings["table"] == 0
    assert "| findings, scalar_table | 0 | 1 |" in text and "index_below_pin" not in text
    assert "| findings, all kinds | 4 | 3 |" in text


def test_record_of_another_corner_fails(case):
    edit(case / "sg13g2/characterise/tt/sg13g2_nand2_1.json", '"corner": "tt"', '"corner": "ss"')
    assert "record of corner ss, not tt" in refused(case)


def test_record_of_the_extracted_netlist_fails(case):
    edit(case / "sky130hd/characterise/tt/sky130_fd_sc_hd__inv_1.json", '"netlist": "plain"', '"netlist": "extracted"')
    assert "record of the extracted netlist, not the plain one" in refused(case)


def test_zero_pin_capacitance_fails(case):
    path = case / "sky130hd/characterise/tt/sky130_fd_sc_hd__ebufn_4.json"
    record = json.loads(path.read_text())
    record["output_pins"]["Z"]["rise_capacitance"] = 0.0
    path.write_text(json.dumps(record))
    restamp(case, "sky130hd")
    assert "pin Z has no measured rise capacitance (0.0)" in refused(case)


def test_function_of_one_kit_alone_fails(case):
    first, second = case_inputs(case)
    second = replace(second, cells=second.cells[:2])
    restamp(case, "sky130hd", second)
    edit(second.findings_csv, "3,logic,open,sky130_fd_sc_hd__ebufn_4", "3,logic,open,sky130_fd_sc_hd__inv_1")
    assert "ihp-sg13g2 has ebufn_4, which the sky130A job lacks" in refused(case, (first, second))


def test_arc_of_one_kit_alone_fails(case):
    path = case / "sg13g2/characterise/tt/sg13g2_nand2_1.json"
    record = json.loads(path.read_text())
    record["grids"] = [grid for grid in record["grids"] if grid["related_pin"] != "B"]
    path.write_text(json.dumps(record))
    restamp(case, "sg13g2")
    assert "nand2_1: sky130A fits B to Y rise, B to Y fall, which sg13g2_nand2_1 lacks" in refused(case)


def test_pin_of_one_kit_alone_fails(case):
    path = case / "sg13g2/characterise/tt/sg13g2_ebufn_4.json"
    record = json.loads(path.read_text())
    record["three_state"] = {}
    path.write_text(json.dumps(record))
    restamp(case, "sg13g2")
    assert "ebufn_4: pins differ" in refused(case)


def job_file(root: Path, name: str, record, folder: str) -> Path:
    """A job of the hand case's cells whose build folder is the copy's."""
    path = root / f"{name}.toml"
    cells = ", ".join(f'"{record.cell_prefix}{function}"' for function in FUNCTIONS)
    path.write_text(f'kit = "{record.name}"\ncorner = "tt"\nlibrary = "{name}_impedance"\ncells = [{cells}]\n'
                    f'build = "{root / folder}"\n')
    return path


def run_command(root: Path, *arguments: str) -> subprocess.CompletedProcess:
    environment = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    result = subprocess.run([sys.executable, "-m", "impedance_audit", "kits", *arguments], cwd=root,
                            env=environment, capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    return result


def test_command_writes_the_report(case):
    # Run from the copy, whose build/signoff holds the hand case's signoff reports
    (case / "build").mkdir()
    shutil.move(case / "signoff", case / "build" / "signoff")
    job_file(case, "first", IHP_SG13G2, "sg13g2")
    job_file(case, "second", SKY130A, "sky130hd")
    result = run_command(case, "--job", "first.toml", "--job", "second.toml", "--out", "kits.md")
    assert result.returncode == 0
    assert "stage kits: start" in result.stdout and "kits: wrote kits.md" in result.stdout

    # Check that each job names itself on the command lines of the report
    text = (case / "kits.md").read_text()
    assert "Generated by `impedance-audit kits --corner tt --job first.toml --job second.toml`" in text
    assert "`impedance-audit characterise --corner tt --job first.toml`" in text
    assert "`impedance-audit ceff --corner tt --job second.toml`" in text


def test_command_needs_two_jobs(case):
    first = job_file(case, "first", IHP_SG13G2, "sg13g2")
    result = run_command(case, "--job", str(first))
    assert result.returncode == 1
    assert "kits sets two jobs side by side; 1 given" in result.stderr
