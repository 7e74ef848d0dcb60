"""Corner netlists and ngspice runs for the BRUME benches.

Under signoff the corner header and the cell netlist come from $SIGNOFF_HEADER
and $SIGNOFF_NETLIST. Outside it (block benches while designing) the same two
files are written here from the locked corner table, spice/ and the kit's cells.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "brume.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_MODELS = PDK_ROOT / "asap7" / "models" / "ngspice"
KIT_OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
KIT_CELLS = PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"

# assemblies instantiate leaves only, so a deck includes them after the leaves
ASSEMBLIES = ("line", "dll", "calfe", "brume")


class BenchError(RuntimeError):
    pass


def corner_table():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def corner_settings(name=None, overrides=None):
    """Process, supply, temperature and passive factors of a corner.

    Under signoff the environment wins, so --at wire=2 and temperature sweeps
    reach the bench unchanged.
    """
    if name is None and "SIGNOFF_CORNER" in os.environ:
        settings = {
            "name": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "rfac": float(os.environ.get("SIGNOFF_RFAC", 1)),
            "cfac": float(os.environ.get("SIGNOFF_CFAC", 1)),
            "wire": float(os.environ.get("SIGNOFF_WIRE", 1)),
        }
    else:
        table = corner_table()
        name = name or "tt"
        if name not in table:
            raise BenchError(f"unknown corner {name!r}; the corners are {', '.join(table)}")
        corner = table[name]
        settings = {"name": name, "process": corner["process"], "vdd": corner["vdd"],
                    "temp": corner["temp"], **corner.get("params", {})}
    settings.update(overrides or {})
    return settings


def parse_overrides(items):
    """Corner overrides from --at's key=value words, each value a number."""
    overrides = {}
    for item in items:
        key, equals, value = item.partition("=")
        if not equals:
            raise BenchError(f"--at takes key=value, not {item!r}")
        overrides[key] = float(value)
    return overrides


def header_text(settings):
    model = KIT_MODELS / f"7nm_{settings['process'].upper()}.pm"
    if not model.exists():
        raise BenchError(f"no device models for process {settings['process']!r} at {model}")
    return "\n".join([
        f"* {settings['name']}",
        f".include {model}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        f".param rfac={settings['rfac']}",
        f".param cfac={settings['cfac']}",
        f".param wire={settings['wire']}",
        "",
    ])


def _joined(text):
    """SPICE text with its + continuation lines folded into the line above."""
    return re.sub(r"\n\+", " ", text)


def _subckt_blocks(text):
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", _joined(text), re.M | re.S | re.I):
        blocks[match.group(1)] = match.group(0)
    return blocks


def _instance_master(line):
    """Subcircuit named by an X line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    masters = [w for w in words[1:] if "=" not in w]
    return masters[-1] if masters else None


def _kit_cell_text(names):
    """Kit cells with their devices renamed to N* and without W, as bsimcmg wants."""
    blocks = _subckt_blocks(KIT_CELLS.read_text())
    wanted, order = set(), []

    def visit(name):
        if name in wanted:
            return
        if name not in blocks:
            raise BenchError(f"kit cell {name} is not in {KIT_CELLS.name}")
        wanted.add(name)
        for line in blocks[name].splitlines():
            master = _instance_master(line)
            if master:
                visit(master)
        order.append(name)

    for name in sorted(names):
        visit(name)
    out = []
    for name in order:
        for line in blocks[name].splitlines():
            if line[:1] in ("m", "M"):
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            out.append(line)
        out.append("")
    return "\n".join(out)


def kit_cells_used(text):
    """Kit cells instantiated in SPICE text."""
    cells = set()
    for line in _joined(text).splitlines():
        master = _instance_master(line)
        if master and master.endswith("_ASAP7_75t_R"):
            cells.add(master)
    return cells


def leaf_files():
    return sorted(p for p in (ROOT / "spice").glob("*.sp") if p.stem not in ASSEMBLIES)


def netlist_text():
    """Every leaf block of spice/ and the kit cells they use."""
    leaves = [p.read_text() for p in leaf_files()]
    kit = set()
    for text in leaves:
        kit.update(kit_cells_used(text))
    return "\n".join(["* BRUME leaf blocks", *leaves, _kit_cell_text(kit)])


def assembly_includes(names):
    return "".join(f".include {ROOT / 'spice' / (n + '.sp')}\n" for n in names)


class Run:
    """One run folder, with its corner header, cell netlist and .spiceinit."""

    def __init__(self, folder=None, corner=None, overrides=None):
        inside = "SIGNOFF_DIR" in os.environ and corner is None
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.settings = corner_settings(None if inside else corner, overrides)
        if inside and not overrides:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.header = self.folder / "header.spice"
            self.header.write_text(header_text(self.settings))
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text(netlist_text())
        (self.folder / ".spiceinit").write_text(f"osdi {KIT_OSDI}\nset num_threads=1\n")

    def deck(self, name, title, body, assemblies=()):
        """Write a deck around body, with the kit cells that it uses and the netlist lacks."""
        used = kit_cells_used(body + "".join((ROOT / "spice" / f"{n}.sp").read_text() for n in assemblies))
        missing = used - set(_subckt_blocks(self.netlist.read_text()))
        kit = ""
        if missing:
            kit_path = self.folder / f"{name}_kit.spice"
            kit_path.write_text(_kit_cell_text(missing))
            kit = f".include {kit_path}"
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            kit,
            assembly_includes(assemblies),
            body,
            ".end",
            "",
        ]))
        return path

    def simulate(self, deck, expect=("analysis done",), timeout=None, may_fail=()):
        """Run ngspice on a deck of this folder and return its log."""
        return run_ngspice(deck, self.folder, expect, timeout, may_fail)


# Lines that void a run, each with the wording a BenchError names it by. Warnings
# (gmin and source stepping, singular matrix inside stepping) are not listed,
# because ngspice goes on and an operating point it can't find at all still
# ends in "simulation(s) aborted" or an iteration limit. A `stop when` in a deck
# ends its transient with "Too many iterations without convergence" and
# "tran simulation interrupted", so neither line is listed on its own.
ERROR_WORDING = {
    "Timestep too small": r"timestep too small",
    "simulation(s) aborted": r"simulation\(s\) aborted",
    "fatal error": r"fatal error",
    "Error": r"^\s*error\b",
    "iteration limit reached": r"iteration limit reached",
    "Simulation interrupted due to error": r"simulation interrupted due to error",
    "no simulations run": r"no simulations run",
    "could not find a valid modelname": r"could not find a valid modelname",
    "can't find model": r"can't find model|unable to find definition of model",
    "Undefined parameter": r"undefined parameter",
    "Cannot compute substitute": r"cannot compute substitute|expression err",
    "vector not available": r"is not available or has zero length",
}
ERROR_LINES = tuple((cause, re.compile(pattern, re.I)) for cause, pattern in ERROR_WORDING.items())

# ngspice reports a failed measure in three ways, and a name may hold parentheses
MEASURE_FAILED = (
    re.compile(r"^\s*error:\s*measure\s+(\S+)", re.I),
    re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+)\s.*\bfailed!?\s*$", re.I),
    re.compile(r"^\s*(\S+)\s*=\s*failed\s*$", re.I),
)


def failed_measure(line):
    """Name of the measure that a log line reports as failed, else None."""
    for pattern in MEASURE_FAILED:
        match = pattern.match(line)
        if match:
            return match.group(1).lower()
    return None


def log_problems(text, may_fail=()):
    """(cause, line) for every line of an ngspice log that voids the run.

    A failed measure is a problem unless its name is in may_fail, as for a
    search that expects some of its measures to find nothing.
    """
    allowed = {name.lower() for name in may_fail}
    problems = []
    for line in text.splitlines():
        name = failed_measure(line)
        if name is not None:
            if name not in allowed:
                problems.append((f"measure {name} failed", line.strip()))
            continue
        for cause, pattern in ERROR_LINES:
            if pattern.search(line):
                problems.append((cause, line.strip()))
                break
    return problems


def check_log(text, returncode, name, expect=("analysis done",), may_fail=()):
    """Raise BenchError unless a run's log and exit code show a whole, clean run.

    The cause is named ahead of the exit code, because ngspice exits 1 on an
    abort and a caller may act on the cause. A transient can also stop early
    with exit 0, so every deck echoes a marker after its analysis.
    """
    problems = log_problems(text, may_fail)
    if problems:
        cause, line = problems[0]
        more = f" and {len(problems) - 1} more" if len(problems) > 1 else ""
        raise BenchError(f"{name}: ngspice reported {cause!r} ({line}){more}")
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited {returncode}")
    for marker in expect:
        if marker not in text:
            raise BenchError(f"{name} did not finish (no {marker!r} in its log)")


def run_ngspice(deck, folder, expect=("analysis done",), timeout=None, may_fail=()):
    """Run ngspice in batch mode on deck inside folder and return its log."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                    stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran past {timeout} s; see {log}") from None
    text = log.read_text(errors="replace")
    try:
        check_log(text, result.returncode, deck.name, expect, may_fail)
    except BenchError as error:
        raise BenchError(f"{error}; see {log}") from None
    return text


def measured(text, name):
    """Value of a `.meas`/`meas` result; a failed measure is an error, never a value."""
    key = name.lower()
    if any(failed_measure(line) == key for line in text.splitlines()):
        raise BenchError(f"measure {name} failed")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?=\s|$)", text, re.M | re.I)
    if not found:
        raise BenchError(f"measure {name} is missing")
    return float(found[-1])


def report(name, value, unit_scale=1.0, digits=4):
    print(f"{name} = {value * unit_scale:.{digits}g}", flush=True)


def cpu_seconds():
    """CPU time of this process and every simulator it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report_cpu():
    """CPU time of this bench and every simulator it waited for, as cpu_s."""
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)


def fail(message):
    print(f"bench error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)
