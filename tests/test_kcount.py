import pytest

from benches import kcount


def decay(start, p, vos, cycles):
    states = [start]
    for _ in range(cycles):
        states.append(p * states[-1] + vos)
    return states


@pytest.mark.parametrize("p, vos", [(0.999, 20e-6), (0.9998, -35e-6), (0.995, 0.0)])
def test_leak_fit_recovers_p_and_offset(p, vos):
    runs = [decay(0.15, p, vos, 28), decay(-0.15, p, vos, 28)]
    fitted_p, fitted_vos = kcount.fit_leak(runs)
    assert fitted_p == pytest.approx(p, abs=1e-9)
    assert fitted_vos == pytest.approx(vos, abs=1e-10)


def test_leak_fit_does_not_depend_on_run_order():
    runs = [decay(0.12, 0.9991, 10e-6, 20), decay(-0.2, 0.9991, 10e-6, 35)]
    assert kcount.fit_leak(runs) == pytest.approx(kcount.fit_leak(runs[::-1]), rel=1e-12)


def test_leak_fit_sign_of_offset():
    up = kcount.fit_leak([decay(0.1, 0.999, 50e-6, 20), decay(-0.1, 0.999, 50e-6, 20)])[1]
    down = kcount.fit_leak([decay(0.1, 0.999, -50e-6, 20), decay(-0.1, 0.999, -50e-6, 20)])[1]
    assert up > 0 > down


def test_leak_fit_refuses_a_flat_run():
    with pytest.raises(kcount.BenchError):
        kcount.fit_leak([[0.1, 0.1, 0.1], [0.1, 0.1]])


def test_leak_fit_refuses_too_few_samples():
    with pytest.raises(kcount.BenchError):
        kcount.fit_leak([[0.1], [0.2]])


def test_values_reads_printed_figures():
    log = "sample = 1.5e-01\nnoise line\nsample = 1.4e-01\ncount = 31\n"
    assert kcount.values(log, "sample") == [0.15, 0.14]
    assert kcount.values(log, "count") == [31.0]


def test_values_refuses_a_missing_figure():
    with pytest.raises(kcount.BenchError):
        kcount.values("count = 31\n", "sample")


def test_values_refuses_a_garbled_figure():
    with pytest.raises(ValueError):
        kcount.values("sample = 1.5e-0x1\n", "sample")


@pytest.mark.parametrize("p, charge", [(0.995, 1), (0.999, 2), (0.9995, 3), (0.9998, 4), (0.9999, 6)])
def test_charge_setting_follows_the_leak(p, charge):
    assert kcount.charge_setting(p) == charge


def test_charge_setting_refuses_a_leak_too_small_for_phase_one():
    with pytest.raises(kcount.BenchError):
        kcount.charge_setting(0.999999)
