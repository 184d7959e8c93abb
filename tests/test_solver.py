import subprocess
import sys
from pathlib import Path

import pytest

from pavleak_tester import solve as solver
from pavleak_tester.solve import LEVEL, SolveError, charged_level, solve

ROOT = Path(__file__).resolve().parent.parent


def run_counts(p, vos, vcmp, level=LEVEL):
    """Counts of both runs, stepped through the integrator's difference equation."""
    settled = vos / (1.0 - p)
    counts = []
    for sign in (1, -1):
        y = sign * charged_level(p, level) + settled
        first = y > vcmp
        k = 0
        while (y > vcmp) == first and k < 1023:
            bit = y > vcmp
            y = p * y - (1 if bit else -1) * level + vos
            k += 1
        counts.append(k)
    return tuple(counts)


def leak_tolerance(p):
    """Allowed relative error of 1 - p, set by the whole-count quantisation."""
    if p < 0.998:
        return 0.25
    if p < 0.9995:
        return 0.05
    return 0.02


CASES = [(p, vos, vcmp)
         for p in (0.99, 0.992, 0.995, 0.998, 0.999, 0.9995, 0.9998, 0.9999)
         for vos in (-20e-6, -5e-6, 0.0, 2e-6, 10e-6, 20e-6)
         for vcmp in (-3e-3, 0.0, 2e-3)
         if abs(vos / (1.0 - p) - vcmp) <= charged_level(p)
         and charged_level(p) + abs(vos / (1.0 - p) - vcmp) < 0.39]


# KNOWN ANSWERS
def test_plan_figures_of_refused_pairs():
    # The plan's own root search: (31, 1023) at p = 0.999941 with Y = 633 mV,
    # (600, 600) at p = 0.99995 with Y = 731 mV.
    (fit,) = solver.candidate_fits(31, 1023)
    assert fit.p == pytest.approx(0.999941, abs=1e-6)
    assert fit.charged == pytest.approx(0.633, abs=1e-3)
    (fit,) = solver.candidate_fits(600, 600)
    assert fit.p == pytest.approx(0.99995, abs=2e-6)
    assert fit.charged == pytest.approx(0.731, abs=1e-3)


def test_charged_level():
    # C p^31 / (1 - p^32) at p = 0.999
    assert charged_level(0.999) == pytest.approx(1.2e-3 * 0.999 ** 31 / (1 - 0.999 ** 32), rel=1e-12)
    assert charged_level(0.999) == pytest.approx(36.93e-3, abs=0.01e-3)


def test_equal_counts_give_zero_offset():
    fit = solve(31, 31)
    assert fit.p == pytest.approx(0.999, abs=0.05 * 0.001)
    assert fit.offset == pytest.approx(0.0, abs=1e-9)


# RECOVERY
@pytest.mark.parametrize("p, vos, vcmp", CASES)
def test_recovers_leak_and_offset(p, vos, vcmp):
    k_pos, k_neg = run_counts(p, vos, vcmp)
    fit = solve(k_pos, k_neg)
    assert abs((1.0 - fit.p) / (1.0 - p) - 1.0) <= leak_tolerance(p)
    assert fit.offset == pytest.approx(vcmp - vos / (1.0 - p), abs=0.5 * LEVEL)


def test_cases_span_the_range():
    leaks = {p for p, _, _ in CASES}
    assert min(leaks) == 0.99 and max(leaks) == 0.9999
    assert len(CASES) > 60


def test_offset_sign():
    # A positive input offset lengthens the positive run.
    k_pos, k_neg = run_counts(0.999, 20e-6, 0.0)
    assert (k_pos, k_neg) == (48, 14)
    fit = solve(k_pos, k_neg)
    assert fit.offset < 0.0
    assert fit.input_offset == pytest.approx(20e-6, abs=1e-6)


def test_unequal_counts_in_both_orders():
    forward = solve(48, 14)
    backward = solve(14, 48)
    assert forward.p == pytest.approx(backward.p, abs=1e-12)
    assert forward.offset == pytest.approx(-backward.offset, rel=1e-9)
    assert forward.offset < 0.0 < backward.offset


# ROOT BRACKETS
def test_lower_bracket_end():
    assert solve(3, 3).p == pytest.approx(0.99112, abs=2e-5)
    with pytest.raises(SolveError, match="no leak p"):
        solve(2, 2)


def test_upper_bracket_end():
    assert solve(300, 300, high=0.9999).p < 0.9999
    with pytest.raises(SolveError, match="no leak p"):
        solve(400, 400, high=0.9999)


def test_one_root_over_the_count_grid():
    for k_pos in range(0, 1023, 93):
        for k_neg in range(1, 1023, 101):
            fits = solver.candidate_fits(k_pos, k_neg, low=0.5, high=1.0 - 1e-8)
            assert len(fits) <= 1, (k_pos, k_neg)


def test_two_roots_found():
    roots = solver.find_roots(lambda p: (p - 0.995) * (p - 0.9995))
    assert roots == pytest.approx([0.995, 0.9995], abs=1e-12)


def test_two_roots_picks_the_one_in_range(monkeypatch):
    good = solver.Fit(p=0.999, offset=0.001, charged=0.037, k_pos=31, k_neg=30)
    wide = solver.Fit(p=0.99995, offset=0.001, charged=0.73, k_pos=31, k_neg=30)
    for order in ([good, wide], [wide, good]):
        monkeypatch.setattr(solver, "candidate_fits", lambda *args, fits=order: fits)
        assert solve(31, 30) is good


def test_two_roots_in_range_refused(monkeypatch):
    first = solver.Fit(p=0.999, offset=0.001, charged=0.037, k_pos=31, k_neg=30)
    second = solver.Fit(p=0.9992, offset=0.002, charged=0.046, k_pos=31, k_neg=30)
    monkeypatch.setattr(solver, "candidate_fits", lambda *args: [first, second])
    with pytest.raises(SolveError, match="several roots"):
        solve(31, 30)


# REFUSALS
@pytest.mark.parametrize("k_pos, k_neg, reason", [
    (31, 1023, "saturated"),
    (1023, 31, "saturated"),
    (1023, 1023, "saturated"),
    (600, 600, "linear range"),
    (500, 100, "linear range"),
    (1, 1, "no leak p"),
])
def test_refused_pairs(k_pos, k_neg, reason):
    with pytest.raises(SolveError, match=reason):
        solve(k_pos, k_neg)


def test_overflow_flag_refused():
    with pytest.raises(SolveError, match="saturated"):
        solve(31, 31, k_ovf=True)


@pytest.mark.parametrize("k_pos, k_neg", [("31", 31), (31.0, 31), (True, 31), (-1, 31),
                                          (31, 1024), (None, 31)])
def test_garbled_counts(k_pos, k_neg):
    with pytest.raises(SolveError):
        solve(k_pos, k_neg)


def test_bad_level():
    with pytest.raises(SolveError, match="level"):
        solve(31, 31, level=0.0)


# COMMAND LINE
def command(*args):
    return subprocess.run([sys.executable, "-m", "pavleak_tester.solve", *args],
                          capture_output=True, text=True, cwd=ROOT,
                          env={"PYTHONPATH": str(ROOT / "tester"), "PATH": "/usr/bin:/bin"})


def test_command_prints_fit():
    result = command("48", "14")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["p"]) == pytest.approx(0.999, abs=5e-5)
    assert float(lines["residual_offset_uv"]) == pytest.approx(20.0, abs=1.0)


@pytest.mark.parametrize("args", [("31", "1023"), ("1023", "1023"), ("600", "600")])
def test_command_refuses(args):
    result = command(*args)
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert "p = " not in result.stdout


@pytest.mark.parametrize("args", [(), ("31",), ("abc", "31"), ("31", "3x"), ("31", "31", "9")])
def test_command_garbled(args):
    result = command(*args)
    assert result.returncode != 0
    assert "error" in result.stderr
