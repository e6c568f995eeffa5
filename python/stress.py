"""Largest gate-oxide voltage of every MOS through one transient of the stress deck."""

import argparse
import math
import os
import sys
from pathlib import Path

from measure import MeasureError, oxide_stress, read_raw
from netlist import NetlistError, device_nodes, flatten, parse_number, require_cells
from ngspice_run import RunError, compose, deck_body, settings, simulate

HANG_GUARD_SECONDS = 50 * 60


class StressError(Exception):
    pass


def parse_window(text):
    try:
        start, stop = (parse_number(part) for part in text.split(":"))
    except (NetlistError, TypeError):
        raise argparse.ArgumentTypeError(f"a window is START:STOP, such as 2.4u:2.8u, not {text!r}") from None
    if not 0 <= start < stop:
        raise argparse.ArgumentTypeError(f"the window {text} must start at 0 or later and end after it starts")
    return start, stop


def parse_step(text):
    try:
        step = parse_number(text)
    except NetlistError:
        raise argparse.ArgumentTypeError(f"not a time step: {text!r}") from None
    if step <= 0:
        raise argparse.ArgumentTypeError("the step must be positive")
    return step


def breakpoint_sources(windows, step):
    """One PWL source a window, with a corner at least every step, so ngspice can't stride across."""
    lines = []
    for number, (start, stop) in enumerate(sorted(windows), 1):
        count = math.ceil((stop - start) / step - 1e-9)
        points = [f"{start + (stop - start) * index / count:.12g} {index % 2}" for index in range(count + 1)]
        node = f"stress_fine{number}"
        lines.append(f"Vstress_fine{number} {node} 0 PWL(")
        lines += [f"+ {' '.join(points[index:index + 8])}" for index in range(0, len(points), 8)]
        lines += ["+ )", f"Rstress_fine{number} {node} 0 1k"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--fine", type=parse_window, action="append", default=[], metavar="START:STOP",
                        help="a window simulated with steps of at most --step")
    parser.add_argument("--step", type=parse_step, help="the largest time step inside a fine window")
    parser.add_argument("--cell", action="append", default=[], metavar="NAME",
                        help="a subcircuit that the sign-off netlist must define, such as the drawn core")
    arguments = parser.parse_args(argv)
    if arguments.fine and arguments.step is None:
        parser.error("--fine needs --step")

    try:
        header, netlist, folder = settings("stress")
        if not arguments.deck.is_file():
            raise StressError(f"{arguments.deck}: no such file")
        require_cells(netlist, arguments.cell)
        devices = flatten(arguments.deck, cells=netlist, root=Path.cwd())
        nodes = device_nodes(devices)

        saves = [".save " + " ".join(f"v({node})" for node in nodes[index:index + 8]) for index in range(0, len(nodes), 8)]
        title = f"* stress run of {arguments.deck} at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}"
        text = compose(title, header, netlist, deck_body(arguments.deck),
                       extra=saves + breakpoint_sources(arguments.fine, arguments.step),
                       control=["run", "write stress.raw"])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "stress.raw").unlink(missing_ok=True)
        (folder / "stress.sp").write_text(text)
        simulate(folder, "stress", HANG_GUARD_SECONDS)
        time, voltages = read_raw(folder / "stress.raw", nodes)
        worst = oxide_stress(devices, time, voltages)
    except (MeasureError, NetlistError, RunError, StressError) as error:
        sys.exit(f"stress: {error}")

    print(f"max_oxide_v = {worst.volts:.6g}")
    print(f"worst oxide voltage on {worst.device} ({worst.pair}) at {worst.time * 1e6:.4f} us")


if __name__ == "__main__":
    main()
