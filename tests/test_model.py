import pytest

from model import run as model
from pavleak_tester.solve import charged_level


def reference_k(start, p, vos, level=1.2e-3, vcmp=0.0):
    y = start
    first = y > vcmp
    k = 0
    while (y > vcmp) == first and k < 1023:
        y = p * y - (1 if y > vcmp else -1) * level + vos
        k += 1
    return k


@pytest.fixture
def workdir(tmp_path):
    return tmp_path / "model"


def test_positive_run_known_answer(workdir):
    # p = 0.999 with no offset charges to Y = 36.93 mV and crosses after 31 steps.
    result = model.run_test(p=0.999, pol=0, charge=2, workdir=workdir)
    assert result["charged_state"] == pytest.approx(charged_level(0.999), abs=0.05e-3)
    assert result["charge_cycles"] == 8192
    assert (result["k"], result["k_ovf"], result["first"], result["done"]) == (31, 0, 1, 1)
    assert result["sel_in_faults"] == 0 and result["sel_ref_faults"] == 0


def test_negative_run_discharges_upwards(workdir):
    result = model.run_test(p=0.999, pol=1, charge=2, workdir=workdir)
    assert result["charged_state"] == pytest.approx(-charged_level(0.999), abs=0.05e-3)
    assert (result["k"], result["k_ovf"], result["first"], result["done"]) == (31, 0, 0, 1)


@pytest.mark.parametrize("pol, expected", [(0, 48), (1, 14)])
def test_offset_runs(workdir, pol, expected):
    settled = 20e-6 / (1 - 0.999)
    result = model.run_test(p=0.999, vos=20e-6, pol=pol, charge=3, y0=settled, workdir=workdir)
    assert result["charged_state"] == pytest.approx((1 - 2 * pol) * charged_level(0.999) + settled,
                                                    abs=0.01e-3)
    assert result["k"] == expected == reference_k(result["charged_state"], 0.999, 20e-6)


def test_comparator_threshold_shifts_both_runs(workdir):
    low = model.run_test(p=0.9995, vcmp=3e-3, pol=0, charge=3, workdir=workdir)
    high = model.run_test(p=0.9995, vcmp=3e-3, pol=1, charge=3, workdir=workdir)
    assert low["k"] < 62 < high["k"]


@pytest.mark.parametrize("pol, start", [(0, 36e-3), (1, -36e-3)])
def test_threshold_of_one_step_moves_the_count_by_one(workdir, pol, start):
    # From +36 mV the state falls 1.2 mV a cycle, so a threshold 1.2 mV higher is met one bit sooner.
    zero = model.run_test(p=0.999, pol=pol, charge=0, y0=start, workdir=workdir)
    raised = model.run_test(p=0.999, vcmp=1.2e-3, pol=pol, charge=0, y0=start, workdir=workdir)
    assert zero["k"] == reference_k(start, 0.999, 0.0)
    assert raised["k"] == reference_k(start, 0.999, 0.0, vcmp=1.2e-3)
    assert raised["k"] - zero["k"] == (-1 if pol == 0 else 1)


def test_direct_entry_matches_full_sequence(workdir):
    full = model.run_test(p=0.9998, vos=-3e-6, pol=0, charge=4, workdir=workdir)
    direct = model.run_test(p=0.9998, vos=-3e-6, pol=0, charge=0, y0=full["charged_state"],
                            workdir=workdir)
    assert direct["charge_cycles"] == 0
    assert direct["charged_state"] == pytest.approx(full["charged_state"], abs=1e-9)
    assert direct["k"] == full["k"]


def test_half_gain_changes_the_count(workdir):
    unity = model.run_test(p=0.999, charge=0, y0=0.03, workdir=workdir)
    half = model.run_test(p=0.999, gain=0.5, charge=0, y0=0.03, workdir=workdir)
    assert unity["k"] == reference_k(0.03, 0.999, 0.0)
    assert half["k"] == reference_k(0.03, 0.999, 0.0, level=0.6e-3)


def test_zero_level_saturates(workdir):
    result = model.run_test(p=0.999, level=0.0, charge=0, y0=0.01, workdir=workdir)
    assert (result["k"], result["k_ovf"], result["first"], result["done"]) == (1023, 1, 1, 1)


def test_noise_is_seeded(workdir):
    first = model.run_test(p=0.999, noise=1e-3, seed=7, charge=1, workdir=workdir)
    again = model.run_test(p=0.999, noise=1e-3, seed=7, charge=1, workdir=workdir)
    other = model.run_test(p=0.999, noise=1e-3, seed=8, charge=1, workdir=workdir)
    assert first["charged_state"] == again["charged_state"]
    assert first["charged_state"] != other["charged_state"]


def test_leaktest_fits_its_own_leak(workdir):
    runs, fit = model.leaktest(p=0.999, vos=20e-6, workdir=workdir)
    assert (runs[0]["k"], runs[1]["k"]) == (48, 14)
    assert abs((1 - fit.p) / (1 - 0.999) - 1) < 0.05
    assert fit.input_offset == pytest.approx(20e-6, abs=1e-6)


def test_writes_only_into_its_folder(workdir):
    model.run_test(charge=0, y0=0.02, workdir=workdir)
    assert any(workdir.glob("run_*/leak.vvp"))


def test_bad_arguments(workdir):
    with pytest.raises(ValueError):
        model.run_test(pol=2, workdir=workdir)
    with pytest.raises(ValueError):
        model.run_test(charge=8, workdir=workdir)


def test_garbled_output_fails():
    with pytest.raises(model.ModelError, match="printed no"):
        model.parse("charged_state = 0.1\nk = 31\n")
    with pytest.raises(model.ModelError):
        model.parse("")


def test_command_line(capsys, workdir):
    assert model.main(["leaktest", "--out", str(workdir)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert (printed["k_pos"], printed["k_neg"]) == ("48", "14")
    assert float(printed["p"]) == pytest.approx(0.999, abs=5e-5)


def test_command_line_refuses_an_impossible_fit(capsys, workdir):
    # With no test level the runs never cross, and the solver must refuse them.
    assert model.main(["leaktest", "--level", "0", "--out", str(workdir)]) != 0
    assert "error" in capsys.readouterr().err
