import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_logic", ROOT / "tests" / "logic" / "run_logic.py")
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)


def test_figure_read_among_other_lines():
    output = "k_pos = 68\nk_neg = 31\nfailures = 0\n"
    assert run_logic.read_figure(output, "failures") == 0
    assert run_logic.read_figure("FAIL at 3 ns: x\nfailures = 12\n", "failures") == 12
    assert run_logic.read_figure("unknown_outputs = 2\n", "unknown_outputs") == 2


@pytest.mark.parametrize("output", [
    "",
    "failures = 1x\n",
    "failures = -1\n",
    "failures =\n",
    "failures = 0\nfailures = 0\n",
    "unknown_outputs = 0\n",
])
def test_garbled_figure_fails(output):
    with pytest.raises(run_logic.BenchError):
        run_logic.read_figure(output, "failures")


def test_every_source_exists():
    for figure, tops in run_logic.BENCHES.values():
        for sources, top in tops:
            for source in sources:
                assert (ROOT / source).is_file(), source
            assert any(f"module {top};" in (ROOT / source).read_text() for source in sources)


def test_figures_add_up(monkeypatch, capsys, tmp_path):
    counts = {"tb_pavleak_seq": 2, "tb_pavleak_burst": 3}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run_logic, "run_top", lambda sources, top, figure, folder: counts[top])
    assert run_logic.main(["bench"]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 5"]


def test_one_bench_without_figure_voids_the_total(monkeypatch, capsys, tmp_path):
    def run_top(sources, top, figure, folder):
        if top == "tb_pavleak_burst":
            raise run_logic.BenchError(f"{top} crashed (exit 1)")
        return 0

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run_logic, "run_top", run_top)
    assert run_logic.main(["bench"]) == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "tb_pavleak_burst crashed" in captured.err


def write_bench(folder, body):
    source = folder / "tb_probe.sv"
    source.write_text(f"module tb_probe;\n    initial begin\n{body}\n    end\nendmodule\n")
    return [str(source)]


def test_simulated_bench_gives_its_figure(tmp_path, capsys):
    sources = write_bench(tmp_path, '        $display("FAIL at 1 ns: probe");\n'
                                    '        $display("failures = 1");\n        $finish;')
    assert run_logic.run_top(sources, "tb_probe", "failures", tmp_path) == 1
    assert capsys.readouterr().out == "FAIL at 1 ns: probe\n"


@pytest.mark.parametrize("body", [
    '        $display("failures = one");\n        $finish;',
    '        $display("failures = 0");\n        $fatal(1, "probe");',
    '        $display("failures = 0")\n        $finish;',
])
def test_broken_bench_fails(tmp_path, body):
    with pytest.raises(run_logic.BenchError):
        run_logic.run_top(write_bench(tmp_path, body), "tb_probe", "failures", tmp_path)
