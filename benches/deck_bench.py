#!/usr/bin/env python3
"""One of the project's whole-modulator decks, run as a command bench.

signoff runs a plain deck once, so a run that stops with a timestep too small gives no figure. Here the deck
runs with signoff's header and netlist, at the bench's own tolerance if it gives one (--option), and a run that
stops is run once more at the count bench's tighter tolerance (benches/kcount.py, simulate). The deck's
measures of the run that went through are printed as they stand in its log, and then what its post script
prints from that log.

    python3 benches/deck_bench.py benches/trim.sp
    python3 benches/deck_bench.py benches/mean128.sp --post benches/mean128.py

The trim and conversion benches use it. --option is used by no configuration.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import kcount  # noqa: E402
from benches.kcount import BenchError  # noqa: E402

# A measure or print line of an ngspice log, as signoff reads it from a deck's log
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
# signoff's own deck runs add these after the deck, since the last .param wins and a deck holds defaults
# for a run by hand; for each parameter defined twice ngspice needs a later card without braces.
SPARES = ".param " + " ".join(f"signoff_spare{n}=0" for n in range(100))


def header_params(header):
    """The header's .param cards: vdd, the corner's own and the row's point (vin and the like)."""
    return [line for line in header.splitlines() if line.lower().startswith(".param ")]


def deck_text(path, option=None, params=()):
    """The deck with signoff's header and netlist, the bench's option after the header, and the header's
    parameters again after the deck's own, then the given parameter cards."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no deck {path}")
    text = path.read_text()
    title = text.splitlines()[0] if text.strip() else ""
    if not title:
        raise BenchError(f"{path} has no title line")
    header = header_params(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    if not any(line.lower().startswith(".param vdd=") for line in header):
        raise BenchError("the signoff header gives no .param vdd")
    lines = [f".option {option}"] if option else []
    lines += [kcount.trim_body(text), *header, *params, SPARES]
    return kcount.deck(title, "\n".join(lines))


def measures(log):
    """The log's 'name = value' lines, in order."""
    return [line.strip() for line in log.splitlines() if MEASURE.match(line) and not line.rstrip().endswith("bytes.")]


def check_temperature(log):
    want = float(os.environ["SIGNOFF_TEMP"])
    found = {float(value) for value in TEMPERATURE.findall(log)}
    if not found:
        raise BenchError("the deck ran no analysis")
    if any(abs(value - want) > 0.01 for value in found):
        raise BenchError(f"the deck ran at {sorted(found)} C, not {want:g} C")


def post(script, log):
    """The post script on the log of the run that went through, written where it reads it (run.log)."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "run.log").write_text(log)
    done = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, cwd=kcount.ROOT)
    if done.returncode != 0:
        raise BenchError(f"{script} failed: {(done.stderr or done.stdout).strip()[:300]}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="a whole-modulator deck as a command bench, run again if it stopped")
    parser.add_argument("deck")
    parser.add_argument("--option", help="the bench's own .option card, after the header's")
    parser.add_argument("--post", help="a script that reads run.log in SIGNOFF_DIR and prints more figures")
    arguments = parser.parse_args(argv)
    name = Path(arguments.deck).stem
    log = kcount.simulate(name, deck_text(arguments.deck, arguments.option))
    check_temperature(log)
    found = measures(log)
    if not found:
        raise BenchError("the deck printed no measure")
    print("\n".join(found))
    if arguments.post:
        print(post(arguments.post, log), end="")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"deck_bench: {error}", file=sys.stderr)
        sys.exit(1)
