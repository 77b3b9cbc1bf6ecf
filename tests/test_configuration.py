"""Sign-off configuration, fault patches and the pending list."""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = [ROOT / "signoff" / "sg13g2.toml", ROOT / "signoff" / "sg13g2_extracted.toml",
                  ROOT / "signoff" / "sky130hd.toml"]

# Locked limits that each configuration includes
LIMITS = {"sg13g2.toml": "sg13g2.limits.toml", "sg13g2_extracted.toml": "sg13g2.limits.toml",
          "sky130hd.toml": "sky130hd.limits.toml"}
PENDING = ROOT / "signoff" / "pending"

# Keys of the pending list: signoff's items of a configuration, and the project's own rows
KEY_PREFIXES = ("sg13g2:", "sg13g2_extracted:", "sky130hd:", "project:")


def configuration(path: Path) -> dict:
    return tomllib.loads(path.read_text())


@pytest.mark.parametrize("path", CONFIGURATIONS, ids=[path.name for path in CONFIGURATIONS])
def test_no_bound_is_widened(path):
    # Check every table of the configuration for a widening entry
    def walk(value, path):
        if isinstance(value, dict):
            for key, item in value.items():
                assert key != "wider", f"{path}.{key} widens a bound"
                walk(item, f"{path}.{key}")
        elif isinstance(value, list):
            for position, item in enumerate(value):
                walk(item, f"{path}[{position}]")
    walk(configuration(path), path.name)


@pytest.mark.parametrize("path", CONFIGURATIONS, ids=[path.name for path in CONFIGURATIONS])
def test_configuration_includes_the_limits_copy(path):
    assert configuration(path)["include"] == f"signoff/{LIMITS[path.name]}"
    assert (ROOT / "signoff" / LIMITS[path.name]).is_file()


FAULTS = [fault for path in CONFIGURATIONS for fault in configuration(path)["fault"]]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_patch_says_deliberate_and_applies(fault):
    patch = ROOT / fault["patch"]
    first_line = patch.read_text().splitlines()[0]
    assert first_line.startswith("Deliberate test bug"), first_line

    # Apply to the tree without writing
    result = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout, result.stdout


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_has_build_and_item(fault):
    # Let a spec fault go without a build, since its bench runs again in the fault's copy
    if "build" in fault:
        assert fault["build"].startswith(".venv/bin/python -m impedance_audit ")
    else:
        assert fault["fails"].startswith("spec:")
    assert ":" in fault["fails"]


def test_pending_rows_have_reasons():
    for number, line in enumerate(PENDING.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        print(f"pending line {number}: {key}")
        assert reason.strip(), f"pending line {number}: {key} has no reason"
        assert key.startswith(KEY_PREFIXES), f"pending line {number}: unknown key {key}"


def test_every_listed_miss_of_the_tests_stands_on_the_pending_list():
    # Find each strict xfail that names its pending row
    keys = {line.split(" ")[0] for line in PENDING.read_text().splitlines() if line.strip()}
    misses = []
    for path in sorted((ROOT / "tests").glob("test_*.py")):
        text = path.read_text()
        marks = re.findall(r"mark\.xfail\((.*)", text)
        for mark in marks:
            match = re.match(r"strict=True, reason=\"listed miss (\S+):", mark)
            assert match, f"{path.name}: xfail {mark!r} is not strict or names no pending row"
            misses.append((path.name, match.group(1)))
    print(misses)
    for name, key in misses:
        assert key in keys, f"{name}: listed miss {key} is not on signoff/pending"


def test_sampled_commands_take_the_job_order_and_refuse_a_stranger():
    from types import SimpleNamespace

    from impedance_audit.cli import JobError, selected_cells
    project = SimpleNamespace(cells=["sg13g2_nor3_2", "sg13g2_buf_8", "sg13g2_xnor2_1"])
    assert selected_cells(project, ["sg13g2_xnor2_1", "sg13g2_nor3_2"]) == ["sg13g2_nor3_2", "sg13g2_xnor2_1"]
    assert selected_cells(project, None) == project.cells
    with pytest.raises(JobError, match="cells not in the job: sg13g2_nokit_1"):
        selected_cells(project, ["sg13g2_nokit_1"])
