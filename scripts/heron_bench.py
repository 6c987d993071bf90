#!/usr/bin/env python3
"""Deck runs for command benches"""

import os
import pathlib
import re
import subprocess
import sys

import heron_measure as measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I | re.M)


class DeckError(Exception):
    pass


def expand(path):
    """Deck text with every $ROOT include inlined, because ngspice does not know $ROOT."""
    text = pathlib.Path(path).read_text()
    return INCLUDE.sub(lambda match: expand(ROOT / match.group(1)), text)


def compose(deck, extra="", netlist=None):
    """A bench deck from benches/ with signoff's header and netlist placed after its title."""
    title, body = expand(ROOT / "benches" / deck).split("\n", 1)
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {netlist or os.environ['SIGNOFF_NETLIST']}", extra, body])


def start(work, name, text):
    """Write one deck and start ngspice on it in batch mode, with its log beside it."""
    deck = pathlib.Path(work) / f"{name}.sp"
    deck.write_text(text)
    print(f"{name}: running ngspice", flush=True)
    log = open(deck.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=work, stdout=log,
                               stderr=subprocess.STDOUT)
    return process, log


def finish(work, name, process, log, echo):
    """Wait for a started deck, echo its lines that start with echo, and return its code and log."""
    code = process.wait()
    log.close()
    output = (pathlib.Path(work) / f"{name}.log").read_text(errors="replace")
    for line in output.splitlines():
        if line.startswith(echo):
            print(f"{name}: {line}", flush=True)
    return code, output


def failed(code, output):
    return code != 0 or re.search(r"^Error", output, re.M) is not None


def simulate(work, name, text, echo=("opcheck:",)):
    """Run one deck in batch mode and return its exit code and log."""
    return finish(work, name, *start(work, name, text), echo)


def simulate_parallel(work, decks, echo=("opcheck:",)):
    """Run several decks at once, one ngspice process each, and return their logs by name."""
    started = [(name, *start(work, name, text)) for name, text in decks]
    outputs = {}
    bad = []
    for name, process, log in started:
        code, outputs[name] = finish(work, name, process, log, echo)
        if failed(code, outputs[name]):
            bad.append(name)
    if bad:
        raise DeckError(f"{', '.join(bad)}: ngspice failed, see the logs in {work}")
    return outputs


def simulate_checked(work, name, text, echo=("opcheck:",)):
    code, output = simulate(work, name, text, echo)
    if failed(code, output):
        raise DeckError(f"{name}: ngspice failed, see {pathlib.Path(work) / (name + '.log')}")
    return output


# TC-code stretches of a table, each solved from its first code
# Every TC step falls back to gmin stepping, so four stretches side by side take a quarter of the
# time of one sweep, at the cost of three more fresh solutions.
TC_STRETCHES = ((16, 23, 1), (24, 31, 1), (15, 8, -1), (7, 0, -1))


def tc_code_table(work, gain_code, echo=("opcheck:",)):
    """VREF at each of the 32 TC codes at one gain code, in code order."""
    decks = []
    for first, last, step in TC_STRETCHES:
        name = f"tcsegment_{first}_{last}"
        extra = (f".param gain_code={gain_code} tc_first={first} tc_last={last} tc_step={step}\n"
                 f".control\nset table_file = {name}.txt\n.endc")
        decks.append((name, compose("tcsegment.sp", extra)))
    simulate_parallel(work, decks, echo + ("tcsegment:",))
    rows = []
    for name, _ in decks:
        rows += measure.read_table(pathlib.Path(work) / f"{name}.txt")
    return measure.code_table(rows, "TC-code stretches")


def run_main(main):
    """Exit with main's status, or with 1 and the reason when a deck or a measurement fails."""
    try:
        sys.exit(main())
    except (measure.MeasureError, DeckError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
