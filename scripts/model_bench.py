#!/usr/bin/env python3
# =============================================================================
# model_bench.py - block simulations and error model at one corner
# =============================================================================
import json
import math
import os
import pathlib
import re
import resource
import statistics
import subprocess
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.parameters import BITS, CODES, RANGES, ParameterError, load_parameters  # noqa: E402
from model.willow import ModelError, figures, monte_carlo                         # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
import jitter                                                                       # noqa: E402

BENCHES = ROOT / "benches"

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
SEEDS           = tuple(range(1, 9))        # oscillator mismatch runs
COMPARATORS     = 8                         # comparator instances, one run
UNITS           = 32                        # unit capacitors, one run
MISMATCH_SEED   = 1                         # seed of those two runs
BISECTIONS      = 9                         # 8 mV / 2^9, 16 uV resolution
OFFSET_BRACKET  = 3.9                       # mV, inside the +-4 mV start
PERIODS         = 2                         # whole periods at each code
CHECK_PERIODS   = 4
CHECK_CODE      = 511
CHECK_LIMIT_PCT = 0.05                      # stepped against separate run
STEADY_LIMIT    = 1e-3                      # each period against the mean
RANGE_DROPS     = 3                         # periods dropped after RANGE rises
STEP_SETTLE     = 8e-6                      # s dropped after a trim step
MODEL_SAMPLES   = 200
MODEL_SEED      = 1
TNODE           = "tnode"
GROUND          = "vss"
CELL            = "osc_trim"
FEMTO           = 1e-15

# The window-edge skew is the bound of the error budget and is not simulated
# here.
SKEW_NS = 5.0
JITTER_CELLS = ("ptat_ref", "osc_trim")         # the cells of benches/jitter.sp

MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                 "cornerHBT.lib")
NEEDED_LIBS   = ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib")

SPICE_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?(f|m|s|v|hz|ohm)?$",
                    re.IGNORECASE)

# A failed search for the last edge is expected while a step still waits for
# its edges. Every other error voids the run.
EXPECTED_ERRORS = (re.compile(r"^Error: measure\s+last_edge\s+when\(WHEN\) : out of interval$"),)
FATAL_TEXT      = ("timestep too small", "simulation(s) aborted")
FAILURE         = re.compile(r"^(model_\w+|measure_period|bias_settled|tdc_null): ")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Corner and files
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: str
    netlist: pathlib.Path


def read_corner(environ=None):
    environ = os.environ if environ is None else environ
    needed = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
              "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR")
    missing = [name for name in needed if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    if environ.get("SIGNOFF_SEED"):
        raise BenchError("SIGNOFF_SEED is set; the bench draws its own mismatch, "
                         "so run it without --samples")

    init = pathlib.Path(environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
    if not init.is_file():
        raise BenchError(f"{init} is missing, so ngspice would run without the kit's models")
    header = read_text(environ["SIGNOFF_HEADER"], "corner header")
    if "_mismatch" in header:
        raise BenchError("the corner header already holds mismatch libraries")
    netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
    read_text(netlist, "cell netlist")

    return Corner(environ["SIGNOFF_CORNER"], number(environ["SIGNOFF_VDD"], "SIGNOFF_VDD"),
                  number(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"), header, netlist)


def read_text(path, what):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{what} {path} cannot be read ({error.strerror})") from None


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{what} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite ({text!r})")
    return value


def spice_number(text):
    """Value of a SPICE number with its scale suffix (40n, 1.3u, 2meg)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    scale = SPICE_SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def deck_parameter(path, name):
    """A plain .param NAME = VALUE of a bench, as the benches set it."""
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", re.IGNORECASE)
    values = [match.group(1) for line in read_text(path, "bench").splitlines()
              if (match := pattern.match(line.strip()))]
    if len(values) != 1:
        raise BenchError(f"{path}: expected one .param {name}, found {len(values)}")
    return spice_number(values[0])


# -----------------------------------------------------------------------------
# Mismatch header
# -----------------------------------------------------------------------------
def mismatch_header(header, seed):
    """The corner header with the kit's mismatch sections and its own seed."""
    lines, switched, seeded = [], set(), False
    for line in header.splitlines():
        match = re.match(r"^(\.lib\s+\S*?([^/\s]+)\s+)(\w+)\s*$", line, re.IGNORECASE)
        if match and match.group(2) in MISMATCH_LIBS:
            if match.group(3).endswith("_mismatch"):
                raise BenchError(f"header line '{line}' already selects mismatch")
            line = f"{match.group(1)}{match.group(3)}_mismatch"
            switched.add(match.group(2))
        elif re.match(r"^\.option\b", line, re.IGNORECASE) and re.search(r"\bseed=", line):
            line, count = re.subn(r"\bseed=\S+", f"seed={seed}", line)
            seeded = count == 1
        lines.append(line)

    missing = [name for name in NEEDED_LIBS if name not in switched]
    if missing:
        raise BenchError(f"corner header has no .lib line of {', '.join(missing)}")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Netlist capacitances
# -----------------------------------------------------------------------------
@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    params: dict


def read_subcircuits(text):
    """Subcircuits of a SPICE netlist as lists of elements, names in lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError(f"continuation line with nothing before it: '{raw}'")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    subcircuits, current = {}, None
    for line in joined:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise BenchError(f"nested .subckt {words[1]}")
            current = words[1]
            subcircuits[current] = {"ports": [word for word in words[2:] if "=" not in word],
                                    "elements": []}
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(".ends with no .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            subcircuits[current]["elements"].append(parse_element(words, line))
    if current is not None:
        raise BenchError(f".subckt {current} has no .ends")
    return subcircuits


def parse_element(words, line):
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    plain = [word for word in words[1:] if "=" not in word]
    if words[0].startswith("x"):
        if len(plain) < 2:
            raise BenchError(f"instance without nodes: '{line}'")
        return Element(words[0], tuple(plain[:-1]), plain[-1], params)
    if words[0].startswith("c"):
        if len(plain) != 3:
            raise BenchError(f"capacitor is not 'name node node value': '{line}'")
        return Element(words[0], tuple(plain[:2]), "c", {"c": plain[2]})
    return Element(words[0], tuple(plain), words[0][0], params)


def flatten(subcircuits, cell):
    """Elements of a cell with inner nets named by instance path."""
    if cell not in subcircuits:
        raise BenchError(f"netlist has no .subckt {cell}")
    ports = subcircuits[cell]["ports"]
    return list(_expand(subcircuits, cell, {port: port for port in ports}, "", depth=0))


def _expand(subcircuits, cell, nets, prefix, depth):
    if depth > 20:
        raise BenchError(f"subcircuit {cell} nests too deep")
    for element in subcircuits[cell]["elements"]:
        nodes = tuple(node if node == "0" else nets.get(node, prefix + node)
                      for node in element.nodes)
        if element.model in subcircuits and element.name.startswith("x"):
            inner = subcircuits[element.model]
            if len(inner["ports"]) != len(nodes):
                raise BenchError(f"{prefix}{element.name} has {len(nodes)} nodes, "
                                 f"{element.model} has {len(inner['ports'])} ports")
            yield from _expand(subcircuits, element.model, dict(zip(inner["ports"], nodes)),
                               f"{prefix}{element.name}.", depth + 1)
        else:
            yield Element(prefix + element.name, nodes, element.model, element.params)


def timing_capacitors(path, cell=CELL, count=2 ** BITS - 1):
    """Base and unit MIM sizes and the wiring capacitance on TNODE at TRIM = 0.

    At TRIM = 0 every array bottom plate follows TNODE through its keeper, so
    only couplings between that group of nets and any other net are charged.
    """
    elements = flatten(read_subcircuits(read_text(path, "cell netlist")), cell)
    mims = [element for element in elements if element.model == "cap_cmim"]
    if not mims:
        raise BenchError(f"{path}: {cell} holds no cap_cmim")

    def size(element):
        try:
            return spice_number(element.params["w"]), spice_number(element.params["l"])
        except KeyError:
            raise BenchError(f"{path}: {element.name} has no w or l") from None

    base = [mim for mim in mims if sorted(mim.nodes) == sorted((TNODE, GROUND))]
    units = [mim for mim in mims if mim.nodes[0] == TNODE and mim.nodes[1] not in (TNODE, GROUND)]
    if len(base) != 1:
        raise BenchError(f"{path}: expected one base capacitor from {TNODE} to {GROUND}, "
                         f"found {len(base)}")
    if len(units) != count:
        raise BenchError(f"{path}: expected {count} array units on {TNODE}, found {len(units)}")
    unit_sizes = {size(unit) for unit in units}
    if len(unit_sizes) != 1:
        raise BenchError(f"{path}: array units differ in size ({sorted(unit_sizes)})")

    follow = {TNODE} | {unit.nodes[1] for unit in units}
    wiring = 0.0
    for element in elements:
        if element.model != "c":
            continue
        inside = [node in follow for node in element.nodes]
        if any(inside) and not all(inside):
            wiring += spice_number(element.params["c"])

    return {"base": size(base[0]), "unit": unit_sizes.pop(), "parasitic_f": wiring,
            "bottom_plates": len(follow) - 1}


# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------
def build_deck(template, header, netlist, fills=None):
    """A run deck: the template's title, the corner header, the cells, the body."""
    fills = fills or {}
    lines = read_text(template, "template").splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith(("*", ".")):
        raise BenchError(f"{template}: the first line is not a title")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", line)
        if match:
            body.extend(read_text(ROOT / match.group(1), "include").splitlines())
        else:
            body.append(line)

    text = "\n".join(body)
    for key, value in fills.items():
        token = f"@{key}@"
        if token not in text:
            raise BenchError(f"{template}: no {token} to fill")
        text = text.replace(token, value)
    left = sorted(set(re.findall(r"@[A-Z]+@", text)))
    if left:
        raise BenchError(f"{template}: {', '.join(left)} not filled")
    return f"{lines[0]}\n{header.rstrip()}\n.include {netlist}\n{text}\n"


class Runner:
    """Runs ngspice decks one after another in one folder and keeps their CPU time."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}

    def run(self, name, deck, done=None):
        deck_path = self.folder / f"{name}.sp"
        log_path = self.folder / f"{name}.log"
        deck_path.write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log_path, "w") as log:
            try:
                status = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.folder,
                                        stdout=log, stderr=subprocess.STDOUT).returncode
            except FileNotFoundError:
                raise BenchError("ngspice is not on PATH") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

        text = log_path.read_text(errors="replace")
        check_log(text, f"{name} ({log_path})", done)
        if status != 0:
            raise BenchError(f"{name}: ngspice ended with status {status}, see {log_path}")
        return text


def check_log(text, name, done=None):
    for line in text.splitlines():
        stripped = line.strip()
        if FAILURE.match(stripped) and stripped != done:
            raise BenchError(f"{name}: {stripped}")
        if stripped.lower().startswith("error") and not any(
                pattern.match(stripped) for pattern in EXPECTED_ERRORS):
            raise BenchError(f"{name}: {stripped}")
        if any(fatal in stripped.lower() for fatal in FATAL_TEXT):
            raise BenchError(f"{name}: {stripped}")
    if done and done not in (line.strip() for line in text.splitlines()):
        raise BenchError(f"{name}: the run did not reach '{done}'")


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
OWN     = re.compile(r"^model_\w+$")
STEP    = re.compile(r"^model_step (\d+) (\d+) (\d+) (\d+)\s*$")
EDGE    = re.compile(r"^model_edge_(\d+)_(\d+)$")
START   = re.compile(r"^model_start_(\d+)$")
OFFSET  = re.compile(r"^model_offset_(\d+)$")
CAP     = re.compile(r"^model_cap_(\d+)$")


def printed_values(text, wanted):
    """'name = number' lines whose name matches; one printed twice with two values fails."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match or not wanted.match(match.group(1)):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        name = match.group(1)
        if name in values and values[name] != value:
            raise BenchError(f"{name} printed twice, {values[name]:g} and {value:g}")
        values[name] = value
    return values


def pick(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{where}: {', '.join(missing)} not printed")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"{where}: {', '.join(bad)} not finite")
    return {name: values[name] for name in names}


def indexed(values, pattern, count, where):
    """Values named by an index 0 .. count-1, in index order."""
    found = {}
    for name, value in values.items():
        match = pattern.match(name)
        if match:
            found[int(match.group(1))] = value
    if sorted(found) != list(range(count)):
        raise BenchError(f"{where}: expected {count} values, found indices {sorted(found)}")
    return [found[index] for index in range(count)]


@dataclass(frozen=True)
class Step:
    index: int
    range_high: int
    code: int
    drops: int
    start: float
    edges: tuple


def read_steps(text):
    """Steps of a model_oscillator run with the CLK edges after each step."""
    values = printed_values(text, OWN)
    edges, starts = {}, {}
    for name, value in values.items():
        if match := EDGE.match(name):
            edges.setdefault(int(match.group(1)), {})[int(match.group(2))] = value
        elif match := START.match(name):
            starts[int(match.group(1))] = value

    steps = []
    for line in text.splitlines():
        match = STEP.match(line.strip())
        if not match:
            continue
        index, range_high, code, drops = (int(group) for group in match.groups())
        if index != len(steps):
            raise BenchError(f"step {index} printed out of order")
        if index not in starts or index not in edges:
            raise BenchError(f"step {index} has no start time or no edges")
        rises = edges[index]
        if sorted(rises) != list(range(1, len(rises) + 1)):
            raise BenchError(f"step {index}: edges {sorted(rises)} are not 1 to {len(rises)}")
        steps.append(Step(index, range_high, code, drops, starts[index],
                          tuple(rises[rise] for rise in sorted(rises))))
    if not steps:
        raise BenchError("no steps in the oscillator run")
    return steps


def step_period(step, periods):
    """Mean of the whole periods after the dropped ones, with a steadiness check."""
    if step.drops < 1 or periods < 1:
        raise BenchError(f"step {step.index}: needs at least one dropped and one measured period")
    if len(step.edges) != step.drops + periods:
        raise BenchError(f"step {step.index}: {len(step.edges)} edges, expected "
                         f"{step.drops + periods}")
    if step.edges[0] <= step.start:
        raise BenchError(f"step {step.index}: an edge lies before the step")
    if any(later <= earlier for earlier, later in zip(step.edges, step.edges[1:])):
        raise BenchError(f"step {step.index}: edges do not rise in time")

    kept = step.edges[step.drops - 1:]
    lengths = [later - earlier for earlier, later in zip(kept, kept[1:])]
    mean = (kept[-1] - kept[0]) / periods
    worst = max(abs(length / mean - 1) for length in lengths)
    if worst > STEADY_LIMIT:
        raise BenchError(f"step {step.index} (code {step.code}): periods differ by "
                         f"{worst * 100:.3f}% from their mean, so CLK is not steady")
    return mean


# -----------------------------------------------------------------------------
# Oscillator
# -----------------------------------------------------------------------------
def period_guess(range_high, code):
    """Rough period, about that of the slowest corner, as osc_period uses."""
    return 3e-6 + 12.5e-9 * code if range_high else 20e-6 + 0.1e-6 * code


def sequence_fill(sequence):
    """ngspice lines for a sequence of (range_high, code, drops) steps."""
    columns = {
        "ranges":  [str(range_high) for range_high, _, _ in sequence],
        "codes":   [str(code) for _, code, _ in sequence],
        "guesses": [f"{period_guess(range_high, code):.4e}" for range_high, code, _ in sequence],
        "drops":   [str(drops) for _, _, drops in sequence],
    }
    return "\n".join(f"compose {name:<7} values {' '.join(values)} 0"
                     for name, values in columns.items())


def oscillator_periods(runner, name, header, netlist, sequence, periods):
    deck = build_deck(BENCHES / "model_oscillator.sp", header, netlist,
                      {"SEQUENCE": sequence_fill(sequence), "PERIODS": str(periods)})
    steps = read_steps(runner.run(name, deck, done="model_oscillator: done"))
    if [(step.range_high, step.code, step.drops) for step in steps] != list(sequence):
        raise BenchError(f"{name}: the steps run are not the sequence asked for")
    return [step_period(step, periods) for step in steps]


def step_drops(range_high, code):
    """Periods dropped after a step, those that begin within STEP_SETTLE of it.

    At slow_cold the first fast-range period after a single dropped one read
    up to 0.19% short (code 64, 6.7 us after the step), and the next ones
    agreed within 0.04%.
    """
    return max(1, math.ceil(STEP_SETTLE / period_guess(range_high, code)))


def nominal_sequence(range_high):
    return [(range_high, code, step_drops(range_high, code)) for code in CODES]


def mismatch_sequence():
    full = CODES[-1]
    return [(0, 0, step_drops(0, 0)), (0, full, step_drops(0, full)),
            (1, full, max(RANGE_DROPS, step_drops(1, full))), (1, 0, step_drops(1, 0))]


def relative_errors(sample, reference):
    """period0_rel and current_rel of one range from T(0) and T(511).

    The array term T(511) - T(0) scales with 1 / I, so current_rel holds every
    error that scales the array term, the thresholds included.
    """
    period0, full = sample
    period0_ref, full_ref = reference
    if not (0 < period0 < full and 0 < period0_ref < full_ref):
        raise BenchError(f"periods at TRIM = 0 and 511 out of order ({sample}, {reference})")
    return period0 / period0_ref - 1, (full_ref - period0_ref) / (full - period0) - 1


def mismatch_lists(samples, reference):
    """Per-range lists from runs that map (range_high, code) to the period."""
    full = CODES[-1]
    lists = {"period0_rel": {name: [] for name in RANGES},
             "current_rel": {name: [] for name in RANGES}}
    for periods in samples:
        for range_high, name in enumerate(RANGES):
            try:
                pair = (periods[(range_high, 0)], periods[(range_high, full)])
                ref = (reference[(range_high, 0)], reference[(range_high, full)])
            except KeyError as error:
                raise BenchError(f"no period at (range, code) {error.args[0]}") from None
            period0_rel, current_rel = relative_errors(pair, ref)
            lists["period0_rel"][name].append(period0_rel)
            lists["current_rel"][name].append(current_rel)
    return lists


# -----------------------------------------------------------------------------
# Capacitors and comparators
# -----------------------------------------------------------------------------
def capacitor_fill(sizes):
    lines = []
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vcap{index} top{index} 0 dc 0 ac 1")
        lines.append(f"xcap{index} top{index} 0 cap_cmim w={width:.4e} l={length:.4e}")
    return "\n".join(lines)


def capacitances(runner, name, header, netlist, sizes):
    deck = build_deck(BENCHES / "model_capacitance.sp", header, netlist,
                      {"CAPACITORS": capacitor_fill(sizes), "COUNT": str(len(sizes))})
    text = runner.run(name, deck, done="model_capacitance: done")
    values = indexed(printed_values(text, CAP), CAP, len(sizes), name)
    if any(value <= 0 for value in values):
        raise BenchError(f"{name}: a capacitance is not positive")
    return values


def comparator_fill(count):
    lines = []
    for index in range(count):
        lines += [f"xcmp{index} sen az cmp stb vb1 inb{index} dec{index} vpgs vpcs vdd 0 comparator",
                  f"cdec{index} dec{index} 0 5f",
                  f"vstep{index} step{index} 0 0",
                  f"binb{index} inbs{index} 0 v = v(vb1) + v(step{index})",
                  f"rinb{index} inbs{index} inb{index} 1k",
                  f"cwb{index} inb{index} 0 15f",
                  f"cwi{index} xcmp{index}.input 0 5f",
                  f"cwo{index} xcmp{index}.out1 0 2f"]
    return "\n".join(lines)


def comparator_offsets(runner, name, header, netlist, count):
    deck = build_deck(BENCHES / "model_comparator.sp", header, netlist,
                      {"COMPARATORS": comparator_fill(count), "COUNT": str(count),
                       "CYCLES": str(BISECTIONS),
                       "DECISIONS": " ".join(f"dec{index}" for index in range(count))})
    text = runner.run(name, deck, done="model_comparator: done")
    return check_offsets(indexed(printed_values(text, OFFSET), OFFSET, count, name), name)


def check_offsets(offsets, name):
    outside = [index for index, value in enumerate(offsets) if abs(value) > OFFSET_BRACKET]
    if outside:
        raise BenchError(f"{name}: comparators {outside} flip outside the +-4 mV bracket")
    return offsets


# -----------------------------------------------------------------------------
# Converter
# -----------------------------------------------------------------------------
TDC_FIGURES = ("null_error_pct", "v0_mv", "fast_range_null_error_pct", "fast_range_v0_mv",
               "offset_mv")
TDC_NAMES   = re.compile(rf"^({'|'.join(TDC_FIGURES)})$")


def subcircuit_text(text, cell):
    """The lines of one .subckt of a netlist, from its header to its .ends."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return match.group(0)


JITTER_RANGE = re.compile(r"^[ \t]*set code = (?P<code>\d+)[ \t]*\n[ \t]*set name = (?P<name>\w+)[ \t]*\n"
                          r"[ \t]*set t_est = (?P<t_est>\S+)[ \t]*$", re.MULTILINE)


def superposed_period(periods, code):
    """Period at a code from those at code 0 and at each single bit."""
    base = periods[0]
    return base + sum(periods[1 << bit] - base for bit in range(BITS) if code >> bit & 1)


def jitter_deck(text, periods):
    """The jitter deck with each range's expected period from the measured periods.

    benches/jitter.sp expects the periods of a typical part, and its settled
    transient runs for five of them. A clock several times slower, such as
    a range with a switch that never closes, then ends the transient before
    two whole periods.
    """
    found = {}

    def fill(match):
        name, code = match["name"], int(match["code"])
        if name not in periods or name in found or code >= 2 ** BITS:
            raise BenchError(f"benches/jitter.sp: unexpected range {name} at code {code}")
        found[name] = superposed_period(periods[name], code)
        head = match.group(0)[:match.start("t_est") - match.start()]
        return f"{head}{found[name]:.4e}"

    text = JITTER_RANGE.sub(fill, text)
    if sorted(found) != sorted(periods):
        raise BenchError("benches/jitter.sp: expected one code and period estimate a range, "
                         f"found {', '.join(sorted(found)) or 'none'}")
    return text


def cycle_jitter(folder, header, netlist, periods):
    """Cycle jitter of each range, the estimate from .noise of benches/jitter.sp."""
    runner = Runner(folder)
    runner.run("run", jitter_deck(build_deck(BENCHES / "jitter.sp", header, netlist), periods))

    # The resistor check of scripts/jitter.py counts the rppd instances of
    # the cells beside the run, so it gets only the cells that the deck uses.
    text = read_text(netlist, "netlist")
    blocks = [subcircuit_text(text, cell) for cell in JITTER_CELLS]
    (pathlib.Path(folder) / "cells.spice").write_text("\n".join(blocks) + "\n")
    try:
        values, spectra, _ = jitter.read_run(folder)
        cutoff = jitter.CUTOFFS_HZ[0]
        results = {name: jitter.estimate(values, spectra, name, cutoff)["cycle_jitter"]
                   for name in RANGES}
    except jitter.InputError as error:
        raise BenchError(f"jitter: {error}") from None
    return results, runner.cpu["run"]


def converter_figures(runner, name, header, netlist):
    text = runner.run(name, build_deck(BENCHES / "tdc_null.sp", header, netlist))
    return pick(printed_values(text, TDC_NAMES), TDC_FIGURES, name)


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
def extract_parameters(out_dir):
    """Simulate the blocks at the signoff corner and write out_dir/params.json."""
    corner = read_corner()
    out_dir = pathlib.Path(out_dir)
    runner = Runner(out_dir)
    nominal = corner.header
    netlist = corner.netlist

    targets = {"slow": deck_parameter(BENCHES / "calibrate_slow.sp", "target_hz"),
               "fast": deck_parameter(BENCHES / "calibrate_fast.sp", "target_hz")}
    host_tick = deck_parameter(BENCHES / "calibrate.inc", "host_tick")

    # capacitors
    drawn = timing_capacitors(netlist)
    base_f, unit_f = capacitances(runner, "capacitance", nominal, netlist,
                                  [drawn["base"], drawn["unit"]])
    units = capacitances(runner, "unit_mismatch", mismatch_header(nominal, MISMATCH_SEED),
                         netlist, [drawn["unit"]] * UNITS)

    # oscillator periods
    periods = {}
    for name, range_high in (("slow", 0), ("fast", 1)):
        values = oscillator_periods(runner, f"oscillator_{name}", nominal, netlist,
                                    nominal_sequence(range_high), PERIODS)
        periods[name] = dict(zip(CODES, values))

    check = oscillator_periods(runner, "oscillator_check", nominal, netlist,
                               [(0, CHECK_CODE, 1)], CHECK_PERIODS)[0]
    check_pct = (periods["slow"][CHECK_CODE] / check - 1) * 100
    if abs(check_pct) > CHECK_LIMIT_PCT:
        raise BenchError(f"stepped period at slow code {CHECK_CODE} differs by {check_pct:.3f}% "
                         f"from a separate run, against {CHECK_LIMIT_PCT}%")

    # converter and comparator
    converter = converter_figures(runner, "tdc_null", nominal, netlist)
    offsets = comparator_offsets(runner, "comparator_mismatch",
                                 mismatch_header(nominal, MISMATCH_SEED), netlist, COMPARATORS)

    # oscillator mismatch
    sequence = mismatch_sequence()
    keys = [(range_high, code) for range_high, code, _ in sequence]
    reference = dict(zip(keys, oscillator_periods(runner, "oscillator_reference", nominal,
                                                  netlist, sequence, 1)))
    samples = [dict(zip(keys, oscillator_periods(runner, f"oscillator_seed{seed}",
                                                 mismatch_header(nominal, seed), netlist,
                                                 sequence, 1)))
               for seed in SEEDS]
    lists = mismatch_lists(samples, reference)

    # cycle jitter, an estimate from .noise
    jitter_s, runner.cpu["jitter"] = cycle_jitter(out_dir / "jitter", nominal, netlist, periods)

    data = {
        "corner": corner.name,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "capacitance_ff": {"base": base_f / FEMTO, "parasitic": drawn["parasitic_f"] / FEMTO,
                           "unit": unit_f / FEMTO},
        "ranges": {},
        "window": {"host_tick_ns": host_tick * 1e9, "skew_ns": SKEW_NS},
        "mismatch": {
            "current_rel": lists["current_rel"],
            "period0_rel": lists["period0_rel"],
            "unit_capacitance_rel": [value / unit_f - 1 for value in units],
            "comparator_offset_mv": offsets,
        },
        "source": {
            "capacitance": "capacitance.log: ac of the drawn base and unit sizes, "
                           f"wiring summed over {drawn['bottom_plates']} bottom plates and TNODE",
            "periods": "oscillator_slow.log, oscillator_fast.log: one stepped transient a range, "
                       f"{PERIODS} periods a code; oscillator_check.log: slow code {CHECK_CODE} alone",
            "converter": "tdc_null.log: benches/tdc_null.sp",
            "unit_capacitance_rel": f"unit_mismatch.log: {UNITS} units, seed {MISMATCH_SEED}",
            "comparator_offset_mv": f"comparator_mismatch.log: {COMPARATORS} comparators, "
                                    f"seed {MISMATCH_SEED}, {BISECTIONS} bisections",
            "oscillator_mismatch": "oscillator_seed*.log against oscillator_reference.log, "
                                   f"seeds {SEEDS[0]} to {SEEDS[-1]}",
            "window": "host tick from benches/calibrate.inc, skew bound of the error budget",
            "jitter_ns": "jitter/run.log: benches/jitter.sp, an estimate from small-signal "
                         f".noise at frozen operating points, flicker cut off at "
                         f"{jitter.CUTOFFS_HZ[0]:g} Hz",
        },
    }
    for name, prefix in (("slow", ""), ("fast", "fast_range_")):
        data["ranges"][name] = {
            "target_hz": targets[name],
            "period_us": {str(code): value * 1e6 for code, value in periods[name].items()},
            "null_error_pct": converter[f"{prefix}null_error_pct"],
            "v0_mv": converter[f"{prefix}v0_mv"],
            "jitter_ns": jitter_s[name] * 1e9,
        }

    path = out_dir / "params.json"
    path.write_text(json.dumps(rounded(data), indent=2) + "\n")
    (out_dir / "checks.json").write_text(json.dumps({
        "step_check_pct": check_pct,
        "tdc_offset_mv": converter["offset_mv"],
        "cpu_s": runner.cpu,
    }, indent=2) + "\n")
    return path


def rounded(data):
    """Floats to ten significant digits, which hides the noise of unit scaling."""
    if isinstance(data, dict):
        return {key: rounded(value) for key, value in data.items()}
    if isinstance(data, list):
        return [rounded(value) for value in data]
    if isinstance(data, float):
        return float(f"{data:.10g}")
    return data


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def spread(values):
    return statistics.mean(values), statistics.stdev(values)


def parameter_figures(params, checks):
    values = {
        "c_base_ff":                params.c_base / FEMTO,
        "c_parasitic_ff":           params.c_par / FEMTO,
        "c_unit_ff":                params.c_unit / FEMTO,
        "unit_mismatch_sigma_pct":  spread(params.unit_capacitance_rel)[1] * 100,
        "offset_mean_mv":           spread(params.comparator_offset_mv)[0],
        "offset_sigma_mv":          spread(params.comparator_offset_mv)[1],
    }
    for name, entry in params.ranges.items():
        values[f"null_error_{name}_pct"] = entry.null_error * 100
        values[f"v0_{name}_mv"] = entry.v0_mv
        values[f"jitter_{name}_ns"] = entry.jitter_s * 1e9
        for code in CODES:
            values[f"period_{name}_{code}_us"] = entry.period_s[code] * 1e6
        values[f"period0_sigma_{name}_pct"] = spread(entry.period0_rel)[1] * 100
        values[f"current_sigma_{name}_pct"] = spread(entry.current_rel)[1] * 100
    values["step_check_pct"] = checks["step_check_pct"]
    values["tdc_offset_mv"] = checks["tdc_offset_mv"]
    values["simulation_cpu_s"] = sum(checks["cpu_s"].values())
    return values


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR not set; run the bench through signoff")
        out_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        path = extract_parameters(out_dir)
        params = load_parameters(path)
        checks = json.loads((out_dir / "checks.json").read_text())
        values = figures(monte_carlo(params, MODEL_SAMPLES, MODEL_SEED))
        values.update(parameter_figures(params, checks))
    except (BenchError, ParameterError, ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
