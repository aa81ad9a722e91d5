import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXPECT = ["--expect", "va,VSS=2", "--expect", "xcore_ve,VSS=4", "--expect", "xstart_det,VSS=1"]


def run(netlist):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "count_npn.py"), str(netlist), *EXPECT],
                          capture_output=True, text=True, check=False)


@pytest.mark.parametrize("case", ["npn_right.spice", "npn_single.spice"])
def test_right_count_passes(case):
    result = run(CASES / case)
    assert result.returncode == 0, result.stdout
    assert "2 on va, 4 on xcore_ve, 1 on xstart_det" in result.stdout


def test_q2_unit_wired_as_dummy_fails():
    result = run(CASES / "npn_q2_dummy.spice")
    assert result.returncode == 1
    assert "collector xcore_ve and emitter vss: 3, expected 4" in result.stdout


# A unit written with m=2 would read as one, and two units merged by Nx=2 share one mismatch draw.
@pytest.mark.parametrize("case, line", [("npn_m2.spice", "line 8: X5 has m=2"), ("npn_nx2.spice", "line 5: X2 has Nx=2")])
def test_multiplied_unit_is_refused(case, line):
    result = run(CASES / case)
    assert result.returncode == 1
    assert f"{line}, so it is not a single unit" in result.stdout


def test_garbled_line_fails():
    result = run(CASES / "npn_garbled.spice")
    assert result.returncode == 1
    assert "line 7: not an npn13G2 instance with four nodes" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice")
    assert result.returncode == 1
    assert "cannot read" in result.stdout


def test_netlist_without_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cut.spice"
    netlist.write_text("X0 va va VSS VSS npn13g2 nx=1\n")
    result = run(netlist)
    assert result.returncode == 1
    assert "no .subckt line" in result.stdout
