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


# THRESHOLD

def tracked(threshold, start=0.0, steps=((7, 2e-3), (5, 0.5e-3), (7, 0.1e-3))):
    """States and bits of a normal-mode run tracking a threshold with shrinking steps."""
    y, states, bits = start, [], []
    for cycles, step in steps:
        for _ in range(cycles):
            bit = int(y > threshold)
            states.append(y)
            bits.append(bit)
            y += -step if bit else step
    return states, bits


@pytest.mark.parametrize("level", [3.1e-3, -7.45e-3, 0.0004])
def test_threshold_known_answer(level):
    states, bits = tracked(level)
    found, gap = kcount.threshold(states, bits)
    assert found == pytest.approx(level, abs=0.1e-3)
    assert 0 < gap <= 0.1e-3 + 1e-12


def tracked_with_gain(gain, p, offset, threshold=1.3e-3):
    references = kcount.tracking_references()
    y, states, bits = 0.0, [], []
    for reference in references:
        bit = int(y > threshold)
        states.append(y)
        bits.append(bit)
        y = p * y - gain * 2 * reference * (2 * bit - 1) + offset
    return states, bits, references


@pytest.mark.parametrize("gain, p, offset", [(0.91, 0.9996, -14e-6), (1.0, 0.999, 0.0), (0.6, 0.9999, 30e-6)])
def test_transfer_gain_known_answer(gain, p, offset):
    states, bits, references = tracked_with_gain(gain, p, offset)
    assert kcount.transfer_gain(states, bits, references, p, offset) == pytest.approx(gain, abs=1e-9)


def test_transfer_gain_skips_the_step_before_a_reference_change():
    # With no leak, a jump in that one step moves every later state alike and leaves the other steps whole.
    states, bits, references = tracked_with_gain(0.9, 1.0, 0.0)
    first_change = next(n for n in range(len(references) - 1) if references[n] != references[n + 1])
    states[first_change + 1:] = [state + 1e-3 for state in states[first_change + 1:]]
    assert kcount.transfer_gain(states, bits, references, 1.0, 0.0) == pytest.approx(0.9, abs=1e-9)


def test_transfer_gain_refuses_swapped_bits_and_garbled_input():
    states, bits, references = tracked_with_gain(0.9, 0.9995, 0.0)
    with pytest.raises(kcount.BenchError):
        kcount.transfer_gain(states, [1 - bit for bit in bits], references, 0.9995, 0.0)
    with pytest.raises(kcount.BenchError):
        kcount.transfer_gain(states[:-1], bits, references, 0.9995, 0.0)
    with pytest.raises(kcount.BenchError):
        kcount.transfer_gain(states, [2] + bits[1:], references, 0.9995, 0.0)
    with pytest.raises(kcount.BenchError):
        kcount.transfer_gain(states[:2], bits[:2], references[:2], 0.9995, 0.0)


def test_threshold_does_not_depend_on_order():
    states, bits = tracked(2.2e-3)
    assert kcount.threshold(states, bits) == kcount.threshold(states[::-1], bits[::-1])


def test_threshold_sign_follows_the_bits():
    states = [-1e-3, 0.5e-3, 2e-3, 3e-3]
    assert kcount.threshold(states, [0, 0, 1, 1])[0] == pytest.approx(1.25e-3)
    with pytest.raises(kcount.BenchError):
        kcount.threshold(states, [1, 1, 0, 0])


def test_threshold_refuses_one_sided_tracking():
    with pytest.raises(kcount.BenchError, match="both decisions"):
        kcount.threshold([1e-3, 2e-3, 3e-3], [1, 1, 1])


def test_threshold_refuses_garbled_input():
    with pytest.raises(kcount.BenchError):
        kcount.threshold([1e-3, 2e-3], [0, 2])
    with pytest.raises(kcount.BenchError):
        kcount.threshold([1e-3, 2e-3], [0])
    with pytest.raises(kcount.BenchError):
        kcount.threshold([], [])


def test_strobes_pair_states_and_bits():
    log = "strobe = 0\nstate = 1e-3\nbit = 0\nstrobe = 1\nstate = 3e-3\nbit = 1\n"
    assert kcount.strobes(log, with_bit=True) == ([1e-3, 3e-3], [0, 1])
    with pytest.raises(kcount.BenchError):
        kcount.strobes("strobe = 0\nstate = 1e-3\nstrobe = 1\nstate = 3e-3\nbit = 1\n", with_bit=True)
    with pytest.raises(kcount.BenchError):
        kcount.strobes("strobe = 0\nstrobe = 1\nstate = 3e-3\n")


# DECK TEXT

def test_trim_body_resolves_includes():
    text = "\n".join([
        "trim search",
        ".include rig.inc",
        ".INC '../cells/pavleak.spice'",
        ".include ../cells/pavleak_core.spice",
        ".include $ROOT/cells/pavleak_core.spice",
        ".include /opt/other/models.lib",
        "vx a 0 1",
        ".END",
    ])
    body = kcount.trim_body(text).splitlines()
    assert body == [f".include {kcount.ROOT / 'benches' / 'rig.inc'}", ".include /opt/other/models.lib", "vx a 0 1"]


def test_trim_body_keeps_other_cells():
    body = kcount.trim_body("title\n.include ../cells/pavleak_ota.spice\n.end\n")
    assert body == f".include {kcount.ROOT / 'cells' / 'pavleak_ota.spice'}"


def test_pwl_known_answer():
    assert kcount.pwl([(1e-6, 0.6)], 0.55) == (
        "pwl(0.000000000e+00 0.550000000 1.000000000e-06 0.550000000 1.002000000e-06 0.600000000)")


def test_rig_replaces_named_sources_only():
    text = kcount.rig({"vinp": "vinp inp_s 0 0.6"})
    assert "vinp inp_s 0 0.6" in text.splitlines()
    assert any(line.startswith("vinn ") for line in text.splitlines())
    with pytest.raises(kcount.BenchError, match="vnothing"):
        kcount.rig({"vnothing": "vnothing a 0 1"})


def test_count_schedule_order():
    plan = kcount.count_schedule(0.02)
    tracking_end, test_level = plan["inputs"]
    assert tracking_end == (kcount.switch_time(plan["tracking"]), 0.02)
    assert plan["references"][-1] == (kcount.switch_time(plan["tracking"]), 0.0)
    assert test_level[1] == kcount.TEST_LEVEL
    # The test level is in before the last normal cycle, and TEST_START rises in its high phase.
    assert test_level[0] < kcount.edge(plan["test_cycle"]) < plan["start"]
    assert plan["start"] < kcount.edge(plan["test_cycle"]) + kcount.TCLK / 2
    assert plan["first_bit"] == plan["test_cycle"] + 1


# MODEL THRESHOLD

@pytest.mark.parametrize("pol, start, shift", [(0, 40e-3, -1), (1, -40e-3, 1)])
def test_model_threshold_moves_the_count(tmp_path, pol, start, shift):
    zero = kcount.run_test(p=0.9995, level=kcount.TEST_LEVEL, pol=pol, charge=0, y0=start, workdir=tmp_path)
    raised = kcount.run_test(p=0.9995, vcmp=1.2e-3, level=kcount.TEST_LEVEL, pol=pol, charge=0, y0=start,
                             workdir=tmp_path)
    assert raised["k"] - zero["k"] == shift


def test_charging_step_reaches_the_phase_one_level():
    assert kcount.charging_step(57.9e-3, -14e-6) * kcount.CHARGE_CYCLES + kcount.TEST_LEVEL == pytest.approx(57.9e-3)
    assert kcount.charging_step(-90e-3, 5e-6) < 0


@pytest.mark.parametrize("charged", [1.95, -0.45, float("nan")])
def test_charging_step_refuses_a_level_outside_the_linear_range(charged):
    with pytest.raises(kcount.BenchError, match="linear range"):
        kcount.charging_step(charged, 720e-6)


def test_errors_catch_a_failed_measure():
    log = ("No. of Data Rows : 328\nError: measure  tx  when(WHEN) : out of interval\n"
           " meas tran tx when v(a)=0.5 rise=3 failed!\nNote: Simulation executed from .control section\n")
    assert len(kcount.errors(log)) == 2
    assert kcount.errors("state = 1e-3\nNote: Dynamic gmin stepping completed\n") == []


def test_state_is_read_before_the_cycle_edge():
    # The state a strobe decides on is the settled end of the phi2 before, 20 ns ahead of the CLK edge.
    assert kcount.state_time(3) == pytest.approx(kcount.RELEASE + 3 * kcount.TCLK - 20e-9, abs=1e-15)
    assert kcount.state_time(3) < kcount.edge(3)
    loop = kcount.strobe_loop(0, 4)
    assert "meas tran y_at find y at=$&t_state" in loop
    assert "find y at=$&t_strobe" not in loop
