import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "counter.sv", ROOT / "tests" / "rtl" / "counter_tb.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def judge(returncode, output):
    """Return the number of passed checks; raise AssertionError unless the run is a clean pass."""
    found = SUMMARY.findall(output)
    assert len(found) == 1, f"expected one summary line, found {len(found)}"
    passed, failed = (int(number) for number in found[0])
    assert failed == 0, f"{failed} checks failed"
    assert passed > 0, "the bench ran no check"
    assert returncode == 0, f"the bench exited with status {returncode}"
    return passed


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def test_counter_bench(tmp_path):
    compiled = tmp_path / "counter_tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(compiled), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run([tool("vvp"), "-n", str(compiled)],
                         capture_output=True, text=True, timeout=120, cwd=tmp_path)
    print(run.stdout, run.stderr)
    assert judge(run.returncode, run.stdout) >= 100


# JUDGE ON KNOWN OUTPUTS
def test_judge_passes_clean_run():
    assert judge(0, "reset_unknowns = 0\nfailures = 0\n200 passed, 0 failed\n") == 200


def test_judge_rejects_garbled_output():
    with pytest.raises(AssertionError):
        judge(0, "200 passed 0 failed\nfailures = 0\n")


def test_judge_rejects_missing_output():
    with pytest.raises(AssertionError):
        judge(0, "")


def test_judge_rejects_failures():
    with pytest.raises(AssertionError):
        judge(0, "199 passed, 1 failed\n")


def test_judge_rejects_bad_exit_status():
    with pytest.raises(AssertionError):
        judge(1, "200 passed, 0 failed\n")


def test_judge_rejects_empty_bench():
    with pytest.raises(AssertionError):
        judge(0, "0 passed, 0 failed\n")


def test_judge_rejects_two_summaries():
    with pytest.raises(AssertionError):
        judge(0, "200 passed, 0 failed\n200 passed, 0 failed\n")
