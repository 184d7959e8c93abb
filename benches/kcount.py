#!/usr/bin/env python3
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.run import run_test  # noqa: E402

TEST_LEVEL = 1.2e-3
CYCLE_CAP = 320
TCLK = 1e-6
RELEASE = 2.5e-6
# The clock generator starts phase 1 at the first CLK rise after the CMFB preset, which ends within a
# period of release. PD falls on the rising edge one period before RELEASE, so cycle 0 starts at RELEASE.
PD_RELEASE = RELEASE - TCLK
VCM = 0.55
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)")
INCLUDE = re.compile(r"^\.inc(?:lude)?\s+(['\"]?)(\S+?)\1\s*$", re.IGNORECASE)
WRAPPER_CELLS = ("pavleak.spice", "pavleak_core.spice")

# Leak runs charge to +-LEAK_START in LEAK_CHARGE cycles, then leak with the input grounded.
LEAK_START = 0.15
LEAK_CHARGE = 5
LEAK_SAMPLES = 25

# A state is read at the end of phi2, this long before the CLK edge that starts the cycle, as the trim bench
# reads it. The outputs dip with the start of phi1, when the CMFB's refresh caps, which hold no differential
# charge, join them: at the strobe the difference reads 0.878 of the settled state (a count run at fast)
# while the OTA restores it, and a read there lands on a slope that moves with the solver's steps.
SETTLED = 20e-9

# Threshold tracking in normal mode, as (cycles, VREFP - VCM) from the release edge.
TRACKING = ((7, 1.0e-3), (5, 0.25e-3), (7, 0.05e-3))
TRACKING_SKIP = 2
CHARGE_CYCLES = 4
LINEAR_RANGE = 0.4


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


def edge(cycle):
    """Rising CLK edge of a cycle counted from the release edge."""
    return RELEASE + cycle * TCLK


def switch_time(cycle):
    """A level that a cycle must use moves in the middle of the low phase before it."""
    return edge(cycle) - TCLK / 4


def pwl(changes, start):
    """PWL text for a level that starts at start and moves with 2 ns edges at the given (time, value)."""
    points = [(0.0, start)]
    level = start
    for time, value in changes:
        points += [(time, level), (time + 2e-9, value)]
        level = value
    return "pwl(" + " ".join(f"{time:.9e} {value:.9f}" for time, value in points) + ")"


def rig(replacements):
    """The whole-modulator rig with some of its source lines replaced, for this bench's decks alone."""
    lines = (ROOT / "benches" / "rig.inc").read_text().splitlines()
    found = set()
    for i, line in enumerate(lines):
        name = line.split()[0].lower() if line.split() else ""
        if name in replacements:
            lines[i] = replacements[name]
            found.add(name)
    missing = sorted(set(replacements) - found)
    if missing:
        raise BenchError(f"benches/rig.inc has no source line {', '.join(missing)}")
    return "\n".join(lines)


def input_lines(changes):
    """vinp and vinn for a differential input that moves at the given (time, volts)."""
    half_up = [(time, VCM + value / 2) for time, value in changes]
    half_down = [(time, VCM - value / 2) for time, value in changes]
    return {"vinp": f"vinp inp_s 0 {pwl(half_up, VCM)}",
            "vinn": f"vinn inn_s 0 {pwl(half_down, VCM)}"}


def reference_lines(changes):
    """vvrefp and vvrefn for VREFP - VCM moving at the given (time, volts)."""
    return {"vvrefp": f"vvrefp vrefp_s 0 {pwl([(t, VCM + v) for t, v in changes], VCM)}",
            "vvrefn": f"vvrefn vrefn_s 0 {pwl([(t, VCM - v) for t, v in changes], VCM)}"}


def state_time(cycle):
    """Where the state that a cycle's strobe decides on is read: settled, at the end of the phi2 before."""
    return edge(cycle) - SETTLED


def strobe_loop(first, last, with_bit=False):
    """Control lines printing each cycle's state, read before its strobe, and the bit if asked."""
    lines = [f"let c = {first}",
             f"while c <= {last}",
             f"  let t_from = {RELEASE - TCLK / 5:.9e} + c * {TCLK:.9e}",
             "  meas tran t_strobe when v(xdut.strobe)=$&half rise=1 td=$&t_from",
             f"  let t_state = {state_time(0):.9e} + c * {TCLK:.9e}",
             "  meas tran y_at find y at=$&t_state",
             "  let state = y_at",
             "  echo \"strobe = $&c\"",
             "  print state"]
    if with_bit:
        lines += ["  let t_bit = t_strobe + 0.4u",
                  "  meas tran dout_at find v(dout) at=$&t_bit",
                  "  let bit = dout_at gt $&half",
                  "  print bit"]
    lines += ["  let c = c + 1", "end"]
    return "\n".join(lines)


# LEAK

def leak_body(code, sign):
    """Out of power-down, charge Ci through the straight input, then let it leak with the input grounded."""
    step = sign * LEAK_START / LEAK_CHARGE
    stop = switch_time(LEAK_CHARGE)
    sources = rig(input_lines([(switch_time(0), step), (stop, 0.0)]))
    selects = "\n".join([
        f"vsi1 si1_s 0 pwl(0 0 {stop:.9e} 0 {stop + 2e-9:.9e} {{vddd}})",
        "rsi1 si1_s sel_in1 1k",
        "rsi0 sel_in0 0 1k",
        "rsr1 sel_ref1 0 1k",
        "vsr0 sr0_s 0 {vddd}",
        "rsr0 sr0_s sel_ref0 1k",
    ])
    return f"""
.param tclk=1u thigh=0.5u tedge={PD_RELEASE} pdinit=1 vin=0 refhalf=0 speed=1 code={code}
{sources}

* SELECTS
* SEL_IN goes from straight to grounded in the low phase after the last charging cycle, SEL_REF stays grounded.
{selects}
.csparam half={{vddd/2}}

.control
set num_threads=1
save v(xdut.outp) v(xdut.outn) v(xdut.strobe)
tran 10n {edge(LEAK_CHARGE + LEAK_SAMPLES) + 0.1e-6:.9e}
let y = v(xdut.outp) - v(xdut.outn)
{strobe_loop(LEAK_CHARGE, LEAK_CHARGE + LEAK_SAMPLES - 1)}
.endc
"""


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


# THRESHOLD

def threshold(states, bits):
    """Comparator threshold between the highest state decided 0 and the lowest decided 1.

    Returns the midpoint and the width of that gap. A gap overlapped by more than half a test
    level means no sharp threshold, and the bench stops.
    """
    if len(states) != len(bits) or not states:
        raise BenchError("the tracking strobes gave no matching states and bits")
    if any(bit not in (0, 1) for bit in bits):
        raise BenchError(f"a tracking bit is not 0 or 1: {bits}")
    lows = [state for state, bit in zip(states, bits) if bit == 0]
    highs = [state for state, bit in zip(states, bits) if bit == 1]
    if not lows or not highs:
        raise BenchError("the tracking never saw both decisions, so the threshold lies outside its range")
    below, above = max(lows), min(highs)
    if below - above > TEST_LEVEL / 2:
        raise BenchError(f"decisions overlap by {(below - above) * 1e3:.3f} mV, so the threshold is not sharp")
    return (below + above) / 2, above - below


# TRANSFER GAIN

def tracking_references():
    """VREFP - VCM for each tracking strobe, in strobe order."""
    return [level for cycles, level in TRACKING for _ in range(cycles)]


def transfer_gain(states, bits, references, p, offset):
    """Cs/Ci as the integrator applies it, from the tracking steps y[n+1] = p y[n] - g d[n] + offset.

    A reference moves in the low phase before the first cycle of its stage, so the step of the cycle
    before a change is left out.
    """
    if not len(states) == len(bits) == len(references):
        raise BenchError("the tracking strobes gave no matching states, bits and references")
    if any(bit not in (0, 1) for bit in bits):
        raise BenchError(f"a tracking bit is not 0 or 1: {bits}")
    feedback, moved = [], []
    for n in range(len(states) - 1):
        if references[n] != references[n + 1]:
            continue
        feedback.append(2 * references[n] * (2 * bits[n] - 1))
        moved.append(p * states[n] + offset - states[n + 1])
    feedback, moved = numpy.asarray(feedback), numpy.asarray(moved)
    if feedback.size < 3 or not numpy.any(feedback):
        raise BenchError("too few tracking steps to fit the transfer gain")
    gain = float(feedback @ moved / (feedback @ feedback))
    if not 0.5 < gain < 1.5:
        raise BenchError(f"the tracking steps give a transfer gain of {gain:.3f}, which no working integrator has")
    return gain


# COUNT

def charging_step(charged, offset):
    """Input per charging cycle that reaches the phase I level, refused outside the linear range."""
    if not abs(charged) < LINEAR_RANGE:
        raise BenchError(f"phase I would charge to {charged * 1e3:.1f} mV, outside the {LINEAR_RANGE} V linear range, "
                         f"since the trim code leaves {offset * 1e6:.1f} uV per cycle")
    return (charged - TEST_LEVEL) / CHARGE_CYCLES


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


def count_schedule(step):
    """Cycle numbers and source moves of the count run for a charging step of the given size."""
    tracking = sum(cycles for cycles, _ in TRACKING)
    references, cycle = [], 0
    for cycles, level in TRACKING:
        references.append((switch_time(cycle), level))
        cycle += cycles
    references.append((switch_time(tracking), 0.0))
    test_cycle = tracking + CHARGE_CYCLES
    inputs = [(switch_time(tracking), step), (switch_time(test_cycle), TEST_LEVEL)]
    return {"tracking": tracking, "test_cycle": test_cycle, "first_bit": test_cycle + 1,
            "references": references, "inputs": inputs,
            "start": edge(test_cycle) + TCLK / 10}


def count_body(code, polarity, step):
    plan = count_schedule(step)
    sources = rig({**input_lines(plan["inputs"]), **reference_lines(plan["references"])})
    read = "\n".join(f"let {name} = v({node})[last] gt 0.5" for name, node in
                     (("done", "done"), ("first", "first"), ("k_ovf", "k_ovf")))
    return f"""
.param tclk=1u thigh=0.5u tedge={PD_RELEASE} pdinit=1 vin=0 refhalf=0 speed=1 code={code}
{sources}
{cosim_rig()}

* SEQUENCER
* Normal mode tracks the threshold with the references stepped down, then charges Ci with the references at
* VCM. TEST_START rises after the test level is at the input, so CHARGE = 0 enters phase II directly.
vrstn rst_n_s 0 pwl(0 0 100n 0 102n {{vddd}})
rrstn rst_n_s rst_n 1k
vstart start_s 0 pwl(0 0 {plan['start']:.9e} 0 {plan['start'] + 2e-9:.9e} {{vddd}})
rstart start_s start 1k
vpol pol 0 {{vddd*{polarity}}}
.csparam half={{vddd/2}}
xseq clk rst_n pd start pol 0 0 0 dout sel_in1 sel_in0 sel_ref1 sel_ref0 done k_ovf first vddd 0 seq_rig

.control
set num_threads=1
* The sequencer's d_cosim is an XSPICE device, for which ngspice lowers trtol from 7 to 1 unless xtrtol is
* set. 7 is what every other deck of this bench runs at; at tt it gave the same count, charged state to
* 1 uV and transfer gain to 1e-4 as 1, and the bench took 18 % less CPU time.
set xtrtol=7
save v(xdut.outp) v(xdut.outn) v(xdut.strobe) v(dout) v(done) v(first) v(k_ovf)
+ v(xseq.k9) v(xseq.k8) v(xseq.k7) v(xseq.k6) v(xseq.k5) v(xseq.k4) v(xseq.k3) v(xseq.k2) v(xseq.k1) v(xseq.k0)
stop when v(done) gt $&half
tran 10n {edge(plan['first_bit'] + CYCLE_CAP) + 0.3e-6:.9e}
let y = v(xdut.outp) - v(xdut.outn)

* TRACKING STROBES
{strobe_loop(0, plan['tracking'] - 1, with_bit=True)}

* PHASE II ENTRY
let c = {plan['first_bit']}
let t_from = {edge(plan['first_bit']) - TCLK / 5:.9e}
meas tran t_first when v(xdut.strobe)=$&half rise=1 td=$&t_from
let t_state = {state_time(plan['first_bit']):.9e}
meas tran y_first find y at=$&t_state
let charged = y_first
print charged

* COUNT
let last = length(time) - 1
let k = (v(xseq.k9)[last] gt 0.5)*512 + (v(xseq.k8)[last] gt 0.5)*256 + (v(xseq.k7)[last] gt 0.5)*128
let k = k + (v(xseq.k6)[last] gt 0.5)*64 + (v(xseq.k5)[last] gt 0.5)*32 + (v(xseq.k4)[last] gt 0.5)*16
let k = k + (v(xseq.k3)[last] gt 0.5)*8 + (v(xseq.k2)[last] gt 0.5)*4 + (v(xseq.k1)[last] gt 0.5)*2
let k = k + (v(xseq.k0)[last] gt 0.5)
{read}
let t_end = time[last]
echo "count = $&k"
echo "done = $&done"
echo "first = $&first"
echo "k_ovf = $&k_ovf"
echo "t_end = $&t_end"
.endc
"""


def strobes(log, with_bit=False):
    """States, and bits, printed by a strobe loop, in strobe order."""
    states = values(log, "state")
    if len(states) != len(values(log, "strobe")):
        raise BenchError("a strobe printed no state")
    if not with_bit:
        return states
    bits = [int(bit) for bit in values(log, "bit")]
    if len(bits) != len(states):
        raise BenchError("a tracking strobe printed no bit")
    return states, bits


# RUNS

def simulate(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = errors(log)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[:1] or done.returncode}; see {path.with_suffix('.log')}")
    return log


def errors(log):
    return [line for line in log.splitlines()
            if re.search(r"^\s*error|Timestep too small|simulation\(s\) aborted|interrupted due to error|Unable to open|"
                         r"unknown subckt|no such|^\s*meas .* failed!", line, re.IGNORECASE)]


def values(log, name):
    found = [float(match[2]) for match in map(VALUE.match, log.splitlines()) if match and match[1] == name]
    if not found:
        raise BenchError(f"the run printed no {name}")
    return found


# TRIM

def trim_body(text):
    """The trim deck less its title and .end, with relative includes taken from benches/.

    The wrapper's deck already includes pavleak and pavleak_core, so the deck's own copies are dropped.
    """
    wrapped = {(ROOT / "cells" / name).resolve() for name in WRAPPER_CELLS}
    lines = []
    for line in text.splitlines()[1:]:
        if line.strip().lower() == ".end":
            continue
        match = INCLUDE.match(line.strip())
        if match:
            path = Path(match[2].replace("$ROOT", str(ROOT)))
            if not path.is_absolute():
                path = ROOT / "benches" / path
            path = path.resolve()
            if path in wrapped:
                continue
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines)


def best_trim_code():
    """The trim bench's own search, run here on the same sample."""
    body = trim_body((ROOT / "benches" / "trim.sp").read_text())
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
    folder = Path(os.environ["SIGNOFF_DIR"]) / "model"

    code = arguments.code if arguments.code is not None else best_trim_code()
    print(f"best_code = {code}")

    runs = [strobes(simulate(f"leak_{name}", deck(f"leak transient from {name} {LEAK_START} V",
                                                  leak_body(code, sign))))
            for name, sign in (("plus", 1), ("minus", -1))]
    p, vos = fit_leak(runs)
    print(f"p = {p:.7f}")
    print(f"vos_uv = {vos * 1e6:.3f}")

    # Ci is charged to the level that phase I would reach, in a few large steps.
    charge = charge_setting(p)
    print(f"charge = {charge}")
    full = run_test(p=p, vos=vos, level=TEST_LEVEL, pol=arguments.polarity, charge=charge, workdir=folder)
    step = charging_step(full["charged_state"], vos)
    log = simulate("count", deck("phase II count after a charge on transistors",
                                 count_body(code, arguments.polarity, step)))

    states, bits = strobes(log, with_bit=True)
    vcmp, gap = threshold(states[TRACKING_SKIP:], bits[TRACKING_SKIP:])
    charged = values(log, "charged")[-1]
    count = int(values(log, "count")[-1])
    done = int(values(log, "done")[-1])
    first = int(values(log, "first")[-1])
    print(f"threshold_mv = {vcmp * 1e3:.4f}")
    print(f"threshold_gap_mv = {gap * 1e3:.4f}")
    print(f"y_phase1_mv = {full['charged_state'] * 1e3:.4f}")
    print(f"y_charged_mv = {charged * 1e3:.4f}")
    print(f"k_transistor = {count}")
    print(f"first_bit = {first}")
    if not done:
        raise BenchError(f"phase II did not end within {CYCLE_CAP} cycles (K = {count})")
    if first != 1 - arguments.polarity:
        raise BenchError(f"phase II started with bit {first}, so the state had the wrong sign for POL = {arguments.polarity}")

    # The model applies its gain to the offset as well, so the fitted offset per cycle is divided by it.
    gain = transfer_gain(states, bits, tracking_references(), p, vos)
    print(f"gain = {gain:.5f}")
    model = run_test(p=p, vos=vos / gain, vcmp=vcmp, gain=gain, level=TEST_LEVEL, pol=arguments.polarity,
                     charge=0, y0=charged, workdir=folder)
    bare = run_test(p=p, vos=vos / gain, gain=gain, level=TEST_LEVEL, pol=arguments.polarity, charge=0,
                    y0=charged, workdir=folder)
    print(f"k_model = {model['k']}")
    print(f"k_model_zero_threshold = {bare['k']}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    print(f"k_error = {abs(count - model['k'])}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError) as error:
        print(f"kcount: {error}", file=sys.stderr)
        sys.exit(1)
