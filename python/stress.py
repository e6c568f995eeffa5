"""Largest gate-oxide voltage of every MOS through one transient of the stress deck."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, defined_subcircuits, device_nodes, flatten, oxide_stress, parse_number, read_raw

HANG_GUARD_SECONDS = 50 * 60
FAILURES = re.compile(r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                      r"interrupted due to error|no such command|is not a valid .* line, ignored|^\s*Undefined parameter|"
                      r"Unable to open input file|^\s*Too (?:few|many) parameters for subcircuit")
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)([\"']?)([^\"'\s]+)\2(.*)$", re.I)


class StressError(Exception):
    pass


def parse_window(text):
    try:
        start, stop = (parse_number(part) for part in text.split(":"))
    except (ValueError, TypeError):
        raise argparse.ArgumentTypeError(f"a window is START:STOP, such as 2.4u:2.8u, not {text!r}") from None
    if not 0 <= start < stop:
        raise argparse.ArgumentTypeError(f"the window {text} must start at 0 or later and end after it starts")
    return start, stop


def parse_step(text):
    try:
        step = parse_number(text)
    except ValueError:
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


def deck_body(deck, root):
    """The deck without its title and .end, with every included path made absolute."""
    try:
        lines = deck.read_text().splitlines()[1:]
    except OSError as error:
        raise StressError(f"{deck}: can't read the deck ({error})") from None
    body = []
    for line in lines:
        card = line.strip().lower()
        if card.startswith(".end") and card.split()[0] == ".end":
            break
        if card.startswith(".control"):
            raise StressError(f"{deck}: the deck must hold no .control section, since the stress run adds its own")
        match = INCLUDE.match(line)
        if match:
            name = os.path.expandvars(match[3])
            path = next((Path(folder, name) for folder in (deck.parent, root) if Path(folder, name).exists()), None)
            if path is None:
                raise StressError(f"{deck}: the included file {match[3]} is missing")
            line = f'{match[1]}"{path.resolve()}"{match[4]}'
        body.append(line)
    return body


def compose(deck, header, netlist, nodes, windows, step, root, title):
    corner_cards = [line for line in header.read_text().splitlines() if re.match(r"\s*\.(param|temp)\b", line, re.I)]
    lines = [title, f'.include "{header.resolve()}"', f'.include "{netlist.resolve()}"', *deck_body(deck, root)]

    # Corner values last, as signoff's own deck runs have them
    lines += corner_cards
    # ngspice can lose one of the last parameters when some are defined twice, so spares go after them.
    lines.append(".param " + " ".join(f"stress_spare{index}=0" for index in range(100)))

    lines += [".save " + " ".join(f"v({node})" for node in nodes[index:index + 8]) for index in range(0, len(nodes), 8)]
    lines += breakpoint_sources(windows, step)
    lines += [".control", "set num_threads=1", "run", "write stress.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder):
    raw, log = folder / "stress.raw", folder / "stress.log"
    raw.unlink(missing_ok=True)
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=HANG_GUARD_SECONDS)
    except FileNotFoundError:
        raise StressError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise StressError(f"ngspice ran longer than {HANG_GUARD_SECONDS // 60} minutes; see {log}") from None

    text = log.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if failures:
        raise StressError(f"ngspice failed: {'; '.join(failures[:3])}; see {log}")
    if done.returncode != 0:
        raise StressError(f"ngspice exited with code {done.returncode}; see {log}")
    return raw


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

    settings = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR")}
    missing = [f"SIGNOFF_{name}" for name, value in settings.items() if not value]
    if missing:
        sys.exit(f"stress: {', '.join(missing)} must be set")
    header, netlist, folder = (Path(settings[name]) for name in ("HEADER", "NETLIST", "DIR"))
    root = Path.cwd()

    try:
        for path in (arguments.deck, header, netlist):
            if not path.is_file():
                raise StressError(f"{path}: no such file")
        defined = defined_subcircuits(netlist)
        missing = [name for name in arguments.cell if name.lower() not in defined]
        if missing:
            raise StressError(f"{netlist} defines no {', '.join(missing)}, so the run would judge another view")
        devices = flatten(arguments.deck, cells=netlist, root=root)
        nodes = device_nodes(devices)
        title = f"* stress run of {arguments.deck} at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}"
        text = compose(arguments.deck, header, netlist, nodes, arguments.fine, arguments.step, root, title)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "stress.sp").write_text(text)
        time, voltages = read_raw(simulate(folder), nodes)
        worst = oxide_stress(devices, time, voltages)
    except (MeasureError, StressError) as error:
        sys.exit(f"stress: {error}")

    print(f"max_oxide_v = {worst.volts:.6g}")
    print(f"worst oxide voltage on {worst.device} ({worst.pair}) at {worst.time * 1e6:.4f} us")


if __name__ == "__main__":
    main()
