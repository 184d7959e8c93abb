#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.run import run_test  # noqa: E402

TEST_LEVEL = 1.2e-3
CYCLE_CAP = 320
LEAK_START = 0.15
LEAK_CYCLES = 30
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)")


class BenchError(RuntimeError):
    pass


# DECKS

def deck(title, body):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/pavleak.spice",
        f".include {ROOT}/cells/pavleak_core.spice",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        body,
        ".end",
        "",
    ])


def preset_lines(state):
    # Ci takes the charge of the state, with both virtual grounds and CMC at their working levels.
    return (f".ic v(xdut.outp)={0.55 + state / 2:.9f} v(xdut.outn)={0.55 - state / 2:.9f}"
            f" v(xdut.xcore.xp)=0.55 v(xdut.xcore.xn)=0.55")


def leak_body(code, state):
    return f"""
.param tclk=1u thigh=0.5u tedge=0 pdinit=0 vin=0 refhalf=0 speed=1 code={code}
.include {ROOT}/benches/rig.inc

* FEEDBACK AND INPUT ZEROED
vsi1 si1_s 0 {{vddd}}
rsi1 si1_s sel_in1 1k
rsi0 sel_in0 0 1k
rsr1 sel_ref1 0 1k
vsr0 sr0_s 0 {{vddd}}
rsr0 sr0_s sel_ref0 1k
.csparam half={{vddd/2}}
{preset_lines(state)}

.control
set num_threads=1
save v(xdut.outp) v(xdut.outn) v(xdut.strobe)
tran 10n {LEAK_CYCLES + 0.6}u
let y = v(xdut.outp) - v(xdut.outn)
let n = 3
while n <= {LEAK_CYCLES}
  meas tran t_strobe when v(xdut.strobe)=$&half rise=$&n
  meas tran y_at find y at=$&t_strobe
  let sample = y_at
  print sample
  let n = n + 1
end
.endc
"""


def cosim_rig():
    # ngspice lowers the case of a sim_args path, so the image is linked into the run folder under a plain name.
    image = ROOT / "build" / "cosim" / "pavleak_seq.vvp"
    if not image.exists():
        raise BenchError(f"no {image}: run python3 model/build_cosim.py first")
    link = Path(os.environ["SIGNOFF_DIR"]) / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = (ROOT / "benches" / "seq_cosim.inc").read_text()
    if "$ROOT/build/cosim/pavleak_seq.vvp" not in text:
        raise BenchError("benches/seq_cosim.inc no longer names the sequencer image as expected")
    return text.replace("$ROOT/build/cosim/pavleak_seq.vvp", "./sequencer.vvp")


def count_body(code, state, polarity):
    return f"""
.param tclk=1u thigh=0.5u tedge=0 pdinit=0 vin={TEST_LEVEL / 0.25:.9f} refhalf=0 speed=1 code={code}
.include {ROOT}/benches/rig.inc
{cosim_rig()}

* SEQUENCER
* TEST_START is high from the start with CHARGE = 0, so the first falling edge enters phase II directly.
vrstn rst_n_s 0 pwl(0 0 100n 0 102n {{vddd}})
rrstn rst_n_s rst_n 1k
vstart start 0 {{vddd}}
vpol pol 0 {{vddd*{polarity}}}
.csparam half={{vddd/2}}
xseq clk rst_n pd start pol 0 0 0 dout sel_in1 sel_in0 sel_ref1 sel_ref0 done k_ovf first vddd 0 seq_rig
{preset_lines(state)}

.control
set num_threads=1
save v(done) v(first) v(k_ovf) v(xseq.k9) v(xseq.k8) v(xseq.k7) v(xseq.k6) v(xseq.k5) v(xseq.k4)
+ v(xseq.k3) v(xseq.k2) v(xseq.k1) v(xseq.k0)
stop when v(done) gt $&half
tran 10n {CYCLE_CAP + 3}u
let last = length(time) - 1
let k = (v(xseq.k9)[last] gt 0.5)*512 + (v(xseq.k8)[last] gt 0.5)*256 + (v(xseq.k7)[last] gt 0.5)*128
let k = k + (v(xseq.k6)[last] gt 0.5)*64 + (v(xseq.k5)[last] gt 0.5)*32 + (v(xseq.k4)[last] gt 0.5)*16
let k = k + (v(xseq.k3)[last] gt 0.5)*8 + (v(xseq.k2)[last] gt 0.5)*4 + (v(xseq.k1)[last] gt 0.5)*2
let k = k + (v(xseq.k0)[last] gt 0.5)
let done = v(done)[last] gt 0.5
let first = v(first)[last] gt 0.5
let k_ovf = v(k_ovf)[last] gt 0.5
let t_end = time[last]
echo "count = $&k"
echo "done = $&done"
echo "first = $&first"
echo "k_ovf = $&k_ovf"
echo "t_end = $&t_end"
.endc
"""


def simulate(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted|interrupted due to error|Unable to open|"
                     r"unknown subckt|no such", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[:1] or done.returncode}; see {path.with_suffix('.log')}")
    return log


def values(log, name):
    found = [float(match[2]) for match in map(VALUE.match, log.splitlines()) if match and match[1] == name]
    if not found:
        raise BenchError(f"the run printed no {name}")
    return found


# LEAK

def fit_leak(pairs):
    """p and the input-referred offset from y[n+1] = p y[n] + vos, fitted over every sampled pair."""
    before = numpy.concatenate([numpy.asarray(run[:-1]) for run in pairs])
    after = numpy.concatenate([numpy.asarray(run[1:]) for run in pairs])
    if before.size < 3 or numpy.ptp(before) <= 0:
        raise BenchError("the leak runs give too few distinct states to fit")
    slope, intercept = numpy.polyfit(before, after, 1)
    return float(slope), float(intercept)


def charge_setting(p):
    """The least CHARGE whose phase I leaves the start state below a quarter of the test level."""
    charged = TEST_LEVEL * p ** 31 / (1 - p ** 32)
    for charge in range(1, 8):
        if charged * p ** (2 ** (11 + charge)) < TEST_LEVEL / 4:
            return charge
    raise BenchError(f"p = {p} needs a longer phase I than CHARGE = 7 gives")


# TRIM

def best_trim_code():
    """The trim bench's own search, run here on the corner's nominal devices."""
    lines = (ROOT / "benches" / "trim.sp").read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    log = simulate("trim", deck("trim search at the corner", body))
    code = int(values(log, "best_code")[-1])
    if not 0 <= code <= 511:
        raise BenchError(f"the trim search gave no code (best_code = {code})")
    print(f"trim_residual_uv = {values(log, 'residual_uv')[-1]:.3f}")
    return code


def main():
    parser = argparse.ArgumentParser(description="discharge count on transistors against the model")
    parser.add_argument("--polarity", type=int, choices=(0, 1), default=0)
    parser.add_argument("--code", type=int, help="trim code; the search runs when it is not given")
    arguments = parser.parse_args()

    code = arguments.code if arguments.code is not None else best_trim_code()
    print(f"best_code = {code}")

    runs = [values(simulate(f"leak_{sign}", deck(f"leak transient from {sign}{LEAK_START} V",
                                                 leak_body(code, float(f"{sign}{LEAK_START}")))), "sample")
            for sign in ("+", "-")]
    p, vos = fit_leak(runs)
    print(f"p = {p:.7f}")
    print(f"vos_uv = {vos * 1e6:.3f}")

    charge = charge_setting(p)
    print(f"charge = {charge}")
    full = run_test(p=p, vos=vos, level=TEST_LEVEL, pol=arguments.polarity, charge=charge,
                    workdir=Path(os.environ["SIGNOFF_DIR"]) / "model")
    charged = full["charged_state"]
    model = run_test(p=p, vos=vos, level=TEST_LEVEL, pol=arguments.polarity, charge=0, y0=charged,
                     workdir=Path(os.environ["SIGNOFF_DIR"]) / "model")
    print(f"y_charged_mv = {charged * 1e3:.4f}")
    print(f"k_model = {model['k']}")
    print(f"k_model_full = {full['k']}")

    # The cycle that takes TEST_START is still a normal conversion with the references at VCM, so it adds the
    # test level and the offset once; the preset is set back by that step.
    preset = (charged - TEST_LEVEL - vos) / p
    log = simulate("count", deck("phase II count from the model's charged state",
                                 count_body(code, preset, arguments.polarity)))
    count = int(values(log, "count")[-1])
    done = int(values(log, "done")[-1])
    first = int(values(log, "first")[-1])
    print(f"k_transistor = {count}")
    print(f"first_bit = {first}")
    if not done:
        raise BenchError(f"phase II did not end within {CYCLE_CAP} cycles (K = {count})")
    if first != 1 - arguments.polarity:
        raise BenchError(f"phase II started with bit {first}, so the state had the wrong sign for POL = {arguments.polarity}")
    print(f"k_error = {abs(count - model['k'])}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError) as error:
        print(f"kcount: {error}", file=sys.stderr)
        sys.exit(1)
