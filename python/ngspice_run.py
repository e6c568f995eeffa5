"""One ngspice run of a bench deck at a sign-off corner, for the command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

FAILURES = re.compile(r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                      r"interrupted|Too many iterations without convergence|no such command|"
                      r"is not a valid .* line, ignored|^\s*Undefined parameter|Unable to open input file|"
                      r"^\s*Too (?:few|many) parameters for subcircuit|Icarus shim failed|time reversal|"
                      r"Message: .*(?:failed to|cannot open|mismatched)", re.I)
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)([\"']?)([^\"'\s]+)\2(.*)$", re.I)
MEASURED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\b", re.I)


class RunError(Exception):
    pass


def settings(bench):
    """Header, netlist and run folder that signoff gives a command bench."""
    values = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR")}
    missing = [f"SIGNOFF_{name}" for name, value in values.items() if not value]
    if missing:
        raise RunError(f"{bench}: {', '.join(missing)} must be set")
    header, netlist, folder = (Path(values[name]) for name in ("HEADER", "NETLIST", "DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise RunError(f"{path}: no such file")
    return header, netlist, folder


def deck_body(deck, keep_control=False):
    """The deck without its title and .end, continuations joined, with every included path made absolute.

    A deck's own .control section is refused unless keep_control is set, since most runs add their own.
    """
    deck = Path(deck)
    try:
        lines = deck.read_text().splitlines()[1:]
    except OSError as error:
        raise RunError(f"{deck}: can't read the deck ({error})") from None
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
        if card.startswith(".control") and not keep_control:
            raise RunError(f"{deck}: the deck must hold no .control section, since the run adds its own")
        match = INCLUDE.match(line)
        if match:
            name = os.path.expandvars(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), match[3]))
            path = next((Path(folder, name) for folder in (deck.parent, ROOT) if Path(folder, name).is_file()), None)
            if path is None:
                raise RunError(f"{deck}: the included file {match[3]} is missing")
            line = f'{match[1]}"{path.resolve()}"{match[4]}'
        body.append(line)
    return body


def compose(title, header, netlist, body, extra=(), control=None):
    """A whole deck: the corner's header and cells, the bench, the corner's values, then the control section.

    Without control, the body's own .control section runs it, or batch mode runs its analyses and
    measurements. A deck with .meas cards is better without one, since ngspice then runs it twice.
    """
    own_control = any(line.strip().lower().startswith(".control") for line in body)
    if own_control and control is not None:
        raise RunError("the deck has its own .control section, so the run can't add one")
    corner_cards = [line for line in Path(header).read_text().splitlines() if re.match(r"\s*\.(param|temp)\b", line, re.I)]

    lines = [title, f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"']
    for line in body:
        lines.append(line)
        if line.strip().lower().startswith(".control"):
            lines.append("set num_threads=1")

    # Corner values last, so a default in an included file can't win
    lines += corner_cards
    # ngspice can lose one of the last parameters when some are defined twice, so spares go after them.
    lines.append(".param " + " ".join(f"run_spare{index}=0" for index in range(100)))

    lines += list(extra)
    if control is not None:
        lines += [".control", "set num_threads=1", *control, ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def simulate(folder, name, hang_guard_seconds):
    """Run folder/name.sp in batch, and return the text of its log once no failure shows in it."""
    folder = Path(folder)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=hang_guard_seconds)
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice ran longer than {hang_guard_seconds // 60} minutes; see {log}") from None

    text = log.read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if FAILURES.search(line)]
    if failures:
        raise RunError(f"ngspice failed: {'; '.join(failures[:3])}; see {log}")
    if done.returncode != 0:
        raise RunError(f"ngspice exited with code {done.returncode}; see {log}")
    return text


def measured(text, names, source="the log"):
    """Values printed as 'name = number' (.meas and print), each found exactly once."""
    found = {}
    for line in text.splitlines():
        match = MEASURED.match(line)
        if match and match[1].lower() in names:
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{source} prints no {', '.join(missing)}")
    repeated = [name for name in names if len(found[name]) > 1]
    if repeated:
        raise RunError(f"{source} prints {', '.join(repeated)} more than once")
    return {name: found[name][0] for name in names}
