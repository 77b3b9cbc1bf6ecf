"""Committed full reports name the characterisation runs of the committed full libraries."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

CORNERS = ("tt", "ss", "ff")


def library(corner: str, kind: str) -> Path:
    """The committed library of a corner and netlist kind."""
    suffix = "" if kind == "plain" else f"_{kind}"
    return ROOT / "lib" / f"sg13g2_impedance_{corner}{suffix}.lib"


# Reports of every corner and the netlist kinds whose runs each must name
CORNER_REPORTS = {
    "ceff_{corner}.md": ("plain",),
    "switchres_{corner}.md": ("plain",),
    "screening_{corner}.md": ("plain",),
    "screening_{corner}_extracted.md": ("extracted",),
    "findings_{corner}.md": ("plain", "extracted"),
    "dcalc_peer_{corner}.md": ("plain",),
    "models_{corner}.md": ("plain",),
}

# Reports of tt alone
TYPICAL_REPORTS = {"paths_tt.md": ("plain",)}

REPORTS = {**{(name.format(corner=corner), corner): kinds for corner in CORNERS
              for name, kinds in CORNER_REPORTS.items()},
           **{(name, "tt"): kinds for name, kinds in TYPICAL_REPORTS.items()}}


def run_of(path: Path) -> str:
    """The run that a written library's header comment names."""
    found = re.findall(r"^ Thresholds, .* Run ([0-9a-f]{16})\.$", path.read_text(), re.MULTILINE)
    assert len(found) == 1, f"{path} names {len(found)} runs in its header"
    return found[0]


@pytest.mark.parametrize("name, corner, kinds",
                         [(name, corner, kinds) for (name, corner), kinds in sorted(REPORTS.items())])
def test_full_report_names_the_committed_run(name, corner, kinds):
    text = (ROOT / "reports" / name).read_text()
    for kind in kinds:
        committed = library(corner, kind)
        run = run_of(committed)
        print(f"reports/{name}: {kind} run {run}")
        assert run in text, f"reports/{name} does not name the {kind} run {run} of {committed.name}"


def test_a_library_header_without_one_run_fails(tmp_path):
    library = tmp_path / "made_up.lib"
    library.write_text("/*\n Thresholds, slew derate and units follow x.lib. Run 0123456789abcdef.\n*/\n")
    assert run_of(library) == "0123456789abcdef"
    library.write_text("/*\n Thresholds, slew derate and units follow x.lib.\n*/\n")
    with pytest.raises(AssertionError, match="names 0 runs"):
        run_of(library)


# Reports of the sky130 job, under reports/sky130hd, and the side-by-side report of both kits
SKY130_LIBRARY = ROOT / "lib" / "sky130hd_impedance_tt.lib"
SKY130_REPORTS = ("ceff_tt.md", "switchres_tt.md", "screening_tt.md", "findings_tt.md", "dcalc_peer_tt.md")


@pytest.mark.parametrize("name", SKY130_REPORTS)
def test_sky130_report_names_the_committed_run(name):
    run = run_of(SKY130_LIBRARY)
    print(f"reports/sky130hd/{name}: run {run}")
    assert run in (ROOT / "reports" / "sky130hd" / name).read_text()


def test_kits_report_names_both_committed_tt_runs():
    text = (ROOT / "reports" / "kits_tt.md").read_text()
    for committed in (library("tt", "plain"), SKY130_LIBRARY):
        run = run_of(committed)
        print(f"reports/kits_tt.md: run {run} of {committed.name}")
        assert run in text, f"reports/kits_tt.md does not name the run {run} of {committed.name}"
