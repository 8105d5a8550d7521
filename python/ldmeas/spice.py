import os
import re
import subprocess
from pathlib import Path

from . import MeasureError

NGSPICE_MINUTES = 20
NGSPICE_ERRORS = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such (vector|command|device)|unable to open|could not find|cannot open|unknown (subckt|model)|"
    r"too (few|many) parameters|undefined parameter|is not a valid .* line", re.I | re.M)
FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s*$", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    """A SPICE number with its scale suffix and an optional unit s, as 12.8p or 6.4e-12."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?s?", word.strip().lower())
    if not match:
        raise MeasureError(f"{word} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# NETLIST
def logical_lines(text):
    """The lines of a SPICE text with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def instance_nodes(words):
    """Nodes and subcircuit name of an X line, split into words."""
    head = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        head.append(word)
    if len(head) < 2:
        raise MeasureError(f"{words[0]} has no nodes and subcircuit")
    return head[:-1], head[-1]


def subckt_ports(lines):
    ports = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = tuple(word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:")
    return ports


def subckt_span(lines, cell):
    """Indices of the .subckt line of a cell and of its .ends."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            start = index
        elif start is not None and words[0].lower() == ".ends":
            return start, index
    raise MeasureError(f"the netlist has no subcircuit {cell}" if start is None else f"subcircuit {cell} has no .ends")


def is_instance(name, wanted):
    """True for an instance of that name, or for one element of a vector instance of that name (XQF[3])."""
    name, wanted = name.lower(), wanted.lower()
    return name == wanted or re.fullmatch(re.escape(wanted) + r"\[\d+\]", name) is not None


def subckt_instances(netlist, parent):
    """Name and subcircuit of every instance inside a parent subcircuit, in order."""
    lines = logical_lines(netlist)
    start, end = subckt_span(lines, parent)
    found = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0].lower() == "x":
            found.append((words[0].lower(), instance_nodes(words)[1].lower()))
    return found


def instance_paths(netlist, parent, cell):
    """Names of the instances of a cell inside a parent subcircuit."""
    return [name for name, model in subckt_instances(netlist, parent) if model == cell.lower()]


# DECK
def write_deck(path, title, before, cells, circuit, control):
    """A deck: the title, the includes that come ahead of the cells, the cells' file, the circuit and the control lines."""
    text = [title, *before, f".include {cells}", *circuit, ".control", *control, ".endc", ".end"]
    Path(path).write_text("\n".join(text) + "\n")


def nodeset_lines(path):
    """A .nodeset line for every node voltage of an operating point that ngspice wrote as an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if "\nVariables:\n" not in text or "\nValues:\n" not in text:
        raise MeasureError(f"{path}: not an ASCII raw file")
    head, values = text.split("\nValues:\n", 1)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+(\w+)\s*$", head.split("\nVariables:\n", 1)[1], re.M)
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.M)
    numbers = values.split()
    if count is None or len(names) != int(count.group(1)) or len(numbers) != len(names) + 1 or numbers[0] != "0":
        raise MeasureError(f"{path}: not one point of {len(names)} variables")
    lines = []
    for (name, kind), number in zip(names, numbers[1:]):
        try:
            value = float(number)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {number} is not a number") from None
        if kind == "voltage":
            if not (name.startswith("v(") and name.endswith(")")) or value != value:
                raise MeasureError(f"{path}: cannot set {name} = {number}")
            lines.append(f".nodeset {name}={value:.12g}")
    if not lines:
        raise MeasureError(f"{path}: no node voltage")
    return lines


# NGSPICE
def spiceinit_lines():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise MeasureError(f"no compiled device models under {root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    return ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {model}" for model in models)]


def ngspice_environment(folder):
    """The environment for ngspice: the caller's start-up file where it keeps to one thread, else one written here."""
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    given = os.environ.get("SPICE_USERINIT_DIR")
    init = Path(given, ".spiceinit") if given else None
    if init is None or not init.is_file() or not re.search(r"(?m)^\s*set\s+num_threads\s*=\s*1\s*$", init.read_text()):
        Path(folder, ".spiceinit").write_text("\n".join(spiceinit_lines()) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    return environment


def run_ngspice(deck, folder):
    """Run a deck in batch mode in the folder; its output goes to a .log beside it. Any error fails."""
    folder = Path(folder)
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such deck")
    log = folder / (deck.stem + ".log")
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=ngspice_environment(folder), stdout=out,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=60 * NGSPICE_MINUTES)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran longer than {NGSPICE_MINUTES} minutes; see {log}") from None
    except FileNotFoundError:
        raise MeasureError("ngspice is not on the path") from None
    text = log.read_text(errors="replace")
    errors = [match.group(0).strip() for match in re.finditer(r"(?m)^.*$", text) if NGSPICE_ERRORS.search(match.group(0))]
    if errors:
        raise MeasureError(f"ngspice: {errors[0][:160]}; see {log}")
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {log}")
    return text


def printed(text, name):
    """The value that a log printed as 'name = number'."""
    values = [value for found, value in FIGURE.findall(text) if found.lower() == name.lower()]
    if not values:
        raise MeasureError(f"the log printed no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise MeasureError(f"{name} = {values[-1]} is not a number") from None
