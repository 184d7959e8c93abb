import random

import pytest

from pavleak_tester.solve import LEVEL, charged_level
from pavleak_tester.trim import (MID_CODE, Run, RunRejected, checked_count, count_mismatch,
                                 count_pair, dout_sign, expected_first, trim_search)


class Device:
    """Offset and trim of one sample: unequal steps, wider ones at the carries."""

    def __init__(self, offset, seed, rising):
        generator = random.Random(seed)
        steps = []
        for code in range(1, 512):
            step = 23e-6 * generator.uniform(0.6, 1.4)
            if code % 64 == 0:
                step *= 1.9
            steps.append(step)
        levels = [0.0]
        for step in steps:
            levels.append(levels[-1] + step)
        zero = levels[MID_CODE]
        direction = 1.0 if rising else -1.0
        self.residuals = [offset + direction * (level - zero) for level in levels]
        self.measured = []

    def residual(self, code):
        self.measured.append(code)
        return self.residuals[code]

    def dout(self, code):
        return dout_sign(1 if self.residual(code) >= 0.0 else 0)

    def widest_step(self):
        return max(abs(b - a) for a, b in zip(self.residuals, self.residuals[1:]))

    def best(self):
        return min(range(512), key=lambda code: abs(self.residuals[code]))

    def run(self, p=0.9995, vcmp=0.0):
        """A leakage run on the difference equation, at a trim code and polarity."""
        def leak_run(code, pol):
            vos = self.residuals[code]
            y = (1 - 2 * pol) * charged_level(p) + vos / (1.0 - p)
            first = int(y > vcmp)
            k = 0
            while int(y > vcmp) == first and k < 1023:
                y = p * y - (1 if y > vcmp else -1) * LEVEL + vos
                k += 1
            return Run(k=k, k_ovf=(k == 1023), first=first, done=True)
        return leak_run


# SEARCH
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("seed", range(6))
def test_offset_search_finds_best_code(seed, rising):
    for offset in (-5.3e-3, -1.01e-3, -17e-6, 0.0, 4e-6, 0.77e-3, 5.4e-3):
        device = Device(offset, seed, rising)
        result = trim_search(device.residual, rising=rising)
        assert result.code == device.best(), (offset, result)
        assert abs(device.residuals[result.code]) <= 0.5 * device.widest_step()


@pytest.mark.parametrize("rising", [True, False])
def test_sign_search_with_offset_compare(rising):
    device = Device(2.345e-3, 11, rising)
    result = trim_search(device.dout, compare=device.residual, rising=rising)
    assert result.code == device.best()
    assert result.code != MID_CODE


def test_search_measures_nine_bits_then_two_codes():
    device = Device(1.234e-3, 3, rising=True)
    result = trim_search(device.residual, rising=True)
    assert len(device.measured) == 9 + 2
    assert set(result.figures) == {result.search_code, result.search_code + 1}


def test_neighbour_kept_in_both_orders():
    # A residual that falls with the code and crosses between 300 and 301.
    closer_above = [1e-3 - 10e-6 * code + 2.0e-3 for code in range(512)]
    closer_above = [value - closer_above[300] + 8e-6 for value in closer_above]
    result = trim_search(lambda code: closer_above[code], rising=False)
    assert (result.search_code, result.code) == (300, 301)

    closer_below = [value - 6e-6 for value in closer_above]
    result = trim_search(lambda code: closer_below[code], rising=False)
    assert (result.search_code, result.code) == (300, 300)


def test_wrong_direction_misses():
    device = Device(1.5e-3, 5, rising=False)
    assert trim_search(device.residual, rising=True).code != device.best()


@pytest.mark.parametrize("rising", [True, False])
def test_count_compare_on_synthetic_device(rising):
    device = Device(-3.21e-3, 7, rising)
    run = device.run()
    result = trim_search(device.dout, compare=count_mismatch(run), rising=rising)
    pair = sorted(result.figures)
    assert result.code in pair
    other = pair[0] if result.code == pair[1] else pair[1]
    assert abs(result.figures[result.code]) <= abs(result.figures[other])
    assert abs(device.residuals[result.code]) <= 0.5 * device.widest_step()


def test_missing_measurement_fails():
    with pytest.raises(ValueError, match="no measurement"):
        trim_search(lambda code: None)


# RUN CHECKS
def test_expected_first():
    assert expected_first(0) == 1
    assert expected_first(1) == 0
    with pytest.raises(ValueError):
        expected_first(2)


def test_dout_sign():
    assert dout_sign(1) == 1 and dout_sign(0) == -1
    for garbled in (2, -1, None, "1", 0.5):
        with pytest.raises(ValueError):
            dout_sign(garbled)


def test_run_with_wrong_first_rejected():
    with pytest.raises(RunRejected, match="expected 1"):
        checked_count(Run(k=31, k_ovf=False, first=0, done=True), pol=0)
    with pytest.raises(RunRejected, match="expected 0"):
        checked_count(Run(k=31, k_ovf=False, first=1, done=True), pol=1)
    assert checked_count(Run(k=31, k_ovf=False, first=1, done=True), pol=0) == 31
    assert checked_count(Run(k=29, k_ovf=False, first=0, done=True), pol=1) == 29


def test_unfinished_or_saturated_run_rejected():
    with pytest.raises(RunRejected, match="DONE"):
        checked_count(Run(k=12, k_ovf=False, first=1, done=False), pol=0)
    with pytest.raises(RunRejected, match="K_OVF"):
        checked_count(Run(k=1023, k_ovf=True, first=1, done=True), pol=0)


def test_count_pair_checks_both_polarities():
    def swapped(code, pol):
        return Run(k=31, k_ovf=False, first=pol, done=True)
    with pytest.raises(RunRejected):
        count_pair(swapped, MID_CODE)

    device = Device(0.0, 1, rising=True)
    k_pos, k_neg = count_pair(device.run(), MID_CODE)
    assert k_pos == k_neg == 62
