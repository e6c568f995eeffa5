"""Logic bench: the sequencer's self-checking and reset benches in Icarus Verilog."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from contextlib import nullcontext
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "calboost_sequencer.sv"
MODEL = ROOT / "rtl" / "calboost_pump_model.sv"
BENCH = ROOT / "tb" / "calboost_sequencer_tb.sv"
RESET_BENCH = ROOT / "tb" / "calboost_sequencer_reset.sv"
HANG_GUARD_SECONDS = 120

# A line that reads as a figure, well formed or not
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=")


class LogicError(Exception):
    pass


def compile_bench(bench, rtl, folder):
    """The vvp image of a bench whose top module is named as its file."""
    for source in (rtl, MODEL, bench):
        if not source.is_file():
            raise LogicError(f"{source}: no such file")
    image = folder / f"{bench.stem}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", bench.stem, "-o", str(image), str(rtl), str(MODEL), str(bench)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=HANG_GUARD_SECONDS)
    except FileNotFoundError:
        raise LogicError("iverilog is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"iverilog did not end within {HANG_GUARD_SECONDS} s on {bench.name}") from None

    # A warning fails too, since a width or sensitivity slip changes what the bench checks.
    report = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or report or not image.is_file():
        raise LogicError(f"iverilog failed on {bench.name}: {report or f'exit code {done.returncode}'}")
    return image


def run_bench(image, folder):
    try:
        done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=HANG_GUARD_SECONDS)
    except FileNotFoundError:
        raise LogicError("vvp is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{image.stem} did not end within {HANG_GUARD_SECONDS} s") from None
    (folder / f"{image.stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        report = done.stderr.strip() or done.stdout[-500:]
        raise LogicError(f"{image.stem} exited with code {done.returncode}: {report}")
    if done.stderr.strip():
        raise LogicError(f"{image.stem} wrote to stderr: {done.stderr.strip()}")
    return done.stdout


def figures(output, names, bench):
    """Exactly one 'name = integer' line for each name, and no other line that reads as a figure."""
    found = {name: [] for name in names}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        exact = re.fullmatch(rf"{match[1]} = (\d+)", line.rstrip())
        if match[1] not in found or not exact:
            raise LogicError(f"{bench}: garbled figure line {line!r}")
        found[match[1]].append(int(exact[1]))
    for name, values in found.items():
        if len(values) != 1:
            raise LogicError(f"{bench}: {len(values)} {name} figures, not one")
    return {name: values[0] for name, values in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=SEQUENCER, help="sequencer source")
    parser.add_argument("--bench", type=Path, default=BENCH, help="self-checking bench")
    parser.add_argument("--reset-bench", type=Path, default=RESET_BENCH, help="reset bench")
    arguments = parser.parse_args(argv)

    try:
        given = os.environ.get("SIGNOFF_DIR")
        with nullcontext(given) if given else tempfile.TemporaryDirectory(prefix="logic_") as name:
            folder = Path(name).resolve()
            folder.mkdir(parents=True, exist_ok=True)

            output = run_bench(compile_bench(arguments.bench, arguments.rtl, folder), folder)
            checked = figures(output, ("failures", "checks"), arguments.bench.name)
            reported = sum(line.startswith("FAIL ") for line in output.splitlines())
            failures = checked["failures"]
            if reported != failures:
                raise LogicError(f"{arguments.bench.name}: {reported} FAIL lines against {failures} failures")
            if checked["checks"] == 0:
                raise LogicError(f"{arguments.bench.name}: no check ran")
            if failures > checked["checks"]:
                raise LogicError(f"{arguments.bench.name}: more failures than checks")

            output = run_bench(compile_bench(arguments.reset_bench, arguments.rtl, folder), folder)
            reset = figures(output, ("unknown_outputs",), arguments.reset_bench.name)
    except (LogicError, OSError) as error:
        sys.exit(f"logic: {error}")

    print(f"failures = {checked['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"checks = {checked['checks']}")


if __name__ == "__main__":
    main()
