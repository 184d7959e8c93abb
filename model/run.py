#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tester"))

from pavleak_tester import solve as solver  # noqa: E402

SOURCES = [
    ROOT / "rtl" / "pavleak_seq.sv",
    ROOT / "model" / "pavleak_model.sv",
    ROOT / "model" / "pavleak_leak_tb.sv",
]
TOP = "pavleak_leak_tb"
FIGURES = ("charged_state", "charge_cycles", "k", "k_ovf", "first", "done",
           "sel_in_faults", "sel_ref_faults")
LINE = re.compile(r"^(\w+) = (\S+)$")


class ModelError(RuntimeError):
    pass


def _parameter(name, value):
    if isinstance(value, int):
        return f"-P{TOP}.{name}={value}"
    return f"-P{TOP}.{name}={float(value):.12e}"


def run_test(p=0.999, vos=0.0, vcmp=0.0, level=1.2e-3, pol=0, charge=2, y0=0.0,
             gain=1.0, noise=0.0, seed=1, workdir=ROOT / "build" / "model", timeout=600):
    """One test run. Returns the figures that the testbench prints."""
    if pol not in (0, 1):
        raise ValueError(f"POL must be 0 or 1, not {pol!r}")
    if charge not in range(8):
        raise ValueError(f"CHARGE must be 0 to 7, not {charge!r}")

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run_", dir=workdir))
    image = folder / "leak.vvp"

    parameters = {
        "P": float(p), "VOS": float(vos), "VCMP": float(vcmp), "GAIN": float(gain),
        "NOISE_SIGMA": float(noise), "Y0": float(y0), "SEED": int(seed),
        "LEVEL": float(level), "POL": int(pol), "CHARGE": int(charge),
    }
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image)]
    command += [_parameter(name, value) for name, value in parameters.items()]
    command += [str(source) for source in SOURCES]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed:\n{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               cwd=folder, timeout=timeout)
    (folder / "run.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ModelError(f"vvp failed:\n{simulated.stderr}")
    return parse(simulated.stdout)


def parse(text):
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ModelError(f"model run printed no {', '.join(missing)}")
    result = {name: int(values[name]) for name in FIGURES if name != "charged_state"}
    result["charged_state"] = values["charged_state"]
    return result


def leaktest(p=0.999, vos=20e-6, vcmp=0.0, level=1.2e-3, charge=2, gain=1.0,
             workdir=ROOT / "build" / "model"):
    """Both polarities from the trimmed state, then the solver's fit."""
    # The trim search leaves the integrator at its offset state s = vos A.
    settled = gain * vos / (1.0 - p)
    runs = {}
    for pol in (0, 1):
        runs[pol] = run_test(p=p, vos=vos, vcmp=vcmp, level=level, pol=pol,
                             charge=charge, y0=settled, gain=gain, workdir=workdir)
        if not runs[pol]["done"]:
            raise ModelError(f"POL = {pol} run did not finish")
    fit = solver.solve(runs[0]["k"], runs[1]["k"], level=level,
                       k_ovf=bool(runs[0]["k_ovf"] or runs[1]["k_ovf"]))
    return runs, fit


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leakage test runs on the real-number model")
    commands = parser.add_subparsers(dest="command", required=True)

    single = commands.add_parser("run", help="one test run")
    single.add_argument("--pol", type=int, default=0, choices=(0, 1))
    single.add_argument("--charge", type=int, default=2, choices=range(8))
    single.add_argument("--y0", type=float, default=0.0, help="state at the test start, V")
    single.add_argument("--noise", type=float, default=0.0, help="kT/C sigma per cycle, V")
    single.add_argument("--seed", type=int, default=1)

    both = commands.add_parser("leaktest", help="both polarities and the solver's fit")
    both.add_argument("--charge", type=int, default=2, choices=range(1, 8))

    for command in (single, both):
        command.add_argument("--p", type=float, default=0.999, help="integrator leak")
        command.add_argument("--vos", type=float, default=20e-6 if command is both else 0.0,
                             help="input-referred offset, V")
        command.add_argument("--vcmp", type=float, default=0.0, help="comparator threshold, V")
        command.add_argument("--level", type=float, default=1.2e-3, help="test level, V")
        command.add_argument("--gain", type=float, default=1.0, help="Cs/Ci")
        command.add_argument("--out", default=str(ROOT / "build" / "model"), help="run folder")
    args = parser.parse_args(argv)

    try:
        if args.command == "run":
            result = run_test(p=args.p, vos=args.vos, vcmp=args.vcmp, level=args.level,
                              pol=args.pol, charge=args.charge, y0=args.y0, gain=args.gain,
                              noise=args.noise, seed=args.seed, workdir=args.out)
            print(f"charged_state_mv = {result['charged_state'] * 1e3:.4f}")
            for name in ("k", "k_ovf", "first", "done"):
                print(f"{name} = {result[name]}")
        else:
            runs, fit = leaktest(p=args.p, vos=args.vos, vcmp=args.vcmp, level=args.level,
                                 charge=args.charge, gain=args.gain, workdir=args.out)
            print(f"charged_pos_mv = {runs[0]['charged_state'] * 1e3:.4f}")
            print(f"charged_neg_mv = {runs[1]['charged_state'] * 1e3:.4f}")
            print(f"k_pos = {runs[0]['k']}")
            print(f"k_neg = {runs[1]['k']}")
            solver.report(fit)
    except (ModelError, solver.SolveError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
