"""Self-test bench: the co-simulated sequencer's count against the count read from the same waveform."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, cycle_count, read_raw

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "calboost_sequencer.sv"
TOP = "calboost_sequencer"
TRACES = ("clk", "seq_enable", "pg", "vdd", "shift_out", "shift_valid", "done")
WORD_BITS = 9
HANG_GUARD_SECONDS = 25 * 60

FAILURES = re.compile(r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                      r"interrupted|Too many iterations without convergence|no such command|"
                      r"is not a valid .* line, ignored|^\s*Undefined parameter|Unable to open input file|"
                      r"^\s*Too (?:few|many) parameters for subcircuit|Icarus shim failed|time reversal|"
                      r"Message: .*(?:failed to|cannot open|mismatched)", re.I)
INCLUDE = re.compile(r"^(\s*\.(?:include|inc)\s+)([\"']?)([^\"'\s]+)\2(.*)$", re.I)
COSIM = re.compile(r"^\s*\.model\s+\S+\s+d_cosim\b.*\bsim_args\s*=\s*\[\s*\"([^\"]*)\"", re.I)


class SelftestError(Exception):
    pass


def deck_body(deck):
    """The deck without its title and .end, continuations joined, with included paths made absolute."""
    try:
        lines = deck.read_text().splitlines()[1:]
    except OSError as error:
        raise SelftestError(f"{deck}: can't read the deck ({error})") from None
    joined = []
    for line in lines:
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line)

    body = []
    for line in joined:
        card = line.strip().lower()
        if card.split()[:1] == [".end"]:
            break
        if card.startswith(".control"):
            raise SelftestError(f"{deck}: the deck must hold no .control section, since the command adds its own")
        match = INCLUDE.match(line)
        if match:
            name = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), match[3])
            path = Path(os.path.expandvars(name))
            path = path if path.is_absolute() else deck.parent / path
            if not path.is_file():
                raise SelftestError(f"{deck}: the included file {match[3]} is missing")
            line = f'{match[1]}"{path.resolve()}"{match[4]}'
        body.append(line)
    return body


def cosim_file(body, deck):
    """The compiled sequencer's file name that the deck's d_cosim model loads from the run folder."""
    names = [match[1] for match in map(COSIM.match, body) if match]
    if len(names) != 1:
        raise SelftestError(f"{deck}: expected one d_cosim model with sim_args, found {len(names)}")
    # ngspice lowers the case of sim_args, and Icarus then hangs on a file it can't find.
    name = names[0]
    if not re.fullmatch(r"[a-z0-9_.-]+\.vvp", name):
        raise SelftestError(f"{deck}: sim_args must name a lower-case .vvp file in the run folder, not {name!r}")
    return name


def compile_sequencer(target):
    target.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(target), str(SEQUENCER)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SelftestError("iverilog is not installed") from None
    # A warning fails too, since a width or sensitivity slip would change the count.
    report = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or report or not target.is_file():
        raise SelftestError(f"iverilog failed on {SEQUENCER.relative_to(ROOT)}: {report or f'exit code {done.returncode}'}")


def compose(body, header, netlist, title):
    corner_cards = [line for line in header.read_text().splitlines() if re.match(r"\s*\.(param|temp)\b", line, re.I)]
    lines = [title, f'.include "{header.resolve()}"', f'.include "{netlist.resolve()}"', *body]

    # Corner values last, so a default in an included file can't win
    lines += corner_cards
    # ngspice can lose one of the last parameters when some are defined twice, so spares go after them.
    lines.append(".param " + " ".join(f"selftest_spare{index}=0" for index in range(100)))

    lines += [".control", "set num_threads=1", "run", f"write selftest.raw {' '.join(TRACES)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder):
    raw, log = folder / "selftest.raw", folder / "selftest.log"
    raw.unlink(missing_ok=True)
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", "selftest.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=HANG_GUARD_SECONDS)
    except FileNotFoundError:
        raise SelftestError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SelftestError(f"ngspice ran longer than {HANG_GUARD_SECONDS // 60} minutes; see {log}") from None

    text = log.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if failures:
        raise SelftestError(f"ngspice failed: {'; '.join(failures[:3])}; see {log}")
    if done.returncode != 0:
        raise SelftestError(f"ngspice exited with code {done.returncode}; see {log}")
    if not raw.is_file():
        raise SelftestError(f"ngspice wrote no selftest.raw; see {log}")
    return raw


def shifted_word(time, traces):
    """Pass flag and count as the sequencer shifted them out.

    Each bit is launched by a CLK rising edge and read at the next one, so it is taken
    halfway between the two, where shift_out and shift_valid are settled.
    """
    half = traces["vdd"] / 2
    edges = crossings(time, traces["clk"], half)
    middles = (edges[:-1] + edges[1:]) / 2
    if len(middles) == 0:
        raise SelftestError("CLK has fewer than two rising edges")

    def level(name):
        return np.interp(middles, time, traces[name]) > np.interp(middles, time, half)

    valid, data = level("shift_valid"), level("shift_out")
    slots = np.nonzero(valid)[0]
    if len(slots) == 0:
        raise SelftestError(f"the sequencer shifted out nothing by {time[-1] * 1e6:.4g} us")
    if len(slots) != WORD_BITS or slots[-1] - slots[0] != WORD_BITS - 1:
        raise SelftestError(f"the sequencer shifted {len(slots)} bits in {slots[-1] - slots[0] + 1} clocks, "
                            f"not {WORD_BITS} in a row")
    last = middles[slots[-1]]
    rises = crossings(time, traces["done"], half)
    if len(rises) != 1 or rises[0] <= last:
        raise SelftestError("done did not rise exactly once, after the last bit")

    bits = [int(bit) for bit in data[slots]]
    count = int("".join(map(str, bits[1:])), 2)
    return bits[0], count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    arguments = parser.parse_args(argv)

    settings = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR")}
    missing = [f"SIGNOFF_{name}" for name, value in settings.items() if not value]
    if missing:
        sys.exit(f"selftest: {', '.join(missing)} must be set")
    header, netlist, folder = (Path(settings[name]) for name in ("HEADER", "NETLIST", "DIR"))

    try:
        for path in (arguments.deck, header, netlist):
            if not path.is_file():
                raise SelftestError(f"{path}: no such file")
        body = deck_body(arguments.deck)
        folder.mkdir(parents=True, exist_ok=True)
        compile_sequencer(folder / cosim_file(body, arguments.deck))
        title = f"* selftest run of {arguments.deck} at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}"
        (folder / "selftest.sp").write_text(compose(body, header, netlist, title))
        time, traces = read_raw(simulate(folder), TRACES)
        waveform = cycle_count(time, traces["clk"], traces["seq_enable"], traces["pg"], traces["vdd"])
        pass_flag, sequencer = shifted_word(time, traces)
    except (MeasureError, SelftestError) as error:
        sys.exit(f"selftest: {error}")

    print(f"count_error = {abs(sequencer - waveform)}")
    print(f"sequencer_count = {sequencer}")
    print(f"waveform_count = {waveform}")
    print(f"pass_flag = {pass_flag}")


if __name__ == "__main__":
    main()
