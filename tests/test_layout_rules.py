import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
import layout_rules  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = os.environ.get("PYTHON_EXE")


def run(*paths):
    assert PYTHON, "PYTHON_EXE (KLayout's Python) is not set"
    return subprocess.run([PYTHON, os.path.join(ROOT, "layout", "rules.py"), *paths],
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("case, rule", [
    ("lub", "LU.b"), ("m1e", "M1.e"), ("m1f", "M1.f"), ("m2e", "M2.e"), ("m3e", "M3.e"), ("m4e", "M4.e"),
    ("m5e", "M5.e"), ("m3f", "M3.f"), ("tm2", "TM2.bR")])
def test_each_violation_is_found(tmp_path, case, rule):
    result = run(layout_rules.write(case, tmp_path))
    assert result.returncode == 1, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if f" {rule} at " in line]
    assert len(lines) == 1, result.stdout


def test_clean_case_passes(tmp_path):
    result = run(layout_rules.write("clean", tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "clean: 0 violations" in result.stdout


def test_a_violation_fails_among_clean_files(tmp_path):
    clean = layout_rules.write("clean", tmp_path)
    bad = layout_rules.write("m2e", tmp_path)
    for order in ((clean, bad), (bad, clean)):
        assert run(*order).returncode == 1


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "none.gds"))
    assert result.returncode == 2
    assert "unreadable" in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert run(str(path)).returncode == 2


def test_no_file_given_fails():
    assert run().returncode == 2
