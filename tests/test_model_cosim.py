import re
from pathlib import Path

from model import build_cosim

ROOT = Path(__file__).resolve().parent.parent


def test_image_builds_and_is_reused(tmp_path):
    image = tmp_path / "seq.vvp"
    assert build_cosim.build(image) == image
    assert image.stat().st_size > 0
    stamp = image.stat().st_mtime_ns
    build_cosim.build(image)
    assert image.stat().st_mtime_ns == stamp


def test_rig_pins_match_the_sequencer():
    rig = (ROOT / "benches" / "seq_cosim.inc").read_text().replace("\n+", " ")
    pins = re.search(r"^\.subckt seq_rig (.*)$", rig, re.MULTILINE)[1].split()
    assert pins == ["CLK", "RST_N", "PD", "TEST_START", "POL", "CHARGE2", "CHARGE1", "CHARGE0",
                    "DOUT", "SEL_IN1", "SEL_IN0", "SEL_REF1", "SEL_REF0", "DONE", "K_OVF", "FIRST",
                    "VDDD", "VSS"]

    # d_cosim maps the module's inputs, then its outputs, in declaration order, MSB first.
    inputs, outputs = re.search(r"^aseq\s+(\[[^\]]*\])\s+(\[[^\]]*\])", rig, re.MULTILINE).groups()
    rtl = (ROOT / "rtl" / "pavleak_seq.sv").read_text()
    ports = re.findall(r"^\s*(input|output)\s+logic\s*(\[(\d+):0\])?\s*(\w+)", rtl, re.MULTILINE)
    expected = {"input": [], "output": []}
    for direction, _, msb, name in ports:
        bits = [f"{name}{i}" for i in range(int(msb), -1, -1)] if msb else [name]
        expected[direction] += ["d_" + bit.lower() for bit in bits]
    assert inputs.strip("[]").split() == [name.replace("test_start", "start") for name in expected["input"]]
    assert outputs.strip("[]").split() == expected["output"]
