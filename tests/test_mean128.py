import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "mean128.py"
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("mean128", SCRIPT)
mean128 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mean128)

FULL_SCALE = 0.25


def modulate(x, y0=0.0, gain=1.0, decisions=128):
    """Ideal first-order loop from y0, in FS: the count of ones and the state after the last transfer."""
    y, ones = y0, 0
    for _ in range(decisions):
        feedback = 1 if y >= 0 else -1
        ones += feedback > 0
        y += gain * (x - feedback)
    return ones, y


def measures(ones, y0, y128, vin, full_scale=FULL_SCALE):
    """The deck's measures, states in volts."""
    return {"ones": ones, "y0": y0 * full_scale, "y128": y128 * full_scale,
            "full_scale": full_scale, "input_fs": vin}


def write_log(folder, values, extra=()):
    """A run.log holding the measures as ngspice prints them."""
    lines = ["No. of Data Rows : 15634", "  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}= {value: e}" for name, value in values.items()]
    lines += list(extra) + ["", "Total analysis time (seconds) = 1187.2"]
    path = Path(folder) / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)


def printed(output, name):
    found = [line.split("=")[1] for line in output.splitlines() if line.split("=")[0].strip() == name]
    assert len(found) == 1, output
    return float(found[0])


# KNOWN ANSWERS

@pytest.mark.parametrize("x, y0", [(0.3, 0.0), (-0.37, 0.0), (0.51, 0.0), (0.05, 0.8), (-0.2, -0.45)])
def test_residue_recovers_input(x, y0):
    ones, y128 = modulate(x, y0)
    # A residue this large puts a wrong sign at least 0.47 %FS off and a factor of 2 at least 0.23 %FS off.
    assert abs(y128 - y0) >= 0.3
    assert mean128.residue_mean(ones, y0, y128) == pytest.approx(x, abs=1e-12)


@pytest.mark.parametrize("x", [-0.5, 0.0, 0.5])
def test_round_inputs_read_zero(x):
    ones, y128 = modulate(x)
    mean, error = mean128.figures(measures(ones, 0.0, y128, x))
    assert mean == pytest.approx(x, abs=1e-12)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_start_and_end_states_are_not_swapped():
    ones, y128 = modulate(0.2, y0=-0.5)
    right = mean128.residue_mean(ones, -0.5, y128)
    swapped = mean128.residue_mean(ones, y128, -0.5)
    assert right == pytest.approx(0.2, abs=1e-12)
    assert abs(swapped - 0.2) > 0.005


def test_residue_is_divided_by_the_gain():
    ones, y128 = modulate(0.3, gain=0.8)
    assert mean128.residue_mean(ones, 0.0, y128, gain=0.8) == pytest.approx(0.3, abs=1e-12)
    assert mean128.residue_mean(ones, 0.0, y128) == pytest.approx(0.3 - 0.25 * y128 / 128, abs=1e-12)


def test_states_are_taken_in_units_of_the_printed_full_scale():
    ones, y128 = modulate(0.3)
    mean, _ = mean128.figures(measures(ones, 0.0, y128, 0.3, full_scale=0.5))
    assert mean == pytest.approx(0.3, abs=1e-12)


def test_gain_error_stays_within_its_stated_bound():
    ones, y128 = 96, 1.5
    moved = mean128.residue_mean(ones, 0.0, y128, gain=1.01) - mean128.residue_mean(ones, 0.0, y128)
    assert 0.0115 < abs(moved) * 100 < 0.012


def test_input_off_a_round_level_reads_one_percent(tmp_path):
    # 2.5 mV above +0.5 FS, as an input-referred error would be, while the deck names 0.5
    ones, y128 = modulate(0.51)
    bit_count_error = abs(2 * ones / 128 - 1 - 0.5) * 100
    assert bit_count_error / 1.5625 == pytest.approx(round(bit_count_error / 1.5625), abs=1e-12)
    assert bit_count_error < 0.8
    done = run_script(write_log(tmp_path, measures(ones, 0.0, y128, 0.5)).parent)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "residue_error_pct_fs") == pytest.approx(1.0, abs=1e-3)
    assert printed(done.stdout, "residue_mean_fs") == pytest.approx(0.51, abs=1e-5)


def test_input_below_a_round_level_reads_one_percent(tmp_path):
    ones, y128 = modulate(-0.51)
    done = run_script(write_log(tmp_path, measures(ones, 0.0, y128, -0.5)).parent)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "residue_error_pct_fs") == pytest.approx(1.0, abs=1e-3)
    assert printed(done.stdout, "residue_mean_fs") == pytest.approx(-0.51, abs=1e-5)


def test_transistor_run_log():
    # tt at +0.5 FS: y0 = 0.066 mV and y128 = -9.844 mV, so the residue is -9.910 mV over 128 transfers
    values = mean128.read_run(CASES / "mean128_run.log")
    mean, error = mean128.figures(values)
    assert values["ones"] == 96
    assert values["input_fs"] == 0.5
    assert mean == pytest.approx(0.5 - 0.0099103 / 0.25 / 128, abs=1e-7)
    assert error == pytest.approx(0.03097, abs=1e-4)


# BAD INPUT

def test_missing_run_output_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no run output" in done.stderr
    assert "residue_error_pct_fs" not in done.stdout


def test_unset_run_folder_fails():
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)
    assert done.returncode != 0
    assert "residue_error_pct_fs" not in done.stdout


def test_garbled_transistor_run_log_fails():
    with pytest.raises(mean128.RunError, match="y128"):
        mean128.read_run(CASES / "mean128_garbled.log")


@pytest.mark.parametrize("name", ["ones", "y0", "y128", "full_scale", "input_fs"])
def test_each_missing_measure_fails(tmp_path, name):
    values = measures(96, 0.0, 0.1, 0.5)
    del values[name]
    done = run_script(write_log(tmp_path, values).parent)
    assert done.returncode != 0
    assert name in done.stderr


@pytest.mark.parametrize("text", ["nan", "1.2.3", "-", "inf"])
def test_unparsed_state_fails(tmp_path, text):
    values = measures(96, 0.0, 0.1, 0.5)
    del values["y128"]
    done = run_script(write_log(tmp_path, values, [f"y128                = {text}"]).parent)
    assert done.returncode != 0
    assert "y128" in done.stderr


def test_measure_printed_twice_fails(tmp_path):
    values = measures(96, 0.0, 0.1, 0.5)
    with pytest.raises(mean128.RunError, match="2 times"):
        mean128.read_run(write_log(tmp_path, values, ["y0                  =  1.000000e-03"]))


def test_failed_measure_fails(tmp_path):
    values = measures(96, 0.0, 0.1, 0.5)
    failed = [" .meas tran y128p find v(xdut.outp) at={tedge+129*tclk-tsettle} failed!"]
    with pytest.raises(mean128.RunError, match="failed"):
        mean128.read_run(write_log(tmp_path, values, failed))


@pytest.mark.parametrize("ones", [95.5, -1, 129])
def test_count_outside_the_decisions_fails(ones):
    with pytest.raises(mean128.RunError, match="ones"):
        mean128.residue_mean(ones, 0.0, 0.0)


def test_zero_full_scale_fails():
    with pytest.raises(mean128.RunError, match="full_scale"):
        mean128.figures(measures(96, 0.0, 0.1, 0.5, full_scale=0.0))
