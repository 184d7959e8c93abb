import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "runs"))

import ci_time  # noqa: E402


def make_run(out, bench, run, start, end, command="run"):
    folder = out / "spec" / bench / run
    folder.mkdir(parents=True)
    cmd = folder / f"{command}.log.cmd"
    log = folder / f"{command}.log"
    cmd.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))
    return folder


def test_sums_and_order(tmp_path):
    make_run(tmp_path, "mean128", "tt_vin_0", 1000.0, 2200.0)
    make_run(tmp_path, "mean128", "fast_vin_0", 1100.0, 2900.0)
    make_run(tmp_path, "kcount", "tt", 1000.0, 1600.0, command="command")
    records = ci_time.run_folders(tmp_path)
    benches = ci_time.summary(records)
    assert benches["mean128"]["runs"] == 2
    assert benches["mean128"]["seconds"] == pytest.approx(3000.0)
    assert benches["mean128"]["longest"] == pytest.approx(1800.0)
    assert benches["kcount"]["seconds"] == pytest.approx(600.0)
    text = ci_time.table(records)
    assert text.index("| mean128 |") < text.index("| kcount |")
    assert "last to finish: mean128" in text
    assert "wall time of the spec check 31.7 min" in text


def test_longest_and_last_in_both_orders(tmp_path):
    make_run(tmp_path, "trim", "slow_sample_1", 0.0, 500.0)
    make_run(tmp_path, "trim", "slow_sample_2", 100.0, 200.0)
    make_run(tmp_path, "wake", "tt_edge_0", 50.0, 700.0)
    benches = ci_time.summary(ci_time.run_folders(tmp_path))
    assert benches["trim"]["longest"] == pytest.approx(500.0)
    assert benches["trim"]["end"] == pytest.approx(500.0)
    assert benches["trim"]["start"] == pytest.approx(0.0)
    assert "last to finish: wake" in ci_time.table(ci_time.run_folders(tmp_path))


def test_last_file_ends_the_run(tmp_path):
    folder = make_run(tmp_path, "kcount", "tt", 0.0, 100.0, command="command")
    later = folder / "count.log"
    later.write_text("x\n")
    os.utime(later, (400.0, 400.0))
    benches = ci_time.summary(ci_time.run_folders(tmp_path))
    assert benches["kcount"]["seconds"] == pytest.approx(400.0)


def test_unfinished_run_fails(tmp_path):
    folder = make_run(tmp_path, "wake", "tt_edge_0", 0.0, 10.0)
    (folder / "run.log").unlink()
    with pytest.raises(ci_time.TimeError):
        ci_time.run_folders(tmp_path)


def test_missing_start_fails(tmp_path):
    folder = make_run(tmp_path, "wake", "tt_edge_0", 0.0, 10.0)
    (folder / "run.log.cmd").unlink()
    with pytest.raises(ci_time.TimeError):
        ci_time.run_folders(tmp_path)


def test_empty_or_wrong_folder_fails(tmp_path):
    with pytest.raises(ci_time.TimeError):
        ci_time.run_folders(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(ci_time.TimeError):
        ci_time.run_folders(tmp_path)
    assert ci_time.main([str(tmp_path / "nowhere")]) == 1
