"""OpenSTA reads every test net: the runner on the real sta, and on stand-ins that warn, fail or skip a net."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "scripts" / "sta_nets"

# Seconds before a hung runner counts as failed
RUN_LIMIT = 600

# Job of the second kit, whose nets the runner reads with the job's committed Liberty
SKY130_JOB = ROOT / "impedance_audit" / "jobs" / "sky130hd.toml"
SKY130_NETS = ROOT / "tests" / "cases" / "nets_sky130hd"


def run_runner(path: str, *arguments: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PATH=path)
    result = subprocess.run([sys.executable, str(RUNNER), *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=RUN_LIMIT)
    print(result.stdout[-3000:], result.stderr[-3000:])
    return result


@pytest.fixture(scope="module")
def real_output() -> str:
    """Output of the real sta on the committed nets, for the stand-ins to replay."""
    executable = shutil.which("sta")
    if executable is None:
        pytest.fail("sta (OpenSTA) is not on PATH; the test nets cannot be checked")
    result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", "sta/read_nets.tcl"], cwd=ROOT,
                            capture_output=True, text=True, timeout=RUN_LIMIT)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def stand_in(folder: Path, output: str, status: int = 0) -> str:
    """A PATH whose sta prints the given output and exits with the given status."""
    folder.mkdir()
    (folder / "output.txt").write_text(output)
    script = folder / "sta"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'output.txt'}'\nexit {status}\n")
    script.chmod(0o755)
    return f"{folder}{os.pathsep}/usr/bin{os.pathsep}/bin"


def test_every_net_reads_cleanly():
    result = run_runner(os.environ.get("PATH", ""))
    assert result.returncode == 0, "OpenSTA did not read every test net cleanly; see the output above"
    spefs = sorted((ROOT / "tests" / "cases" / "nets").glob("*.spef"))
    for spef in spefs:
        assert f"sta_nets: {spef.stem}: " in result.stdout
    assert f"sta_nets: {len(spefs)} nets read with no warning or error" in result.stdout


def test_replayed_output_passes(tmp_path, real_output):
    assert run_runner(stand_in(tmp_path / "bin", real_output)).returncode == 0


def test_missing_sta(tmp_path):
    (tmp_path / "empty").mkdir()
    result = run_runner(str(tmp_path / "empty"))
    assert result.returncode != 0
    assert "sta is not on PATH" in result.stdout


@pytest.mark.parametrize("line", ["Warning 1140: lib/x.lib line 6, library already exists.",
                                  "warning: something odd", "Error: 1570 No network has been linked.",
                                  "parse ERROR in file"],
                         ids=["Warning", "warning", "Error", "ERROR"])
def test_complaint_fails(tmp_path, real_output, line):
    result = run_runner(stand_in(tmp_path / "bin", f"{line}\n{real_output}"))
    assert result.returncode != 0
    assert f"sta said: {line}" in result.stdout


def test_failed_status_fails(tmp_path, real_output):
    result = run_runner(stand_in(tmp_path / "bin", real_output, status=1))
    assert result.returncode != 0
    assert "sta exited with status 1" in result.stdout


def test_missing_section_fails(tmp_path, real_output):
    # Drop the pi_single section
    start = real_output.index("== net pi_single:")
    end = real_output.index("== net ", start + 1)
    result = run_runner(stand_in(tmp_path / "bin", real_output[:start] + real_output[end:]))
    assert result.returncode != 0
    assert "pi_single: no report_dcalc section" in result.stdout


def test_section_with_one_edge_fails(tmp_path, real_output):
    # Cut the m2_line_2mm section after its first arc, leaving only the falling output
    start = real_output.index("== net m2_line_2mm:")
    end = real_output.index("== net ", start + 1)
    section = real_output[start:end]
    kept = section[:section.index("....")]
    result = run_runner(stand_in(tmp_path / "bin", real_output[:start] + kept + real_output[end:]))
    assert result.returncode != 0
    assert re.search(r"m2_line_2mm: report_dcalc shows no rising Y", result.stdout)


def test_section_without_spef_fails(tmp_path, real_output):
    # Report a lumped load, as OpenSTA does when no SPEF was read
    result = run_runner(stand_in(tmp_path / "bin", real_output.replace("Pi model C2=", "Lumped C=")))
    assert result.returncode != 0
    assert "report_dcalc shows no SPEF pi model" in result.stdout


def test_sky130_nets_read_cleanly():
    result = run_runner(os.environ.get("PATH", ""), "--job", str(SKY130_JOB))
    assert result.returncode == 0, "OpenSTA did not read every sky130A test net cleanly; see the output above"
    spefs = sorted(SKY130_NETS.glob("*.spef"))
    assert len(spefs) == 12
    assert "with lib/sky130hd_impedance_tt.lib" in result.stdout
    for spef in spefs:
        assert f"sta_nets: {spef.stem}: sky130_fd_sc_hd__" in result.stdout
    assert f"sta_nets: {len(spefs)} nets read with no warning or error" in result.stdout


def test_job_of_no_kit_fails(tmp_path):
    job = tmp_path / "nokit.toml"
    job.write_text('kit = "nokit"\ncorner = "tt"\nlibrary = "nokit_impedance"\ncells = ["nokit_inv_1"]\n')
    result = run_runner(os.environ.get("PATH", ""), "--job", str(job))
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stdout


def test_missing_liberty_fails(tmp_path):
    result = run_runner(os.environ.get("PATH", ""), "--job", str(SKY130_JOB), "--liberty", str(tmp_path / "none.lib"))
    assert result.returncode != 0
    assert f"Liberty {tmp_path / 'none.lib'} missing" in result.stdout
