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

from model.run import ModelError, run_test  # noqa: E402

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

# A state is read at the end of phi2, this long before the CLK edge that starts the cycle, as the trim bench
# reads it. The outputs dip with the start of phi1, when the CMFB's refresh caps, which hold no differential
# charge, join them: at the strobe the difference reads 0.878 of the settled state (a count run at fast)
# while the OTA restores it, and a read there lands on a slope that moves with the solver's steps.
SETTLED = 20e-9

CHARGE_CYCLES = 4
LINEAR_RANGE = 0.4

# LEAK AND COMPARATOR DECK
# Ci is charged to +-LEAK_STATE in LEAK_CHARGE cycles and then leaks for LEAK_CYCLES with the input and
# the feedback grounded. The state lies above every charged state seen so far (135 mV at fast), so the
# chord from the trim's offset at zero to it spans the whole discharge.
LEAK_STATE = 0.2
LEAK_CHARGE = 2
LEAK_CYCLES = 5
LEAK_SKIP = 1  # the step after the last charge still carries its settling
SEARCH_SPAN = 16e-3  # comparator inputs searched over +-SEARCH_SPAN, about 5 sigma of the pair
SEARCH_STROBES = LEAK_CHARGE + LEAK_CYCLES + 1
BIT_READ = 0.4e-6  # after the CLK edge, with the strobe high and DOUT settled
SEARCH_MOVE = 0.75e-6  # after the CLK edge, in phi2, while the comparator is reset

# The transfer gain on transistors may differ from Cs/Ci by this fraction. At the longest count (113 at
# fast) it moves the model's count by about two of the row's three counts, and the 12 % of a state read
# on the dip at the strobe lies far outside it.
GAIN_TOLERANCE = 0.02

# cmim_core's sidewall capacitance per metre of perimeter, from the kit's capacitor models
CMIM_SIDEWALL = 40e-18
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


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


def state_time(cycle):
    """Where the state that a cycle's strobe decides on is read: settled, at the end of the phi2 before."""
    return edge(cycle) - SETTLED


def strobe_loop(first, last, with_bit=False):
    """Control lines printing each cycle's state, read before its strobe, and the bit if asked.

    last may be a number or the name of a vector that the deck has set.
    """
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


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def tokens(line):
    """The fields of a SPICE line without its $ comment."""
    return line.split(" $ ")[0].split("$")[0].split() if line.strip() else []


# CAPACITOR RATIO

def si(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip(), re.IGNORECASE)
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    return float(match[1]) * (SI[match[2].lower()] if match[2] else 1.0)


def cap_density(header):
    """cap_carea of the capacitor section that the header loads, in F/m2."""
    for line in header.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and fields[1].strip("'\"").endswith("cornerCAP.lib"):
            library, section = Path(fields[1].strip("'\"")), fields[2]
            break
    else:
        raise BenchError("the header loads no section of cornerCAP.lib")
    if not library.exists():
        raise BenchError(f"the header's capacitor library {library} does not exist")
    inside = False
    for line in library.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".lib":
            inside = fields[1].lower() == section.lower()
        elif fields and fields[0].lower() == ".endl":
            inside = False
        elif inside:
            match = re.fullmatch(r"\.param\s+cap_carea\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
            if match:
                factors = match[1].strip("'{}").split("*")
                try:
                    return float(numpy.prod([float(factor) for factor in factors]))
                except ValueError:
                    raise BenchError(f"cap_carea = {match[1]} in {section} is not a product of numbers") from None
    raise BenchError(f"section {section} of {library} sets no cap_carea")


def capacitor_ratio(netlist, density):
    """Cs/Ci of pavleak_sc in a netlist: its cap_cmim units plus any capacitance between the same two nets.

    Ci units join XP or XN to OUTP or OUTN, Cs units join two nets inside the cell, and a dummy has both
    plates on one net.
    """
    lines = logical_lines(netlist)
    starts = [i for i, line in enumerate(lines) if tokens(line)[:2] and [field.lower() for field in tokens(line)[:2]]
              == [".subckt", "pavleak_sc"]]
    if len(starts) != 1:
        raise BenchError(f"the netlist holds {len(starts)} definitions of pavleak_sc")
    ports = {field.lower() for field in tokens(lines[starts[0]])[2:]}
    if not {"xp", "xn", "outp", "outn"} <= ports:
        raise BenchError("pavleak_sc has no ports XP, XN, OUTP and OUTN")

    units, couplings, dummies = {}, {}, 0
    for line in lines[starts[0] + 1:]:
        fields = tokens(line)
        if not fields:
            continue
        if fields[0].lower() == ".ends":
            break
        lower = [field.lower() for field in fields]
        if fields[0][0] in "xX" and "cap_cmim" in lower:
            nets = lower[1:lower.index("cap_cmim")]
            sizes = dict(field.split("=", 1) for field in lower[lower.index("cap_cmim") + 1:] if "=" in field)
            if len(nets) != 2 or "l" not in sizes or "w" not in sizes:
                raise BenchError(f"cap_cmim instance {fields[0]} has no two plates, l and w")
            if nets[0] == nets[1]:
                dummies += 1
                continue
            length, width = si(sizes["l"]) * 1e6, si(sizes["w"]) * 1e6
            unit = density * length * width + CMIM_SIDEWALL * 2 * (length + width)
            units.setdefault(frozenset(nets), []).append(unit)
        elif fields[0][0] in "cC" and len(fields) >= 4:
            pair = frozenset(lower[1:3])
            couplings[pair] = couplings.get(pair, 0.0) + si(fields[3])

    integrating = {pair for pair in units if len(pair & {"xp", "xn"}) == 1 and len(pair & {"outp", "outn"}) == 1}
    sampling = {pair for pair in units if not pair & ports}
    strange = set(units) - integrating - sampling
    if strange:
        raise BenchError(f"cap_cmim units between {sorted(sorted(pair) for pair in strange)} are neither Cs nor Ci")
    if len(integrating) != 2 or len(sampling) != 2:
        raise BenchError(f"pavleak_sc has {len(sampling)} Cs and {len(integrating)} Ci, not two of each")
    counts = {len(units[pair]) for pair in units}
    if len(counts) != 1:
        raise BenchError(f"Cs and Ci have unequal numbers of units: {sorted(len(units[pair]) for pair in units)}")

    def total(pairs):
        return sum(sum(units[pair]) + couplings.get(pair, 0.0) for pair in pairs)

    return {"ratio": total(sampling) / total(integrating), "cs": total(sampling) / 2, "ci": total(integrating) / 2,
            "units": counts.pop(), "dummies": dummies}


# LEAK AND COMPARATOR

def probe_cell(text):
    """pavleak as pavleak_probe, with the comparator's inputs on two ports of their own, CMPP and CMPN.

    Every instance keeps its place, so every device draws the same mismatch as in the modulator.
    """
    lines = logical_lines(text)
    heads = [i for i, line in enumerate(lines) if [f.lower() for f in tokens(line)[:2]] == [".subckt", "pavleak"]]
    comparators = [i for i, line in enumerate(lines) if tokens(line)[:1] and tokens(line)[0].lower() == "xcomp"]
    ends = [i for i, line in enumerate(lines) if [f.lower() for f in tokens(line)[:2]] == [".ends", "pavleak"]]
    if len(heads) != 1 or len(comparators) != 1 or len(ends) != 1:
        raise BenchError("cells/pavleak.spice no longer has one pavleak with one xcomp")
    fields = tokens(lines[comparators[0]])
    if [field.lower() for field in fields[1:3]] != ["outp", "outn"]:
        raise BenchError(f"xcomp's inputs are {fields[1:3]}, not OUTP and OUTN")
    lines[heads[0]] = " ".join([".subckt pavleak_probe"] + tokens(lines[heads[0]])[2:] + ["CMPP", "CMPN"])
    lines[comparators[0]] = " ".join([fields[0], "CMPP", "CMPN"] + fields[3:])
    lines[ends[0]] = ".ends pavleak_probe"
    return "\n".join(lines)


def probe_rig(text):
    """The rig with its pavleak instance replaced by pavleak_probe on the nets cmpp and cmpn."""
    lines = logical_lines(text)
    found = [i for i, line in enumerate(lines) if tokens(line)[:1] == ["xdut"] and tokens(line)[-1] == "pavleak"]
    if len(found) != 1:
        raise BenchError("benches/rig.inc has no single xdut instance of pavleak")
    lines[found[0]] = " ".join(tokens(lines[found[0]])[:-1] + ["cmpp", "cmpn", "pavleak_probe"])
    return "\n".join(lines)


def block_body(code, sign):
    """Leak transient of the core and a search for the comparator's threshold, in one run of the modulator.

    Out of power-down the core charges Ci through the straight input and then leaks with the input and
    the feedback grounded. The comparator decides on its own inputs, searched by halves at each strobe.
    """
    step = sign * LEAK_STATE / LEAK_CHARGE
    stop = switch_time(LEAK_CHARGE)
    sources = probe_rig(rig(input_lines([(switch_time(0), step), (stop, 0.0)])))
    last = LEAK_CHARGE + LEAK_CYCLES
    return f"""
.param tclk=1u thigh=0.5u tedge={PD_RELEASE} pdinit=1 vin=0 refhalf=0 speed=1 code={code}
{probe_cell((ROOT / "cells" / "pavleak.spice").read_text())}
{sources}

* SELECTS
* SEL_IN goes from straight to grounded in the low phase after the last charging cycle, SEL_REF stays grounded.
vsi1 si1_s 0 pwl(0 0 {stop:.9e} 0 {stop + 2e-9:.9e} {{vddd}})
rsi1 si1_s sel_in1 1k
rsi0 sel_in0 0 1k
rsr1 sel_ref1 0 1k
vsr0 sr0_s 0 {{vddd}}
rsr0 sr0_s sel_ref0 1k

* COMPARATOR INPUTS
* Each input carries 1 pF, about what Ci and the CMFB's sense cap put on an OTA output, so that a level set
* between strobes reaches the comparator with a 1 ns edge.
vcmpp cmpp_s 0 {VCM}
rcmpp cmpp_s cmpp 1k
xcmppw cmpp 0 cparasitic c=1p
vcmpn cmpn_s 0 {VCM}
rcmpn cmpn_s cmpn 1k
xcmpnw cmpn 0 cparasitic c=1p
.csparam half={{vddd/2}}

.control
set num_threads=1
save v(xdut.outp) v(xdut.outn) v(dout)
setplot const
let lo = {-SEARCH_SPAN}
let hi = {SEARCH_SPAN}
let level = 0
let v_plus = 0
let v_minus = 0
let n = 0
let search_bit = 0
let t_at = 0
let t_stop = {edge(0) + SEARCH_MOVE:.9e}
stop when time > $&t_stop
tran 10n {edge(SEARCH_STROBES - 1) + BIT_READ + 50e-9:.9e}

* COMPARATOR SEARCH
* Each strobe halves the interval that holds the threshold. The next level is set in phi2, after the bit
* has been read, and the last strobe runs to the end of the transient.
while n < {SEARCH_STROBES}
  delete all
  setplot tran1
  let t_at = {edge(0) + BIT_READ:.9e} + n * {TCLK:.9e}
  meas tran dout_m find v(dout) at=$&t_at
  setplot const
  let search_bit = tran1.dout_m gt $&half
  let search_level = level
  echo "search = $&n"
  print search_level search_bit
  if search_bit > 0.5
    let hi = level
  else
    let lo = level
  end
  let n = n + 1
  if n < {SEARCH_STROBES}
    let level = (lo + hi) / 2
    let v_plus = {VCM} + level / 2
    let v_minus = {VCM} - level / 2
    alter vcmpp dc = $&v_plus
    alter vcmpn dc = $&v_minus
    if n < {SEARCH_STROBES - 1}
      let t_stop = {edge(0) + SEARCH_MOVE:.9e} + n * {TCLK:.9e}
      stop when time > $&t_stop
    end
    resume
  end
end

* LEAK STATES
setplot tran1
let y = v(xdut.outp) - v(xdut.outn)
let c = {LEAK_CHARGE}
while c <= {last}
  let t_state = {state_time(0):.9e} + c * {TCLK:.9e}
  meas tran y_at find y at=$&t_state
  let leak_state = y_at
  echo "leak = $&c"
  print leak_state
  let c = c + 1
end
.endc
"""


def fit_leak(states, drift, sign):
    """p from the leak steps y[n+1] = p y[n] + drift, with drift the trim's offset per cycle."""
    if len(states) < LEAK_SKIP + 3:
        raise BenchError(f"the leak run gave {len(states)} states, too few to fit p")
    if any(not sign * state > LEAK_STATE / 2 for state in states):
        raise BenchError(f"the leak run did not hold its state near {sign * LEAK_STATE * 1e3:.0f} mV: "
                         f"{', '.join(f'{state * 1e3:.2f}' for state in states)} mV")
    before = numpy.asarray(states[LEAK_SKIP:-1])
    after = numpy.asarray(states[LEAK_SKIP + 1:])
    p = float(before @ (after - drift) / (before @ before))
    if not 0.99 < p < 1:
        raise BenchError(f"the leak run gives p = {p:.7f}, outside (0.99, 1)")
    return p


def search(log):
    """Levels and bits of the comparator search, in strobe order."""
    levels = values(log, "search_level")
    bits = values(log, "search_bit")
    if not len(levels) == len(bits) == len(values(log, "search")):
        raise BenchError("a search strobe printed no level or no bit")
    return levels, [int(bit) for bit in bits]


def threshold(states, bits):
    """Comparator threshold between the highest input decided 0 and the lowest decided 1.

    Returns the midpoint and the width of that gap. A gap overlapped by more than half a test
    level means no sharp threshold, and the bench stops.
    """
    if len(states) != len(bits) or not states:
        raise BenchError("the strobes gave no matching inputs and bits")
    if any(bit not in (0, 1) for bit in bits):
        raise BenchError(f"a bit is not 0 or 1: {bits}")
    lows = [state for state, bit in zip(states, bits) if bit == 0]
    highs = [state for state, bit in zip(states, bits) if bit == 1]
    if not lows or not highs:
        raise BenchError("the search never saw both decisions, so the threshold lies outside its range")
    below, above = max(lows), min(highs)
    if below - above > TEST_LEVEL / 2:
        raise BenchError(f"decisions overlap by {(below - above) * 1e3:.3f} mV, so the threshold is not sharp")
    return (below + above) / 2, above - below


def charge_setting(p):
    """The least CHARGE whose phase I leaves the start state below a quarter of the test level."""
    charged = TEST_LEVEL * p ** 31 / (1 - p ** 32)
    for charge in range(1, 8):
        if charged * p ** (2 ** (11 + charge)) < TEST_LEVEL / 4:
            return charge
    raise BenchError(f"p = {p} needs a longer phase I than CHARGE = 7 gives")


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
    """Cycle numbers and input moves of the count run for a charging step of the given size."""
    test_cycle = CHARGE_CYCLES
    inputs = [(switch_time(0), step), (switch_time(test_cycle), TEST_LEVEL)]
    return {"test_cycle": test_cycle, "first_bit": test_cycle + 1, "inputs": inputs,
            "start": edge(test_cycle) + TCLK / 10}


def count_body(code, polarity, step):
    plan = count_schedule(step)
    sources = rig(input_lines(plan["inputs"]))
    read = "\n".join(f"let {name} = v({node})[last] gt 0.5" for name, node in
                     (("done", "done"), ("first", "first"), ("k_ovf", "k_ovf")))
    return f"""
.param tclk=1u thigh=0.5u tedge={PD_RELEASE} pdinit=1 vin=0 refhalf=0 speed=1 code={code}
{sources}
{cosim_rig()}

* SEQUENCER
* Normal mode with the references at VCM charges Ci through the input. TEST_START rises after the test
* level is at the input, so CHARGE = 0 enters phase II directly.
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
let cm = (v(xdut.outp) + v(xdut.outn)) / 2 - {VCM}
let last = length(time) - 1
let t_end = time[last]

* PHASE II ENTRY
let t_from = {edge(plan['first_bit']) - TCLK / 5:.9e}
meas tran t_first when v(xdut.strobe)=$&half rise=1 td=$&t_from
let t_state = {state_time(plan['first_bit']):.9e}
meas tran cm_first find cm at=$&t_state
meas tran y_dip find y at=$&t_first
let cm_offset_mv = 1000 * cm_first
let y_strobe = y_dip
print cm_offset_mv y_strobe

* PHASE II STROBES
* Every strobe whose bit is out before the run stopped, so the last is the one whose bit ended the count.
let c_last = floor((t_end - {edge(0) + BIT_READ + 50e-9:.9e}) / {TCLK:.9e})
{strobe_loop(plan['first_bit'], 'c_last', with_bit=True)}

* COUNT
let k = (v(xseq.k9)[last] gt 0.5)*512 + (v(xseq.k8)[last] gt 0.5)*256 + (v(xseq.k7)[last] gt 0.5)*128
let k = k + (v(xseq.k6)[last] gt 0.5)*64 + (v(xseq.k5)[last] gt 0.5)*32 + (v(xseq.k4)[last] gt 0.5)*16
let k = k + (v(xseq.k3)[last] gt 0.5)*8 + (v(xseq.k2)[last] gt 0.5)*4 + (v(xseq.k1)[last] gt 0.5)*2
let k = k + (v(xseq.k0)[last] gt 0.5)
{read}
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
        raise BenchError("a strobe printed no bit")
    return states, bits


def discharge(states, bits, count, first):
    """The states and bits of the counted run: count strobes at the first bit, then the one that ended it."""
    if count < 3:
        raise BenchError(f"a count of {count} gives too few steps to measure the transfer gain")
    if len(states) < count + 1 or len(bits) < count + 1:
        raise BenchError(f"the run read {len(states)} phase II strobes for a count of {count}")
    states, bits = states[:count + 1], bits[:count + 1]
    if any(bit != first for bit in bits[:count]) or bits[count] == first:
        raise BenchError(f"the bits read at the strobes, {bits}, disagree with K = {count} and FIRST = {first}")
    return states, bits


def step_gain(states, bits, p, drift, level):
    """Transfer gain from the steps y[n+1] = p y[n] - g level (2 bit - 1) + drift of a discharge."""
    if not len(states) == len(bits) or len(states) < 4:
        raise BenchError("too few phase II states and bits to fit the transfer gain")
    if any(bit not in (0, 1) for bit in bits):
        raise BenchError(f"a phase II bit is not 0 or 1: {bits}")
    states = numpy.asarray(states)
    feedback = level * (2 * numpy.asarray(bits[:-1]) - 1)
    moved = p * states[:-1] + drift - states[1:]
    return float(feedback @ moved / (feedback @ feedback))


def check_gain(gain, ratio):
    if not abs(gain / ratio - 1) <= GAIN_TOLERANCE:
        raise BenchError(f"the discharge steps give a transfer gain of {gain:.5f}, {(gain / ratio - 1) * 100:+.2f} % "
                         f"off the netlist's Cs/Ci of {ratio:.5f} (at most {GAIN_TOLERANCE * 100:.0f} %)")


# RUNS

# A run that stops with a timestep too small is run once more with a tighter tolerance. Such stops name
# the IBIAS net, and whether a run meets one turns on its time points (the failure note on the gear stall at
# the mirror gate). The rerun takes other time points, at gear's default trtol of 7 and half the project's
# reltol, as the deck's last card, so that no option of the deck outlasts it. A rerun that stops too fails
# the bench.
RETRY_OPTION = ".option reltol=5e-5 trtol=7"
STALL = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def simulate(name, text):
    """One ngspice run in the bench's folder, run again tighter if it stopped. Returns its log."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ran = name
    log, returncode = run_ngspice(folder, ran, text)
    stall = STALL.search(log)
    if stall:
        print(f"{name}_stall_us = {float(stall[1]) * 1e6:.5f}")
        ran = f"{name}_retry"
        log, returncode = run_ngspice(folder, ran, tightened(text))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    bad = errors(log)
    if returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {ran}: {bad[:1] or returncode}; see {folder / ran}.log")
    print(f"{name}_cpu_s = {cpu:.0f}")
    return log


def run_ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return log, done.returncode


def tightened(text):
    """The deck with RETRY_OPTION as its last card before .end, so that it overrides the header's tolerances
    and any option of the deck's own (ngspice keeps the last value of an option)."""
    lines = text.split("\n")
    if sum(line == f".include {os.environ['SIGNOFF_HEADER']}" for line in lines) != 1:
        raise BenchError("the deck to run again has no single include of the signoff header")
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(ends) != 1:
        raise BenchError("the deck to run again has no single .end")
    return "\n".join(lines[:ends[0]] + [RETRY_OPTION] + lines[ends[0]:])


def errors(log):
    return [line for line in log.splitlines()
            if re.search(r"^\s*error\b|Timestep too small|simulation\(s\) aborted|interrupted due to error|Unable to open|"
                         r"unknown subckt|no such|^\s*meas .* failed!", line, re.IGNORECASE)]


def values(log, name):
    found = [float(match[2]) for match in map(VALUE.match, log.splitlines()) if match and match[1] == name]
    if not found:
        raise BenchError(f"the run printed no {name}")
    return found


# TRIM

WINDOW = re.compile(r"^window\s+(\d+)\s+code\s+(\d+)\s.*\boffset_uv\s+(\S+)\s*$")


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


def trim_offset(log, code, residual_uv):
    """The signed offset per cycle, in V, of the trim run's window that holds its best code and residual.

    The trim deck prints the residual as a magnitude, and the model needs its sign.
    """
    found = {float(match[3]) for match in map(WINDOW.match, log.splitlines())
             if match and int(match[2]) == code and abs(abs(float(match[3])) - residual_uv) <= 1e-5 * residual_uv + 1e-6}
    if not found:
        raise BenchError(f"the trim run printed no window at code {code} with {residual_uv:.3f} uV")
    if len({offset > 0 for offset in found}) > 1:
        raise BenchError(f"the trim run's windows at code {code} give both signs of {residual_uv:.3f} uV")
    return sorted(found)[0] * 1e-6


def best_trim():
    """The trim bench's own search, run here on the same sample: code, offset per cycle and residual."""
    body = trim_body((ROOT / "benches" / "trim.sp").read_text())
    log = simulate("trim", deck("trim search at the corner", body))
    code = int(values(log, "best_code")[-1])
    if not 0 <= code <= 511:
        raise BenchError(f"the trim search gave no code (best_code = {code})")
    residual = values(log, "residual_uv")[-1]
    return code, trim_offset(log, code, residual), residual


def main():
    parser = argparse.ArgumentParser(description="discharge count on transistors against the model")
    parser.add_argument("--polarity", type=int, choices=(0, 1), default=0)
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
    sign = 1 - 2 * arguments.polarity

    # CAPACITOR RATIO
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    capacitors = capacitor_ratio(netlist, cap_density(Path(os.environ["SIGNOFF_HEADER"]).read_text()))
    ratio = capacitors["ratio"]
    print(f"cs_ci = {ratio:.5f}")
    print(f"cs_ff = {capacitors['cs'] * 1e15:.2f}")
    print(f"ci_ff = {capacitors['ci'] * 1e15:.2f}")

    # TRIM, about 21 cycles
    code, drift, residual = best_trim()
    print(f"best_code = {code}")
    print(f"trim_residual_uv = {residual:.3f}")
    print(f"trim_offset_uv = {drift * 1e6:.3f}")
    vos = drift / ratio
    print(f"vos_uv = {vos * 1e6:.3f}")

    # LEAK AND COMPARATOR, 7.5 cycles
    log = simulate("block", deck(f"core leak from {sign * LEAK_STATE} V and comparator threshold",
                                 block_body(code, sign)))
    p = fit_leak(values(log, "leak_state"), drift, sign)
    vcmp, gap = threshold(*search(log))
    print(f"p = {p:.7f}")
    print(f"threshold_mv = {vcmp * 1e3:.4f}")
    print(f"threshold_gap_mv = {gap * 1e3:.4f}")

    # COUNT, 5 cycles and the discharge
    charge = charge_setting(p)
    print(f"charge = {charge}")
    full = run_test(p=p, vos=vos, vcmp=vcmp, gain=ratio, level=TEST_LEVEL, pol=arguments.polarity, charge=charge,
                    workdir=folder)
    step = charging_step(full["charged_state"], drift)
    log = simulate("count", deck("phase II count after a charge on transistors",
                                 count_body(code, arguments.polarity, step)))

    count = int(values(log, "count")[-1])
    done = int(values(log, "done")[-1])
    first = int(values(log, "first")[-1])
    states, bits = strobes(log, with_bit=True)
    charged = states[0]
    print(f"y_phase1_mv = {full['charged_state'] * 1e3:.4f}")
    print(f"y_charged_mv = {charged * 1e3:.4f}")
    print(f"strobe_ratio = {values(log, 'y_strobe')[-1] / charged:.4f}")
    print(f"cm_offset_mv = {values(log, 'cm_offset_mv')[-1]:.3f}")
    print(f"k_transistor = {count}")
    print(f"first_bit = {first}")
    if not done:
        raise BenchError(f"phase II did not end within {CYCLE_CAP} cycles (K = {count})")
    if first != 1 - arguments.polarity:
        raise BenchError(f"phase II started with bit {first}, so the state had the wrong sign for POL = {arguments.polarity}")
    if not abs(charged) <= LEAK_STATE:
        raise BenchError(f"the discharge starts at {charged * 1e3:.1f} mV, beyond the {LEAK_STATE * 1e3:.0f} mV "
                         f"that p was measured over")

    gain = step_gain(*discharge(states, bits, count, first), p, drift, TEST_LEVEL)
    print(f"gain = {gain:.5f}")
    check_gain(gain, ratio)

    model = run_test(p=p, vos=vos, vcmp=vcmp, gain=ratio, level=TEST_LEVEL, pol=arguments.polarity, charge=0,
                     y0=charged, workdir=folder)
    bare = run_test(p=p, vos=vos, gain=ratio, level=TEST_LEVEL, pol=arguments.polarity, charge=0, y0=charged,
                    workdir=folder)
    print(f"k_model = {model['k']}")
    print(f"k_model_zero_threshold = {bare['k']}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")
    print(f"k_error = {abs(count - model['k'])}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ModelError, KeyError, OSError) as error:
        print(f"kcount: {error}", file=sys.stderr)
        sys.exit(1)
