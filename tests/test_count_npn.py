import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXPECT = ["--expect", "va,VSS=2", "--expect", "xcore_ve,VSS=4", "--expect", "xstart_det,VSS=1"]


def run(netlist):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "count_npn.py"), str(netlist), *EXPECT],
                          capture_output=True, text=True, check=False)


def test_right_count_passes():
    result = run(CASES / "npn_right.spice")
    assert result.returncode == 0, result.stdout
    assert "2 on va, 4 on xcore_ve, 1 on xstart_det" in result.stdout


def test_q2_unit_wired_as_dummy_fails():
    result = run(CASES / "npn_q2_dummy.spice")
    assert result.returncode == 1
    assert "collector xcore_ve and emitter vss: 3, expected 4" in result.stdout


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
