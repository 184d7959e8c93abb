import importlib.util
import itertools
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("drive_decode", ROOT / "benches" / "drive_decode.py")
drive_decode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drive_decode)

SUPPLY = 1.2
OUTPUTS = sorted(drive_decode.expected({name: 0 for name in drive_decode.INPUTS}))


def ideal_rows():
    """One row per input state, outputs as the truth table says, in volts."""
    rows = []
    for bits in itertools.product([0, 1], repeat=len(drive_decode.INPUTS)):
        state = dict(zip(drive_decode.INPUTS, bits))
        want = drive_decode.expected(state)
        row = {"vddd": SUPPLY}
        row.update({name: SUPPLY * state[name] for name in drive_decode.INPUTS})
        row.update({name: SUPPLY * want[name] for name in OUTPUTS})
        rows.append(row)
    return rows


def write_table(path, rows, names=None):
    names = names or ["vddd"] + drive_decode.INPUTS + OUTPUTS
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(f"v({name})" for name in names) + "\n")
        for i, row in enumerate(rows):
            handle.write(f" {i * 4e-8:.6e} " + " ".join(f"{row[name]:.6e}" for name in names) + "\n")
    return path


# KNOWN ANSWERS

def test_ideal_table_has_no_failure(tmp_path):
    table = drive_decode.read_table(write_table(tmp_path / "ok.txt", ideal_rows()))
    assert drive_decode.count_failures(table) == (0, 1024)


def test_swapped_reference_legs_fail_in_each_affected_state(tmp_path):
    rows = ideal_rows()
    for row in rows:
        row["e2ra"], row["e2rb"] = row["e2rb"], row["e2ra"]
    table = drive_decode.read_table(write_table(tmp_path / "swap.txt", rows))
    # E2RA and E2RB differ wherever PH2D is high, PD low and SEL_REF is 00: 1024 / 16 states, two wrong each
    assert drive_decode.count_failures(table) == (128, 1024)


def test_enable_left_on_in_power_down_fails(tmp_path):
    rows = ideal_rows()
    for row in rows:
        if row["pd"] and row["ph2"]:
            row["e2v"] = SUPPLY
    table = drive_decode.read_table(write_table(tmp_path / "pd.txt", rows))
    assert drive_decode.count_failures(table) == (256, 1024)


def test_sampling_plates_left_floating_in_power_down_fail(tmp_path):
    rows = ideal_rows()
    for row in rows:
        if row["pd"]:
            row["e1g"], row["e1gb"] = 0.0, SUPPLY
    table = drive_decode.read_table(write_table(tmp_path / "float.txt", rows))
    # Both E1G and E1GB are wrong in each of the 512 PD states
    assert drive_decode.count_failures(table) == (1024, 1024)


def test_missing_state_counts_once(tmp_path):
    rows = ideal_rows()[:-1]
    table = drive_decode.read_table(write_table(tmp_path / "short.txt", rows))
    assert drive_decode.count_failures(table) == (1, 1023)


def test_output_between_levels_fails(tmp_path):
    rows = ideal_rows()
    rows[5]["e1sb"] = 0.5 * SUPPLY
    rows[9]["p2"] = 0.15 * SUPPLY
    table = drive_decode.read_table(write_table(tmp_path / "mid.txt", rows))
    assert drive_decode.count_failures(table) == (2, 1024)


def test_levels_scale_with_supply():
    assert drive_decode.level(0.95, 1.0) == 1
    assert drive_decode.level(0.95, 1.2) is None
    assert drive_decode.level(0.09, 1.0) == 0
    assert drive_decode.level(0.11, 1.0) is None


# BROKEN INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        drive_decode.read_table(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    names = ["vddd"] + drive_decode.INPUTS + [name for name in OUTPUTS if name != "e2tb"]
    table = drive_decode.read_table(write_table(tmp_path / "cols.txt", ideal_rows(), names))
    with pytest.raises(ValueError, match="e2tb"):
        drive_decode.count_failures(table)


def test_garbled_line_fails(tmp_path):
    path = write_table(tmp_path / "bad.txt", ideal_rows())
    with open(path, "a") as handle:
        handle.write(" 4.1e-05 1.2 nan? 0 0\n")
    with pytest.raises(ValueError):
        drive_decode.read_table(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        drive_decode.read_table(path)


def test_input_between_levels_fails(tmp_path):
    rows = ideal_rows()
    rows[3]["bit"] = 0.5 * SUPPLY
    table = drive_decode.read_table(write_table(tmp_path / "input.txt", rows))
    with pytest.raises(ValueError, match="input"):
        drive_decode.count_failures(table)


def test_script_exits_nonzero_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["drive_decode.py"])
    with pytest.raises(FileNotFoundError):
        drive_decode.main()
