"""Self-test bench: the co-simulated sequencer's count against the count read from the same waveform."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, cycle_count, read_raw
from ngspice_run import RunError, compose, deck_body, settings, simulate

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "calboost_sequencer.sv"
TOP = "calboost_sequencer"
TRACES = ("clk", "seq_enable", "pg", "vdd", "shift_out", "shift_valid", "done")
WORD_BITS = 9
HANG_GUARD_SECONDS = 25 * 60

COSIM = re.compile(r"^\s*\.model\s+\S+\s+d_cosim\b.*\bsim_args\s*=\s*\[\s*\"([^\"]*)\"", re.I)


class SelftestError(Exception):
    pass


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

    try:
        header, netlist, folder = settings("selftest")
        if not arguments.deck.is_file():
            raise SelftestError(f"{arguments.deck}: no such file")
        body = deck_body(arguments.deck)
        folder.mkdir(parents=True, exist_ok=True)
        compile_sequencer(folder / cosim_file(body, arguments.deck))
        title = f"* selftest run of {arguments.deck} at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}"
        (folder / "selftest.raw").unlink(missing_ok=True)
        (folder / "selftest.sp").write_text(compose(title, header, netlist, body,
                                                    control=["run", f"write selftest.raw {' '.join(TRACES)}"]))
        simulate(folder, "selftest", HANG_GUARD_SECONDS)
        time, traces = read_raw(folder / "selftest.raw", TRACES)
        waveform = cycle_count(time, traces["clk"], traces["seq_enable"], traces["pg"], traces["vdd"])
        pass_flag, sequencer = shifted_word(time, traces)
    except (MeasureError, RunError, SelftestError) as error:
        sys.exit(f"selftest: {error}")

    print(f"count_error = {abs(sequencer - waveform)}")
    print(f"sequencer_count = {sequencer}")
    print(f"waveform_count = {waveform}")
    print(f"pass_flag = {pass_flag}")


if __name__ == "__main__":
    main()
