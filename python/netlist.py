"""SPICE netlist reader: subcircuits, includes and every MOS with its nodes as ngspice names them."""

import os
import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(ValueError):
    pass


KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# The kit's other subcircuits hold no MOS of ours, so they end the descent.
KIT_LEAVES = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv",
    "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2",
    "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_svaricap",
}

GROUND = {"0", "gnd"}

IGNORED_CARDS = {
    ".ac", ".alter", ".alterparam", ".csparam", ".dc", ".disto", ".four", ".func", ".ic", ".meas", ".measure",
    ".model", ".noise", ".nodeset", ".op", ".opt", ".option", ".options", ".param", ".plot", ".print", ".probe",
    ".pss", ".pz", ".save", ".sens", ".sp", ".temp", ".tf", ".title", ".tran", ".width",
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


def parse_number(text):
    """A SPICE number such as 2.4u, 1meg or 20ps."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


@dataclass(frozen=True)
class Line:
    text: str
    path: Path
    number: int

    def fail(self, reason):
        raise NetlistError(f"{self.path}:{self.number}: {reason}: {self.text[:120]}")


def read_lines(path, title=False):
    """The logical lines of one file, with comments removed and continuations joined."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: can't read the netlist ({error})") from None
    lines = []
    for number, physical in enumerate(text.splitlines(), 1):
        if title and number == 1:
            continue
        stripped = physical.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s[$;](?:\s|$)", " " + stripped, maxsplit=1)[0].strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: a continuation line with nothing to continue")
            last = lines[-1]
            lines[-1] = Line(f"{last.text} {stripped[1:].strip()}", last.path, last.number)
        else:
            lines.append(Line(stripped, path, number))
    return lines


def _tokens(text):
    """Words of a card, keeping {..}, (..) and quoted expressions whole, with key=value joined."""
    text = re.sub(r"\s*=\s*", "=", text)
    words, word, depth, quote = [], "", 0, ""
    for character in text:
        if quote:
            word += character
            quote = "" if character == quote else quote
        elif character in "'\"":
            word += character
            quote = character
        elif character in "{(":
            word += character
            depth += 1
        elif character in "})":
            word += character
            depth -= 1
        elif character.isspace() and depth <= 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    if word:
        words.append(word)
    return words


def _connections(line):
    """Nodes and model of an X card: the words before its parameters."""
    words = _tokens(line.text.lower())
    names = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        names.append(word)
    if len(names) < 2:
        line.fail("an instance needs nodes and a subcircuit")
    return words[0], names[:-1], names[-1]


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class _Subcircuit:
    ports: list
    body: list
    line: Line


class _Reader:
    def __init__(self, root):
        self.root = Path(root)
        self.subcircuits = {}
        self.top = []
        self.globals = set(GROUND)
        self.opened = []

    def read(self, path, title=False):
        path = Path(path).resolve()
        if path in self.opened:
            raise NetlistError(f"{path}: includes itself")
        self.opened.append(path)
        stream = iter(read_lines(path, title))
        self.collect(stream, path)
        self.opened.pop()

    def include(self, line):
        words = _tokens(line.text)
        if len(words) != 2:
            line.fail("an include needs exactly one file")
        name = os.path.expandvars(words[1].strip("\"'"))
        for folder in (line.path.parent, self.root):
            candidate = Path(folder, name)
            if candidate.is_file():
                return candidate
        line.fail("the included file is missing")

    def collect(self, stream, path):
        current = target = None
        for line in stream:
            words = _tokens(line.text)
            card = words[0].lower()
            if card in (".include", ".inc"):
                if current is not None:
                    line.fail("an include inside a subcircuit is not supported")
                self.read(self.include(line))
            elif card == ".lib":
                if len(words) != 3:
                    line.fail("only a call of a model library section is supported")
            elif card == ".subckt":
                if current is not None:
                    line.fail("nested subcircuit definitions are not supported")
                name, ports = _subcircuit_header(line)
                current = name
                # ngspice keeps the first definition of a subcircuit, and this reader does the same.
                body = None if name in self.subcircuits else []
                if body is not None:
                    self.subcircuits[name] = _Subcircuit(ports, body, line)
                target = body
            elif card == ".ends":
                if current is None:
                    line.fail(".ends without .subckt")
                current = target = None
            elif card == ".global":
                self.globals.update(word.lower() for word in words[1:])
            elif card == ".control":
                for inner in stream:
                    if inner.text.split()[0].lower() == ".endc":
                        break
                else:
                    line.fail(".control without .endc")
            elif card == ".end":
                break
            elif card.startswith("."):
                if card not in IGNORED_CARDS:
                    line.fail(f"the card {card} is not understood here")
            elif card[0] in "xm":
                if current is None:
                    self.top.append(line)
                elif target is not None:
                    target.append(line)
            elif not card[0].isalpha():
                line.fail("not a SPICE card")
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current} has no .ends")

    def devices(self):
        found = []
        self.expand(self.top, "", {}, [], found)
        return found

    def expand(self, lines, prefix, ports, stack, found):
        def node(name):
            if name in self.globals:
                return name
            if name in ports:
                return ports[name]
            return prefix + name

        for line in lines:
            if line.text[0].lower() == "m":
                words = _tokens(line.text.lower())
                if len(words) < 6:
                    line.fail("a MOS needs four nodes and a model")
                found.append(Mos(prefix + words[0], words[5], *map(node, words[1:5])))
                continue

            instance, nodes, model = _connections(line)
            if model in KIT_MOS:
                if len(nodes) != 4:
                    line.fail(f"{model} needs four nodes (d g s b)")
                found.append(Mos(prefix + instance, model, *map(node, nodes)))
            elif model in KIT_LEAVES:
                continue
            elif model in self.subcircuits:
                if model in stack:
                    line.fail(f"subcircuit {model} instantiates itself")
                definition = self.subcircuits[model]
                if len(nodes) != len(definition.ports):
                    line.fail(f"{model} has {len(definition.ports)} ports, the instance gives {len(nodes)}")
                mapping = dict(zip(definition.ports, map(node, nodes)))
                self.expand(definition.body, f"{prefix}{instance}.", mapping, [*stack, model], found)
            else:
                line.fail(f"unknown subcircuit {model}")


def _subcircuit_header(line):
    words = _tokens(line.text.lower())
    if len(words) < 2:
        line.fail("a subcircuit needs a name")
    ports = []
    for word in words[2:]:
        if "=" in word or word == "params:":
            break
        ports.append(word)
    return words[1], ports


def defined_subcircuits(path):
    """Names of the subcircuits that one netlist file defines, in lower case."""
    return {_subcircuit_header(line)[0] for line in read_lines(path) if line.text.split()[0].lower() == ".subckt"}


def require_cells(netlist, names):
    """Stop when the sign-off netlist lacks a named cell, since a run would then judge another view."""
    defined = defined_subcircuits(netlist)
    missing = [name for name in names if name.lower() not in defined]
    if missing:
        raise NetlistError(f"{netlist} defines no {', '.join(missing)}, so the run would judge another view")


def flatten(deck, cells=None, root="."):
    """Every MOS of a deck, with its nodes named as ngspice names them.

    The cells file is read first, so its subcircuits win over those of the same name that the deck includes.
    """
    reader = _Reader(root)
    if cells is not None:
        reader.read(cells)
    reader.read(deck, title=True)
    found = reader.devices()
    if not found:
        raise NetlistError(f"{deck}: the circuit holds no MOS")
    return found


def device_nodes(devices):
    """Every node that the devices touch, without ground."""
    nodes = {node for device in devices for node in (device.drain, device.gate, device.source, device.bulk)}
    return sorted(nodes - GROUND)
