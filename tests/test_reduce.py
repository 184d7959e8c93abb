import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import reduce  # noqa: E402

HEAD = "* cell, extracted by Magic\n.subckt cell A B G VSS VDDA\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith(("X", "C"))]


def test_parallel_fingers_merge_in_either_orientation():
    text, counts = reduce.reduce(HEAD + (
        "X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1u l=0.5u pre_layout=0\n"
        "X1 B G A VSS sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=3u l=0.5u pre_layout=0\n"
        ".ends cell\n"))
    (line,) = devices(text)
    fields = dict(word.split("=") for word in line[6:])
    assert line[1:6] == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert fields["w"] == "4u" and fields["ng"] == "2" and fields["l"] == "0.5u"
    assert fields["as"] == "0.6p" and fields["ad"] == "0.4p" and fields["pre_layout"] == "0"
    assert counts == [2, 1, 0, 0]


def test_other_lengths_gates_and_bulks_stay_apart():
    text, _ = reduce.reduce(HEAD + (
        "X0 A G B VSS sg13_lv_nmos w=1u l=0.5u\n"
        "X1 A G B VSS sg13_lv_nmos w=1u l=1u\n"
        "X2 A B B VSS sg13_lv_nmos w=1u l=0.5u\n"
        "X3 A G B VDDA sg13_lv_pmos w=1u l=0.5u\n"
        ".ends cell\n"))
    assert len(devices(text)) == 4


def test_shorted_dummies_drop_and_a_signal_gate_stays():
    text, _ = reduce.reduce(HEAD + (
        "X0 VSS VSS VSS VSS sg13_lv_nmos w=1u l=0.5u\n"
        "X1 A VSS A VSS sg13_lv_nmos w=1u l=0.5u\n"
        "X2 VSS G VSS VSS sg13_lv_nmos w=1u l=0.5u\n"
        "X3 VSS VSS cap_cmim l=10u w=10u\n"
        "X4 A B cap_cmim l=10u w=10u\n"
        ".ends cell\n"))
    kept = devices(text)
    assert [line[2] for line in kept if "sg13_lv_nmos" in line] == ["G"]
    assert any("cap_cmim" in line for line in kept)
    assert len(kept) == 2


def test_capacitors_of_one_pair_add_in_both_orders():
    text, counts = reduce.reduce(HEAD + "C0 A B 1.5f\nC1 B A 2.5f\nC2 A A 9f\nC3 A VSS 0.25f\n.ends cell\n")
    caps = {tuple(sorted(line[1:3])): line[3] for line in devices(text)}
    assert caps == {("A", "B"): "4f", ("A", "VSS"): "0.25f"}
    assert counts[2:] == [4, 2]


def test_continuation_lines_are_joined():
    text, _ = reduce.reduce(HEAD + "X0 A G B VSS sg13_lv_nmos\n+ w=2u l=0.5u\n.ends cell\n")
    assert "w=2u" in text


@pytest.mark.parametrize("body", ["Q0 A B C npn\n.ends cell\n", "C0 A B lots\n.ends cell\n", "C0 A B 1f\n"])
def test_garbled_input_fails(body):
    with pytest.raises(ValueError):
        reduce.reduce(HEAD + body)


def test_missing_file_fails(tmp_path):
    script = os.path.join(os.path.dirname(reduce.__file__), "reduce.py")
    result = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()
