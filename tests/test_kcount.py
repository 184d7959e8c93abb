import pytest

from benches import kcount


def decay(start, p, drift, cycles):
    states = [start]
    for _ in range(cycles):
        states.append(p * states[-1] + drift)
    return states


# LEAK

@pytest.mark.parametrize("p, drift, sign", [(0.999, 20e-6, 1), (0.99973, -12e-6, 1), (0.9991, 8e-6, -1)])
def test_leak_fit_recovers_p(p, drift, sign):
    states = decay(sign * 0.198, p, drift, kcount.LEAK_CYCLES)
    assert kcount.fit_leak(states, drift, sign) == pytest.approx(p, abs=1e-10)


def test_leak_fit_follows_the_sign_of_the_offset():
    # At 0.2 V a swapped offset of 20 uV moves 1 - p by 2e-4, near the whole leak of a 72 dB OTA.
    states = decay(0.198, 0.99973, 20e-6, kcount.LEAK_CYCLES)
    assert kcount.fit_leak(states, -20e-6, 1) == pytest.approx(0.99973 + 40e-6 / 0.198, abs=2e-6)


def test_leak_fit_leaves_out_the_step_after_the_charge():
    states = decay(0.198, 0.9995, 0.0, kcount.LEAK_CYCLES)
    states[0] += 3e-3
    assert kcount.fit_leak(states, 0.0, 1) == pytest.approx(0.9995, abs=1e-10)


def test_leak_fit_refuses_a_state_of_the_wrong_sign_or_size():
    with pytest.raises(kcount.BenchError, match="did not hold"):
        kcount.fit_leak(decay(0.198, 0.999, 0.0, 5), 0.0, -1)
    with pytest.raises(kcount.BenchError, match="did not hold"):
        kcount.fit_leak(decay(0.05, 0.999, 0.0, 5), 0.0, 1)


def test_leak_fit_refuses_too_few_states_and_a_growing_state():
    with pytest.raises(kcount.BenchError, match="too few"):
        kcount.fit_leak([0.2, 0.1998, 0.1996], 0.0, 1)
    with pytest.raises(kcount.BenchError, match="outside"):
        kcount.fit_leak(decay(0.15, 1.001, 0.0, 5), 0.0, 1)


# TRIM OFFSET

TRIM_LOG = """window 0 code 256 offset_uv -12.3452
window 1 code 257 offset_uv 5.66541
window 2 code 257 offset_uv 4.81015
window 3 code 256 offset_uv -41.0511
window 4 code 258 offset_uv 59.8296
residual_uv = 4.8101500000e+00
best_code = 2.5700000000e+02
"""


def test_trim_offset_keeps_the_sign_of_the_best_window():
    assert kcount.trim_offset(TRIM_LOG, 257, 4.81015) == pytest.approx(4.81015e-6)
    negative = TRIM_LOG.replace("offset_uv 4.81015", "offset_uv -4.81015")
    assert kcount.trim_offset(negative, 257, 4.81015) == pytest.approx(-4.81015e-6)


def test_trim_offset_reads_windows_that_print_their_start():
    log = ("window 1 code 257 start_uv 20.6851 offset_uv 40.1524\n"
           "window 2 code 256 start_uv -29.6187 offset_uv -9.72537\n"
           "window 3 code 255 start_uv -98.0652 offset_uv -44.9664\n")
    assert kcount.trim_offset(log, 256, 9.725365) == pytest.approx(-9.72537e-6)
    with pytest.raises(kcount.BenchError, match="no window"):
        kcount.trim_offset(log, 256, 29.6187)


def test_trim_offset_does_not_depend_on_window_order():
    lines = TRIM_LOG.splitlines()
    assert kcount.trim_offset("\n".join(lines[::-1]), 257, 4.81015) == kcount.trim_offset(TRIM_LOG, 257, 4.81015)


def test_trim_offset_refuses_a_missing_or_ambiguous_window():
    with pytest.raises(kcount.BenchError, match="no window"):
        kcount.trim_offset(TRIM_LOG, 259, 4.81015)
    with pytest.raises(kcount.BenchError, match="no window"):
        kcount.trim_offset(TRIM_LOG, 257, 4.9)
    with pytest.raises(kcount.BenchError, match="both signs"):
        kcount.trim_offset(TRIM_LOG + "window 5 code 257 offset_uv -4.81015\n", 257, 4.81015)


# CAPACITOR RATIO

def sc_netlist(cs_coupling=5.5e-15, ci_coupling=12.9e-15, extra=""):
    units = []
    for plus, minus in (("rpp", "lpp"), ("rpn", "lpn"), ("XN", "OUTP"), ("XP", "OUTN")):
        units += [f"X{len(units)} {plus} {minus} cap_cmim l=12.86u w=12.86u" for _ in range(4)]
    return "\n".join([
        "* pavleak_sc",
        ".subckt pavleak_sc INP INN VREFP VREFN VCM XP XN OUTP OUTN",
        "+ E1R E1RB VDDA VSS",
        *units,
        "X90 VSS VSS cap_cmim l=12.86u w=12.86u",
        "X91 VSS VSS cap_cmim l=12.86u w=12.86u",
        "X92 lpp E1S INP VSS sg13_lv_nmos w=2u l=0.6u",
        f"Cw1 lpp rpp {cs_coupling}",
        f"Cw2 lpn rpn {cs_coupling}",
        f"Cw3 OUTP XN {ci_coupling}",
        f"Cw4 OUTN XP {ci_coupling}",
        "Cw5 XN rpp 12e-15",
        "Cw6 OUTP lpp 11e-15",
        extra,
        ".ends pavleak_sc",
        ".subckt other A B",
        "X1 A B cap_cmim l=10u w=10u",
        ".ends other",
    ])


def test_capacitor_ratio_known_answer():
    unit = 1.5e-15 * 12.86 ** 2 + 40e-18 * 4 * 12.86
    found = kcount.capacitor_ratio(sc_netlist(), 1.5e-15)
    assert found["ratio"] == pytest.approx((4 * unit + 5.5e-15) / (4 * unit + 12.9e-15), rel=1e-12)
    assert found["cs"] == pytest.approx(4 * unit + 5.5e-15, rel=1e-12)
    assert (found["units"], found["dummies"]) == (4, 2)


def test_capacitor_ratio_tells_cs_from_ci():
    assert kcount.capacitor_ratio(sc_netlist(20e-15, 0.0), 1.5e-15)["ratio"] > 1
    assert kcount.capacitor_ratio(sc_netlist(0.0, 20e-15), 1.5e-15)["ratio"] < 1


def test_capacitor_ratio_follows_the_corner_density():
    low = kcount.capacitor_ratio(sc_netlist(), 0.9 * 1.5e-15)["ratio"]
    high = kcount.capacitor_ratio(sc_netlist(), 1.1 * 1.5e-15)["ratio"]
    assert low < high < 1


def test_capacitor_ratio_refuses_missing_or_strange_units():
    with pytest.raises(kcount.BenchError, match="definitions"):
        kcount.capacitor_ratio(sc_netlist().replace("pavleak_sc", "pavleak_sx"), 1.5e-15)
    with pytest.raises(kcount.BenchError, match="neither"):
        kcount.capacitor_ratio(sc_netlist(extra="X95 XP VCM cap_cmim l=12.86u w=12.86u"), 1.5e-15)
    with pytest.raises(kcount.BenchError, match="unequal"):
        kcount.capacitor_ratio(sc_netlist(extra="X95 rpp lpp cap_cmim l=12.86u w=12.86u"), 1.5e-15)
    no_ci = "\n".join(line for line in sc_netlist().splitlines() if "XP OUTN cap_cmim" not in line)
    with pytest.raises(kcount.BenchError, match="not two of each"):
        kcount.capacitor_ratio(no_ci, 1.5e-15)
    with pytest.raises(kcount.BenchError, match="l and w"):
        kcount.capacitor_ratio(sc_netlist(extra="X95 rpp lpp cap_cmim l=12.86u"), 1.5e-15)


def test_capacitor_ratio_of_the_schematic_is_one():
    found = kcount.capacitor_ratio((kcount.ROOT / "cells" / "pavleak_sc.spice").read_text(), 1.5e-15)
    assert found["ratio"] == pytest.approx(1.0, abs=1e-12)


CAP_LIBRARY = """.LIB cap_typ
.param cap_carea = 1.5E-15
.ENDL cap_typ
.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.ENDL cap_wcs
.LIB cap_odd
.param cap_carea = {area*2}
.ENDL cap_odd
"""


@pytest.mark.parametrize("section, density", [("cap_typ", 1.5e-15), ("cap_wcs", 1.65e-15)])
def test_cap_density_reads_the_header_section(tmp_path, section, density):
    library = tmp_path / "cornerCAP.lib"
    library.write_text(CAP_LIBRARY)
    header = f".lib {tmp_path}/cornerMOSlv.lib mos_tt\n.lib {library} {section}\n"
    assert kcount.cap_density(header) == pytest.approx(density, rel=1e-12)


def test_cap_density_refuses_what_it_cannot_read(tmp_path):
    library = tmp_path / "cornerCAP.lib"
    library.write_text(CAP_LIBRARY)
    with pytest.raises(kcount.BenchError, match="no section"):
        kcount.cap_density(f".lib {tmp_path}/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(kcount.BenchError, match="sets no"):
        kcount.cap_density(f".lib {library} cap_bcs\n")
    with pytest.raises(kcount.BenchError, match="product"):
        kcount.cap_density(f".lib {library} cap_odd\n")
    with pytest.raises(kcount.BenchError, match="does not exist"):
        kcount.cap_density(f".lib {tmp_path}/missing/cornerCAP.lib cap_typ\n")


@pytest.mark.parametrize("text, number", [("12.86u", 12.86e-6), ("1.25973e-14", 1.25973e-14), ("10MEG", 1e7),
                                          ("2f", 2e-15), ("0.5", 0.5)])
def test_si_known_answer(text, number):
    assert kcount.si(text) == pytest.approx(number, rel=1e-12)


def test_si_refuses_a_name():
    with pytest.raises(kcount.BenchError):
        kcount.si("cmim_core")


# PROBE DECK

def instance_names(text):
    return [kcount.tokens(line)[0].lower() for line in kcount.logical_lines(text)
            if kcount.tokens(line) and kcount.tokens(line)[0][0] in "xX"]


def test_probe_cell_moves_only_the_comparator_inputs():
    text = (kcount.ROOT / "cells" / "pavleak.spice").read_text()
    probe = kcount.probe_cell(text)
    lines = kcount.logical_lines(probe)
    assert kcount.tokens(lines[0])[:2] == [".subckt", "pavleak_probe"]
    assert kcount.tokens(lines[0])[-2:] == ["CMPP", "CMPN"]
    comparator = next(line for line in lines if line.startswith("xcomp"))
    assert kcount.tokens(comparator)[1:4] == ["CMPP", "CMPN", "STROBE"]
    assert instance_names(probe) == instance_names(text)
    assert ".ends pavleak_probe" in lines


def test_probe_cell_refuses_a_changed_comparator():
    text = (kcount.ROOT / "cells" / "pavleak.spice").read_text()
    with pytest.raises(kcount.BenchError, match="one xcomp"):
        kcount.probe_cell(text.replace("xcomp", "xlatch"))
    with pytest.raises(kcount.BenchError, match="inputs"):
        kcount.probe_cell(text.replace("xcomp OUTP OUTN", "xcomp OUTN OUTP"))


def test_probe_rig_keeps_the_instance_order():
    text = kcount.rig({})
    probe = kcount.probe_rig(text)
    device = next(line for line in kcount.logical_lines(probe) if line.startswith("xdut"))
    assert kcount.tokens(device)[-3:] == ["cmpp", "cmpn", "pavleak_probe"]
    assert instance_names(probe) == instance_names(text)
    with pytest.raises(kcount.BenchError, match="xdut"):
        kcount.probe_rig(text.replace("xdut", "xmod"))


def test_block_body_reads_every_leak_state():
    body = kcount.block_body(256, -1)
    assert f"while c <= {kcount.LEAK_CHARGE + kcount.LEAK_CYCLES}" in body
    assert f"while n < {kcount.SEARCH_STROBES}" in body
    assert "xcomp CMPP CMPN" in body
    # Each of the two charging cycles takes half of -0.2 V, so INP sits 50 mV under VCM.
    charging = [(kcount.switch_time(0), -0.1), (kcount.switch_time(kcount.LEAK_CHARGE), 0.0)]
    assert kcount.pwl([(time, 0.55 + level / 2) for time, level in charging], 0.55) in body
    assert kcount.input_lines(charging)["vinn"] in body


# THRESHOLD

def searched(threshold, strobes=kcount.SEARCH_STROBES):
    """Levels and bits of a search by halves, as the leak deck runs it."""
    low, high, level, levels, bits = -kcount.SEARCH_SPAN, kcount.SEARCH_SPAN, 0.0, [], []
    for _ in range(strobes):
        bit = int(level > threshold)
        levels.append(level)
        bits.append(bit)
        low, high = (low, level) if bit else (level, high)
        level = (low + high) / 2
    return levels, bits


@pytest.mark.parametrize("level", [3.1e-3, -7.45e-3, 0.0004, -0.194e-3])
def test_search_threshold_known_answer(level):
    found, gap = kcount.threshold(*searched(level))
    assert found == pytest.approx(level, abs=kcount.SEARCH_SPAN / 2 ** kcount.SEARCH_STROBES)
    assert 0 < gap <= 2 * kcount.SEARCH_SPAN / 2 ** kcount.SEARCH_STROBES + 1e-12


def test_search_refuses_a_threshold_outside_its_span():
    with pytest.raises(kcount.BenchError, match="both decisions"):
        kcount.threshold(*searched(17e-3))
    with pytest.raises(kcount.BenchError, match="both decisions"):
        kcount.threshold(*searched(-17e-3))


def test_search_parses_its_log():
    log = "search = 0\nsearch_level = 0.000000e+00\nsearch_bit = 1.000000e+00\n" \
          "search = 1\nsearch_level = -8.000000e-03\nsearch_bit = 0.000000e+00\n"
    assert kcount.search(log) == ([0.0, -8e-3], [1, 0])
    with pytest.raises(kcount.BenchError, match="no level or no bit"):
        kcount.search(log + "search = 2\nsearch_level = -4.0e-03\n")


def test_threshold_does_not_depend_on_order():
    levels, bits = searched(2.2e-3)
    assert kcount.threshold(levels, bits) == kcount.threshold(levels[::-1], bits[::-1])


def test_threshold_sign_follows_the_bits():
    levels = [-1e-3, 0.5e-3, 2e-3, 3e-3]
    assert kcount.threshold(levels, [0, 0, 1, 1])[0] == pytest.approx(1.25e-3)
    with pytest.raises(kcount.BenchError):
        kcount.threshold(levels, [1, 1, 0, 0])


def test_threshold_refuses_garbled_input():
    with pytest.raises(kcount.BenchError):
        kcount.threshold([1e-3, 2e-3], [0, 2])
    with pytest.raises(kcount.BenchError):
        kcount.threshold([1e-3, 2e-3], [0])
    with pytest.raises(kcount.BenchError):
        kcount.threshold([], [])


# DISCHARGE AND TRANSFER GAIN

def discharged(start, gain, p, drift, threshold=0.2e-3, polarity=0, cap=400):
    """States and bits of a phase II from start, up to and with the strobe whose bit ends the count."""
    y, states, bits = start, [], []
    first = None
    for _ in range(cap):
        bit = int(y > threshold)
        first = bit if first is None else first
        states.append(y)
        bits.append(bit)
        if bit != first:
            break
        y = p * y - gain * kcount.TEST_LEVEL * (2 * bit - 1) + drift
    return states, bits, len(states) - 1, first


@pytest.mark.parametrize("start, polarity", [(0.135, 0), (-0.09, 1)])
def test_step_gain_known_answer(start, polarity):
    states, bits, count, first = discharged(start, 0.9931, 0.99973, -11e-6, polarity=polarity)
    assert first == 1 - polarity
    states, bits = kcount.discharge(states, bits, count, first)
    assert kcount.step_gain(states, bits, 0.99973, -11e-6, kcount.TEST_LEVEL) == pytest.approx(0.9931, abs=1e-9)


def test_step_gain_of_a_read_at_the_strobe_fails_the_check():
    states, bits, count, first = discharged(0.135, 0.9931, 0.99973, -11e-6)
    dipped = [0.878 * state for state in states]
    gain = kcount.step_gain(dipped, bits, 0.99973, -11e-6, kcount.TEST_LEVEL)
    assert gain == pytest.approx(0.878 * 0.9931, abs=5e-3)
    with pytest.raises(kcount.BenchError, match="off the netlist"):
        kcount.check_gain(gain, 0.99287)


def test_step_gain_scales_with_the_level_and_bits():
    states, bits, count, first = discharged(0.05, 1.0, 0.9995, 0.0)
    states, bits = kcount.discharge(states, bits, count, first)
    assert kcount.step_gain(states, bits, 0.9995, 0.0, 2 * kcount.TEST_LEVEL) == pytest.approx(0.5, abs=1e-9)
    flipped = [1 - bit for bit in bits]
    assert kcount.step_gain(states, flipped, 0.9995, 0.0, kcount.TEST_LEVEL) == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("gain, passes", [(0.99287, True), (0.9740, True), (1.0120, True), (0.9720, False),
                                          (1.0140, False), (0.878, False)])
def test_check_gain_bound_both_ways(gain, passes):
    if passes:
        kcount.check_gain(gain, 0.99287)
    else:
        with pytest.raises(kcount.BenchError, match="at most 2 %"):
            kcount.check_gain(gain, 0.99287)


def test_discharge_refuses_bits_that_disagree_with_the_count():
    states, bits, count, first = discharged(0.02, 1.0, 0.9995, 0.0)
    with pytest.raises(kcount.BenchError, match="disagree"):
        kcount.discharge(states, bits, count - 1, first)
    with pytest.raises(kcount.BenchError, match="disagree"):
        kcount.discharge(states, bits, count, 1 - first)
    with pytest.raises(kcount.BenchError, match="phase II strobes"):
        kcount.discharge(states[:-1], bits[:-1], count, first)
    with pytest.raises(kcount.BenchError, match="too few"):
        kcount.discharge(states[:3], bits[:3], 2, first)


def test_discharge_keeps_only_the_counted_run():
    states, bits, count, first = discharged(0.02, 1.0, 0.9995, 0.0)
    kept_states, kept_bits = kcount.discharge(states + [0.0, 0.0], bits + [1, 1], count, first)
    assert (kept_states, kept_bits) == (states, bits)


# LOG READING

def test_values_reads_printed_figures():
    log = "state = 1.5e-01\nnoise line\nstate = 1.4e-01\ncount = 31\n"
    assert kcount.values(log, "state") == [0.15, 0.14]
    assert kcount.values(log, "count") == [31.0]


def test_values_refuses_a_missing_figure():
    with pytest.raises(kcount.BenchError):
        kcount.values("count = 31\n", "state")


def test_values_refuses_a_garbled_figure():
    with pytest.raises(ValueError):
        kcount.values("state = 1.5e-0x1\n", "state")


def test_strobes_pair_states_and_bits():
    log = "strobe = 0\nstate = 1e-3\nbit = 0\nstrobe = 1\nstate = 3e-3\nbit = 1\n"
    assert kcount.strobes(log, with_bit=True) == ([1e-3, 3e-3], [0, 1])
    with pytest.raises(kcount.BenchError):
        kcount.strobes("strobe = 0\nstate = 1e-3\nstrobe = 1\nstate = 3e-3\nbit = 1\n", with_bit=True)
    with pytest.raises(kcount.BenchError):
        kcount.strobes("strobe = 0\nstrobe = 1\nstate = 3e-3\n")


def test_errors_catch_a_failed_measure():
    log = ("No. of Data Rows : 328\nError: measure  tx  when(WHEN) : out of interval\n"
           " meas tran tx when v(a)=0.5 rise=3 failed!\nNote: Simulation executed from .control section\n")
    assert len(kcount.errors(log)) == 2
    assert kcount.errors("state = 1e-3\nNote: Dynamic gmin stepping completed\n") == []


def test_a_measure_named_error_is_not_an_error():
    log = "error_pct_fs        =  0.00000e+00\nERROR: fatal error in ngspice, exit(1)\nError on line 12 :\n"
    assert kcount.errors(log) == ["ERROR: fatal error in ngspice, exit(1)", "Error on line 12 :"]



# RERUN OF A STOPPED RUN

STOPPED = ("doAnalyses: TRAN:  Timestep too small; time = 1.54841e-05, timestep = 1.25e-20: trouble with node "
           "\"ibias\"\nError: measure  y_turn_m  find(AT) : out of interval\n")
CLEAN = "residual_uv = 5.37\nNote: Simulation executed from .control section\n"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """ngspice replaced by a list of logs, one a run; records each deck it was given."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    runs = {"logs": [], "decks": []}

    def run(command, **kwargs):
        runs["decks"].append(kcount.Path(command[-1]).read_text())
        return kcount.subprocess.CompletedProcess(command, 0, runs["logs"].pop(0), "")

    monkeypatch.setattr(kcount.subprocess, "run", run)
    return runs


def deck_text(tmp_path):
    return f"title\n.include {tmp_path / 'header.spice'}\n.include cells.spice\nbody\n.end\n"


def deck_with_option(tmp_path):
    return f"title\n.include {tmp_path / 'header.spice'}\n.include cells.spice\n.option trtol=5\nbody\n.end\n"


def test_a_stopped_run_runs_again_tighter_after_every_option(fake_ngspice, tmp_path, capsys):
    fake_ngspice["logs"] = [STOPPED, CLEAN]
    assert kcount.simulate("trim", deck_with_option(tmp_path)) == CLEAN
    first, second = fake_ngspice["decks"]
    assert kcount.RETRY_OPTION not in first
    lines = second.split("\n")
    assert lines.index(kcount.RETRY_OPTION) == lines.index(".end") - 1
    assert lines.index(kcount.RETRY_OPTION) > lines.index(".option trtol=5")
    assert lines[:-3] == first.split("\n")[:-2]
    assert (tmp_path / "trim.log").read_text() == STOPPED
    assert (tmp_path / "trim_retry.log").read_text() == CLEAN
    assert "trim_stall_us = 15.48410" in capsys.readouterr().out


def test_a_clean_run_runs_once(fake_ngspice, tmp_path):
    fake_ngspice["logs"] = [CLEAN]
    assert kcount.simulate("block", deck_text(tmp_path)) == CLEAN
    assert len(fake_ngspice["decks"]) == 1


def test_a_rerun_that_stops_again_fails(fake_ngspice, tmp_path):
    fake_ngspice["logs"] = [STOPPED, STOPPED]
    with pytest.raises(kcount.BenchError, match="trim_retry"):
        kcount.simulate("trim", deck_text(tmp_path))


def test_another_error_is_not_run_again(fake_ngspice, tmp_path):
    fake_ngspice["logs"] = ["Error: unknown subckt: xdut pavleak\n", CLEAN]
    with pytest.raises(kcount.BenchError, match="unknown subckt"):
        kcount.simulate("count", deck_text(tmp_path))
    assert len(fake_ngspice["decks"]) == 1


def test_a_deck_without_the_header_is_not_run_again(fake_ngspice, tmp_path):
    fake_ngspice["logs"] = [STOPPED, CLEAN]
    with pytest.raises(kcount.BenchError, match="header"):
        kcount.simulate("trim", "title\n.include other.spice\nbody\n.end\n")


def test_a_deck_without_a_single_end_is_not_run_again(fake_ngspice, tmp_path):
    fake_ngspice["logs"] = [STOPPED, CLEAN]
    with pytest.raises(kcount.BenchError, match=r"single \.end"):
        kcount.simulate("trim", f"title\n.include {tmp_path / 'header.spice'}\nbody\n")


# CHARGE

@pytest.mark.parametrize("p, charge", [(0.995, 1), (0.999, 2), (0.9995, 3), (0.9998, 4), (0.9999, 6)])
def test_charge_setting_follows_the_leak(p, charge):
    assert kcount.charge_setting(p) == charge


def test_charge_setting_refuses_a_leak_too_small_for_phase_one():
    with pytest.raises(kcount.BenchError):
        kcount.charge_setting(0.999999)


def test_charging_step_reaches_the_phase_one_level():
    assert kcount.charging_step(57.9e-3, -14e-6) * kcount.CHARGE_CYCLES + kcount.TEST_LEVEL == pytest.approx(57.9e-3)
    assert kcount.charging_step(-90e-3, 5e-6) < 0


@pytest.mark.parametrize("charged", [1.95, -0.45, float("nan")])
def test_charging_step_refuses_a_level_outside_the_linear_range(charged):
    with pytest.raises(kcount.BenchError, match="linear range"):
        kcount.charging_step(charged, 720e-6)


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
    charging, test_level = plan["inputs"]
    assert charging == (kcount.switch_time(0), 0.02)
    assert test_level[1] == kcount.TEST_LEVEL
    # The test level is in before the last normal cycle, and TEST_START rises in its high phase.
    assert test_level[0] < kcount.edge(plan["test_cycle"]) < plan["start"]
    assert plan["start"] < kcount.edge(plan["test_cycle"]) + kcount.TCLK / 2
    assert plan["test_cycle"] == kcount.CHARGE_CYCLES
    assert plan["first_bit"] == plan["test_cycle"] + 1


def test_state_is_read_before_the_cycle_edge():
    # The state a strobe decides on is the settled end of the phi2 before, 20 ns ahead of the CLK edge.
    assert kcount.state_time(3) == pytest.approx(kcount.RELEASE + 3 * kcount.TCLK - 20e-9, abs=1e-15)
    assert kcount.state_time(3) < kcount.edge(3)
    loop = kcount.strobe_loop(0, "c_last")
    assert "while c <= c_last" in loop
    assert "meas tran y_at find y at=$&t_state" in loop
    assert "find y at=$&t_strobe" not in loop


# MODEL THRESHOLD

@pytest.mark.parametrize("pol, start, shift", [(0, 40e-3, -1), (1, -40e-3, 1)])
def test_model_threshold_moves_the_count(tmp_path, pol, start, shift):
    zero = kcount.run_test(p=0.9995, level=kcount.TEST_LEVEL, pol=pol, charge=0, y0=start, workdir=tmp_path)
    raised = kcount.run_test(p=0.9995, vcmp=1.2e-3, level=kcount.TEST_LEVEL, pol=pol, charge=0, y0=start,
                             workdir=tmp_path)
    assert raised["k"] - zero["k"] == shift
