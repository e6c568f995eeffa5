"""The regulate bench: one ngspice run of bench/regulate.sp at a sign-off corner, and its figures.

ngspice stops some runs of this deck with "timestep too small" at the substrate pnp of S1, and which
runs it stops moves with every tolerance and step limit (failure note on the regulate bench's timestep
stall). A run that stops that way is therefore run again from the start with the next settings of
FALLBACKS, in order, and the figures come from the first run that reaches the deck's end; sim_attempt
says which one it was (1 for the deck's own settings). Any other failure, or a stop in every attempt,
fails the run. Each setting holds the deck's figures to the same accuracy: their tolerances lie three
decades or more below the microamperes and millivolts that the figures are read in.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, read_raw
from netlist import NetlistError, parse_number, require_cells
from ngspice_run import RunError, compose, deck_body, settings, simulate
from regulate_post import TRACES, measures, wake_stop

HANG_GUARD_SECONDS = 40 * 60

# The deck's own .option and .tran cards are the first attempt. Each fallback replaces both.
FALLBACKS = (
    # the kit's tolerances, and the step limit that every other bench runs with (the print step, 0.1 ns)
    (".option itl4=100", ".tran 0.1n {stop_at} 0 uic"),
    # the first attempt's tolerances with that step limit
    (".option gmin=1e-10 itl4=100 abstol=1e-9", ".tran 0.1n {stop_at} 0 uic"),
)
STALL = re.compile(r"Timestep too small", re.I)
STALL_TIME = re.compile(r"\btime\s*=\s*([-+0-9.e]+)", re.I)
OPTION = re.compile(r"^\s*\.options?\b", re.I)
TRAN = re.compile(r"^\s*\.tran\b", re.I)
STOP_AT = re.compile(r"^\s*\.param\s+stop_at\s*=\s*(\S+)\s*$", re.I)


class RegulateError(Exception):
    pass


def attempts(body):
    """The deck's body for each attempt: as written first, then with each fallback's cards in place of its own."""
    options = [index for index, line in enumerate(body) if OPTION.match(line)]
    trans = [index for index, line in enumerate(body) if TRAN.match(line)]
    if len(options) != 1 or len(trans) != 1:
        raise RegulateError(f"the deck must hold one .option card and one .tran card, not {len(options)} and "
                            f"{len(trans)}")
    bodies = [list(body)]
    for option, tran in FALLBACKS:
        changed = list(body)
        changed[options[0]], changed[trans[0]] = option, tran
        bodies.append(changed)
    return bodies


def deck_stop(body):
    """The deck's own stop_at, the end of a run that no row cuts short."""
    stops = [STOP_AT.match(line)[1] for line in body if STOP_AT.match(line)]
    if len(stops) != 1:
        raise RegulateError(f"the deck must set stop_at once with .param, not {len(stops)} times")
    try:
        return parse_number(stops[0])
    except NetlistError as error:
        raise RegulateError(f"the deck's stop_at: {error}") from None


def run(folder, title, header, netlist, bodies):
    """Run each body in turn until one finishes; its number, counted from 1. A failure other than a stall is final."""
    stalls = []
    for number, body in enumerate(bodies, 1):
        name = f"regulate{number}"
        (folder / f"{name}.sp").write_text(compose(f"{title}, attempt {number}", header, netlist, body))
        (folder / "regulate.raw").unlink(missing_ok=True)
        try:
            simulate(folder, name, HANG_GUARD_SECONDS)
            return number
        except RunError as error:
            log = folder / f"{name}.log"
            text = log.read_text(errors="replace") if log.is_file() else ""
            stall = next((line.strip() for line in text.splitlines() if STALL.search(line)), None)
            if stall is None:
                raise
            stalls.append(f"attempt {number}: {stall}")
            when = STALL_TIME.search(stall)
            print(f"regulate: attempt {number} stopped short{' at ' + when[1] + ' s' if when else ''}, where ngspice "
                  f"could shorten its step no further; see {log.name}", file=sys.stderr)
    raise RegulateError(f"every attempt stopped short: {'; '.join(stalls)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--cell", action="append", default=[], metavar="NAME",
                        help="a subcircuit that the sign-off netlist must define, such as the drawn core")
    arguments = parser.parse_args(argv)

    try:
        header, netlist, folder = settings("regulate")
        fclk = os.environ.get("SIGNOFF_FCLK")
        if not fclk:
            raise RegulateError("SIGNOFF_FCLK must be set")
        fclk = parse_number(fclk)
        if not fclk > 0:
            raise RegulateError(f"SIGNOFF_FCLK must be a positive frequency, not {fclk}")
        if not arguments.deck.is_file():
            raise RegulateError(f"{arguments.deck}: no such file")
        require_cells(netlist, arguments.cell)
        body = deck_body(arguments.deck, keep_control=True)
        stop_text = os.environ.get("SIGNOFF_STOP_AT")
        end = parse_number(stop_text) if stop_text else deck_stop(body)
        folder.mkdir(parents=True, exist_ok=True)
        title = f"* regulate run of {arguments.deck} at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}"
        attempt = run(folder, title, header, netlist, attempts(body))

        time, traces = read_raw(folder / "regulate.raw", TRACES)
        broken = [name for name, values in {"time": time, **traces}.items() if not np.all(np.isfinite(values))]
        if broken:
            raise RegulateError(f"regulate.raw: {', '.join(broken)} holds values that are not finite")
        if time[-1] < end * (1 - 1e-6):
            raise RegulateError(f"the run ends at {time[-1] * 1e6:.4g} us, before its stop_at of {end * 1e6:.4g} us")
        wake_only = wake_stop(stop_text, time) is not None
    except (MeasureError, NetlistError, RunError, RegulateError) as error:
        sys.exit(f"regulate: {error}")

    print(f"sim_attempt = {attempt}")
    printed = 0
    for name, measure in measures(time, traces, fclk, wake_only).items():
        try:
            value = measure()
        except MeasureError as error:
            print(f"regulate: no {name}: {error}", file=sys.stderr)
            continue
        print(f"{name} = {value:.6g}")
        printed += 1
    if not printed:
        sys.exit("regulate: no figure could be measured")


if __name__ == "__main__":
    main()
