import pytest

from benches import deck_bench, kcount

HEADER = "* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1 reltol=1e-4 method=gear\n.temp 27\n.param vdd=1.2\n.param vddd=1.2\n.param vin=-0.5\n"
DECK = "mean128 test deck\n.param tclk=1u vin=0.5\n.include rig.inc\n.option rshunt=1e12\n.tran 10n 132u\n.end\n"
CLEAN = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nones = 3.20000e+01\ny0 = 6.9e-05\n"
         "y128 = -9.4e-03\nfull_scale = 2.5e-01\ninput_fs = -5.0e-01\nerror_pct_fs        =  0.00000e+00\nStack = 0 bytes.\n"
         "Total analysis time (seconds) = 12.5\n")
STOPPED = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ndoAnalyses: TRAN:  Timestep too small; time = 1.80079e-05, timestep = 1.25e-20: trouble with node \"ibias\"\n"


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """A run folder as signoff gives a command bench, and ngspice replaced by a list of logs, one a run."""
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* cells\n")
    deck = tmp_path / "mean128.sp"
    deck.write_text(DECK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    runs = {"logs": [], "decks": [], "deck": deck}
    real_run = kcount.subprocess.run

    def run(command, **kwargs):
        if command[0] != "ngspice":
            return real_run(command, **kwargs)
        runs["decks"].append(kcount.Path(command[-1]).read_text())
        return kcount.subprocess.CompletedProcess(command, 0, runs["logs"].pop(0), "")

    monkeypatch.setattr(kcount.subprocess, "run", run)
    return runs


def test_the_header_parameters_follow_the_decks_own(signoff_run):
    lines = deck_bench.deck_text(signoff_run["deck"]).split("\n")
    own = lines.index(".param tclk=1u vin=0.5")
    assert lines.index(".param vin=-0.5") > own
    assert lines.index(".param vdd=1.2") > own
    assert lines.index(deck_bench.SPARES) == lines.index(".end") - 1


def test_the_option_stands_after_the_header_and_before_the_decks_own(signoff_run):
    lines = deck_bench.deck_text(signoff_run["deck"], "reltol=3e-4").split("\n")
    header = lines.index(f".include {signoff_run['deck'].parent / 'header.spice'}")
    option = lines.index(".option reltol=3e-4")
    assert header < option < lines.index(".option rshunt=1e12")
    assert not any(line.startswith(".option") for line in deck_bench.deck_text(signoff_run["deck"]).split("\n")[:option])


def test_a_header_without_vdd_fails(signoff_run, tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    with pytest.raises(deck_bench.BenchError, match="vdd"):
        deck_bench.deck_text(signoff_run["deck"])


def test_a_missing_or_empty_deck_fails(signoff_run, tmp_path):
    with pytest.raises(deck_bench.BenchError, match="no deck"):
        deck_bench.deck_text(tmp_path / "none.sp")
    (tmp_path / "empty.sp").write_text("")
    with pytest.raises(deck_bench.BenchError, match="title"):
        deck_bench.deck_text(tmp_path / "empty.sp")


def test_measures_keep_the_values_and_drop_the_memory_lines():
    assert deck_bench.measures(CLEAN) == ["ones = 3.20000e+01", "y0 = 6.9e-05", "y128 = -9.4e-03", "full_scale = 2.5e-01",
                                          "input_fs = -5.0e-01", "error_pct_fs        =  0.00000e+00"]


@pytest.mark.parametrize("log, message", [("ones = 1\n", "no analysis"),
                                          ("Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\n", "not 27"),
                                          ("Doing analysis at TEMP = 27.000000 and TNOM = 27\nDoing analysis at TEMP = -40.000000 and TNOM = 27\n",
                                           "not 27")])
def test_a_run_at_another_temperature_or_with_no_analysis_fails(monkeypatch, log, message):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(deck_bench.BenchError, match=message):
        deck_bench.check_temperature(log)


def test_a_clean_run_prints_its_measures_and_the_post_figures(signoff_run, capsys):
    signoff_run["logs"] = [CLEAN]
    deck_bench.main([str(signoff_run["deck"]), "--post", str(kcount.ROOT / "benches" / "mean128.py")])
    out = capsys.readouterr().out
    assert "ones = 3.20000e+01" in out
    assert "Stack" not in out
    # (64 - 128 + (-9.4e-3 - 6.9e-5) / 0.25) / 128 = -0.5002959 FS against -0.5: 0.0296 %FS
    assert "residue_error_pct_fs = 0.0296" in out
    assert (signoff_run["deck"].parent / "run.log").read_text() == CLEAN
    assert len(signoff_run["decks"]) == 1


def test_a_stopped_run_runs_again_and_its_rerun_gives_the_figures(signoff_run, capsys):
    signoff_run["logs"] = [STOPPED, CLEAN]
    deck_bench.main([str(signoff_run["deck"]), "--option", "reltol=3e-4"])
    out = capsys.readouterr().out
    assert "mean128_stall_us = 18.00790" in out
    assert "ones = 3.20000e+01" in out
    first, second = signoff_run["decks"]
    assert ".option reltol=3e-4" in first
    assert second.split("\n").index(kcount.RETRY_OPTION) > second.split("\n").index(".option reltol=3e-4")


def test_a_rerun_that_stops_too_fails(signoff_run):
    signoff_run["logs"] = [STOPPED, STOPPED]
    with pytest.raises(deck_bench.BenchError, match="mean128_retry"):
        deck_bench.main([str(signoff_run["deck"])])


def test_a_failing_post_script_fails_the_bench(signoff_run):
    signoff_run["logs"] = [CLEAN.replace("ones = 3.20000e+01\n", "")]
    with pytest.raises(deck_bench.BenchError, match="mean128.py failed"):
        deck_bench.main([str(signoff_run["deck"]), "--post", str(kcount.ROOT / "benches" / "mean128.py")])


def test_a_run_that_printed_no_measure_fails(signoff_run):
    signoff_run["logs"] = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"]
    with pytest.raises(deck_bench.BenchError, match="no measure"):
        deck_bench.main([str(signoff_run["deck"])])
