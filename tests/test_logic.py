import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/tafra_seq.sv", "benches/logic", "tools/logic_bench.sh"]


def copy_tree(folder):
    for name in SOURCES:
        source = ROOT / name
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy2(source, target)
    return folder


def run(folder, bench):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "out" / bench))
    return subprocess.run(["bash", "tools/logic_bench.sh", bench], cwd=folder, env=environment,
                          capture_output=True, text=True, check=False)


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(values) == 1, output[-2000:]
    return int(values[0])


def edit_rtl(folder, old, new):
    path = folder / "rtl" / "tafra_seq.sv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run_edited(folder, bench, old, new):
    edit_rtl(copy_tree(folder), old, new)
    result = run(folder, bench)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_ready_early_fault_fails(tmp_path):
    copy_tree(tmp_path)
    patch = ROOT / "tests" / "faults" / "ready_early.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    result = run(tmp_path, "logic")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0
    assert figure(result.stdout, "checks") > 0
    assert "READY rose on edge 69 after release" in result.stdout
    assert "FAIL release" in result.stdout


def test_late_short_fails(tmp_path):
    output = run_edited(tmp_path, "logic", "OpenCount  = 68", "OpenCount  = 69")
    assert figure(output, "failures") > 0
    assert "the short opened on edge 71" in output


def test_ungated_ready_shows_unknown_before_time_zero(tmp_path):
    output = run_edited(tmp_path, "reset", "assign ready  = settled & ~clear;", "assign ready  = settled;")
    assert re.search(r"held by PD from before time zero, [1-9]\d* unknown outputs", output)
    assert figure(output, "samples") > 0


def test_compile_error_fails(tmp_path):
    copy_tree(tmp_path)
    edit_rtl(tmp_path, "endmodule", "")
    assert run(tmp_path, "logic").returncode != 0


def test_missing_summary_fails(tmp_path):
    copy_tree(tmp_path)
    (tmp_path / "benches" / "logic" / "logic_tb.sv").write_text("module logic_tb;\n  initial $finish;\nendmodule\n")
    result = run(tmp_path, "logic")
    assert result.returncode != 0
    assert "failures was not printed" in result.stderr
