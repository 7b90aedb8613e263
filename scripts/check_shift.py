#!/usr/bin/env python3
"""Second simulation of the policy shift report"""
import argparse
import concurrent.futures
import csv
import itertools
import math
import os
import queue
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[1]

# Hold the report's shift to 5% or 2 ps of the direct shift, the arcs bound of the specification and the bound
# of every direct run. A factor of 2 then shows only on a shift above 4 ps, and a smaller one is undecided.
TOLERANCE_PS = 2.0
TOLERANCE_SHARE = 0.05

# Hold the report's sigma shift to 5% or 1 ps of the direct one, the bound that each sigma entry has against
# direct Monte Carlo. Both sides draw with the same seeds, so the sampling error of n samples is common to them.
SIGMA_TOLERANCE_PS = 1.0
SIGMA_TOLERANCE_SHARE = 0.05
SIGMA_QUANTITIES = ("cell_rise", "cell_fall")

SIGMA_TYPES = ("early", "late")
SIGMA_START = 50e-12
SEED_OPTION_LINE = re.compile(r"^\s*\.options?\b.*\bseed\b", re.I | re.M)

# Refuse the [montecarlo] seed and sample count that fsig mc refuses
SEED_RANGE = (1, 10 ** 9)
SAMPLE_RANGE = (30, 100000)

# A sample of smaller skewness is taken as normal, where the lognormal's shape parameter vanishes
NORMAL_SKEWNESS = 0.001

COLUMNS = ["library", "cell", "corner", "first", "second", "kind", "pin", "related_pin", "timing_sense", "when",
           "quantity", "sigma_type", "statistic", "shift", "unit", "percent", "slew_ns", "load_pf", "first_value",
           "second_value"]
KINDS = {"delay", "transition", "sigma", "capacitance"}
STATISTICS = {"median", "worst", "value"}
MEASUREMENT = re.compile(r"^(\w+)\s*=\s*(\S+)")
ERROR_MARKERS = ("Error", "ERROR", "error:", "failed", "aborted", "Timestep too small", "singular matrix")


class CheckError(Exception):
    pass


# Shift report

def read_shift_csv(path):
    """Rows of the report's CSV, every field checked"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != COLUMNS:
            raise CheckError(f"{path}:1: the header is not the shift report's ({','.join(COLUMNS)})")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise CheckError(f"{path}:{number}: {len(fields)} fields, the header has {len(COLUMNS)}")
            row = dict(zip(COLUMNS, fields))
            if row["kind"] not in KINDS or row["statistic"] not in STATISTICS:
                raise CheckError(f"{path}:{number}: unknown kind {row['kind']!r} or statistic {row['statistic']!r}")
            if (row["sigma_type"] in SIGMA_TYPES) != (row["kind"] == "sigma"):
                raise CheckError(f"{path}:{number}: a {row['kind']} figure with sigma_type {row['sigma_type']!r}; "
                                 f"a sigma figure is early or late and no other figure has one")
            numbers = ["shift", "percent"]
            if row["statistic"] == "worst":
                numbers += ["slew_ns", "load_pf", "first_value", "second_value"]
            for name in numbers:
                try:
                    row[name] = float(row[name])
                except ValueError:
                    raise CheckError(f"{path}:{number}: {name} {row[name]!r} is not a number") from None
                if not math.isfinite(row[name]):
                    raise CheckError(f"{path}:{number}: {name} is not finite")
            if not all(row[name] for name in ("library", "cell", "corner", "first", "second", "pin", "quantity")):
                raise CheckError(f"{path}:{number}: a name field is empty")
            if row["when"]:
                try:
                    parse_function(row["when"])
                except CheckError as error:
                    raise CheckError(f"{path}:{number}: when: {error}") from None
            row["line"] = number
            rows.append(row)
    if not rows:
        raise CheckError(f"{path} holds no figure")
    return rows


def candidate_rows(rows):
    """Worst delay points of each library, corner and pair"""
    candidates = {}
    for row in rows:
        if row["kind"] != "delay" or row["statistic"] != "worst":
            continue
        candidates.setdefault((row["library"], row["corner"], row["first"], row["second"]), []).append(row)
    if not candidates:
        raise CheckError("the report holds no worst delay point")
    return candidates


# Judgement

def tolerance(direct):
    return max(TOLERANCE_PS, TOLERANCE_SHARE * abs(direct))


@dataclass
class Verdict:
    status: str          # pass, miss or undecided
    reason: str

    @property
    def passed(self):
        return self.status == "pass"


def judge_point(reported, direct, limit, what, mix_ups):
    """Compare a reported shift with the direct one within the limit. Each mix-up is (the shift that it would
    report, what it is called, what it could not tell), and one too close to the direct shift leaves the point
    undecided."""
    if abs(reported - direct) > limit:
        return Verdict("miss", f"the report misses the direct {what} by {reported - direct:+.2f} ps, "
                               f"more than {limit:.2f} ps")
    if not abs(direct) / 2 > limit:
        return Verdict("undecided", f"the direct {what} {direct:+.2f} ps is too small for a tolerance of "
                                    f"{limit:.2f} ps to tell a factor of 2")
    for shift, name, untold in mix_ups:
        if not abs(shift - direct) > limit:
            return Verdict("undecided", f"{name} {shift:+.2f} ps lies within {limit:.2f} ps of {untold}")
    return Verdict("pass", f"within {limit:.2f} ps")


def judge(reported, direct, other_edge):
    """Compare the report's shift with the direct one, at a point that can tell a factor of 2 and a swapped edge"""
    return judge_point(reported, direct, tolerance(direct), "shift",
                       [(other_edge, "the other edge's shift", "this edge's, so a swapped edge could not be told")])


def margin(shift, other_edge):
    """How far a point clears the tolerance for telling a factor of 2 and a swapped edge, by the tables (ps)"""
    limit = tolerance(shift)
    return min(abs(shift) / 2 - limit, abs(other_edge - shift) - limit)


def choose_point(candidates):
    """The candidate (row, other edge's table shift) of largest margin, the first one on a tie"""
    if not candidates:
        raise CheckError("no worst delay point to choose from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if margin(candidate[0]["shift"], candidate[1]) > margin(best[0]["shift"], best[1]):
            best = candidate
    return best


# Open items

def pending_rows(path):
    """Keys of the pending rows that name this check"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    keys = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("project:check:policy-shift/"):
            keys.add(words[0])
    return keys


def pending_key(library, first, second):
    return f"project:check:policy-shift/{library}/{first}-{second}"


# An undecided sigma point stands under the key of its library and pair with /sigma appended
def sigma_pending_key(library, first, second):
    return pending_key(library, first, second) + "/sigma"


def settle(verdict, listed):
    """Outcome of one point given its pending row: only an undecided point may stand on the list"""
    if verdict.status == "pass":
        return ("fail", "passes, so its pending row must be removed") if listed else ("pass", "")
    if verdict.status == "undecided" and listed:
        return "listed", "listed in signoff/pending"
    return "fail", ""


# Liberty

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+|\\|\s+|.', re.S)


def tokens(text, path):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    line = 1
    for match in TOKEN.finditer(text):
        word = match.group(0)
        if word.isspace() or word == "\\":
            line += word.count("\n")
            continue
        if word.startswith('"') and not word.endswith('"') or word == '"':
            raise CheckError(f"{path}:{line}: unterminated string")
        yield word, line
        line += word.count("\n")


def parse_liberty(text, path):
    """Groups of a Liberty file as dicts of type, args, attributes and groups"""
    stream = list(tokens(text, path))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise CheckError(f"{path}: the file ends inside a group")
        word, line = stream[position]
        if expected is not None and word != expected:
            raise CheckError(f"{path}:{line}: expected {expected!r}, found {word!r}")
        position += 1
        return word, line

    def bare(word):
        return word[1:-1] if word.startswith('"') else word

    def body(group, closing):
        while True:
            if closing and position < len(stream) and stream[position][0] == "}":
                take("}")
                return
            if not closing and position >= len(stream):
                return
            name, line = take()
            if name in "(){}:;,":
                raise CheckError(f"{path}:{line}: unexpected {name!r}")
            word, line = take()
            if word == ":":
                value, _ = take()
                take(";")
                group["attributes"][name] = bare(value)
            elif word == "(":
                args = []
                word, line = take()
                while word != ")":
                    if word != ",":
                        args.append(bare(word))
                    word, line = take()
                word, line = take()
                if word == "{":
                    child = {"type": name, "args": args, "attributes": {}, "groups": [], "line": line}
                    body(child, True)
                    group["groups"].append(child)
                elif word == ";":
                    group["attributes"].setdefault(name, args)
                else:
                    raise CheckError(f"{path}:{line}: expected '{{' or ';' after {name} (...), found {word!r}")
            else:
                raise CheckError(f"{path}:{line}: expected ':' or '(' after {name}, found {word!r}")

    top = {"type": "", "args": [], "attributes": {}, "groups": []}
    body(top, False)
    libraries = [group for group in top["groups"] if group["type"] == "library"]
    if len(libraries) != 1:
        raise CheckError(f"{path} holds {len(libraries)} library groups, not one")
    return libraries[0]


def header_number(library, name, path):
    try:
        return float(library["attributes"][name])
    except KeyError:
        raise CheckError(f"{path} has no {name}") from None
    except (TypeError, ValueError):
        raise CheckError(f"{path}: {name} is not a number") from None


@dataclass
class CellLiberty:
    inputs: list
    output: str
    function: str
    levels: dict
    derate: float
    waveform: dict


def read_liberty_file(path):
    """A Liberty file that must exist, parse and hold its values in ns and pF"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    library = parse_liberty(path.read_text(), path)
    if library["attributes"].get("time_unit") != "1ns" or library["attributes"].get("capacitive_load_unit") != ["1", "pf"]:
        raise CheckError(f"{path} is not in ns and pF")
    return library


def read_cell_liberty(path, cell_name):
    path = Path(path)
    library = read_liberty_file(path)
    cells = [group for group in library["groups"] if group["type"] == "cell"]
    if len(cells) != 1 or cells[0]["args"] != [cell_name]:
        raise CheckError(f"{path} must hold exactly the cell {cell_name}")
    pins = [group for group in cells[0]["groups"] if group["type"] == "pin"]
    inputs = [pin["args"][0] for pin in pins if pin["attributes"].get("direction") == "input"]
    outputs = [pin for pin in pins if pin["attributes"].get("direction") == "output"]
    if len(outputs) != 1 or "function" not in outputs[0]["attributes"]:
        raise CheckError(f"{path}: {cell_name} needs exactly one output with a function")
    levels = {name: header_number(library, name, path) / 100 for name in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")}
    waveform = next((group for group in library["groups"] if group["type"] == "normalized_driver_waveform"), None)
    return CellLiberty(inputs, outputs[0]["args"][0], outputs[0]["attributes"]["function"], levels,
                       header_number(library, "slew_derate_from_library", path), waveform)


def number_list(text, path):
    try:
        return [float(value) for value in text.replace(" ", "").split(",")]
    except ValueError:
        raise CheckError(f"{path}: {text!r} is not a list of numbers") from None


def ramp_time(liberty, slew, rising, path):
    """Full-swing ramp of a Liberty slew (ns), held against the driver waveform when there is one"""
    edge = "rise" if rising else "fall"
    span = liberty.levels[f"slew_upper_threshold_pct_{edge}"] - liberty.levels[f"slew_lower_threshold_pct_{edge}"]
    if not 0 < span <= 1 or not 0 < liberty.derate <= 1:
        raise CheckError(f"{path}: slew thresholds or derate out of range")
    ramp = slew * liberty.derate / span

    # Compare with the waveform at this slew, interpolated in slew as a reader does
    if liberty.waveform is not None:
        attributes = liberty.waveform["attributes"]
        slews = number_list(attributes["index_1"][0], path)
        voltages = number_list(attributes["index_2"][0], path)
        rows = [number_list(row, path) for row in attributes["values"]]
        lower = 0
        while lower + 2 < len(slews) and slew >= slews[lower + 1]:
            lower += 1
        share = (slew - slews[lower]) / (slews[lower + 1] - slews[lower])
        times = [low + share * (high - low) for low, high in zip(rows[lower], rows[lower + 1])]
        if voltages[0] != 0 or voltages[-1] != 1:
            raise CheckError(f"{path}: the driver waveform does not run from 0 to 1")
        for time, voltage in zip(times, voltages):
            if abs(time - times[0] - voltage * ramp) > 1e-3 * ramp:
                raise CheckError(f"{path}: the driver waveform is not a straight ramp of {ramp:.6g} ns at slew "
                                 f"{slew:g} ns, which the thresholds and derate give")
    return ramp


def grid_position(axis, value, name, path, grid):
    """Index of a point on a table axis, which must hold it"""
    for index, entry in enumerate(axis):
        if abs(entry - value) <= 1e-6 * max(abs(value), 1e-9):
            return index
    raise CheckError(f"{path}: {name} {value:g} is not on the {grid} grid")


def arc_text(row):
    """The row's arc as a reader names it"""
    return f"{row['related_pin']} to {row['pin']} ({row['timing_sense']})" + \
        (f" when {row['when']}" if row["when"] else "")


def arc_timing(path, cell_name, row):
    """The one timing group of the row's pin, related pin, sense and when; no when matches only a group without one"""
    library = parse_liberty(Path(path).read_text(), path)
    cells = [group for group in library["groups"] if group["type"] == "cell" and group["args"] == [cell_name]]
    pins = [group for cell in cells for group in cell["groups"] if group["type"] == "pin" and
            group["args"] == [row["pin"]]]
    timings = [group for pin in pins for group in pin["groups"] if group["type"] == "timing" and
               group["attributes"].get("related_pin") == row["related_pin"] and
               group["attributes"].get("timing_sense") == row["timing_sense"] and
               group["attributes"].get("when", "").strip() == row["when"].strip()]
    if len(timings) != 1:
        raise CheckError(f"{path}: {len(timings)} timing groups of {arc_text(row)}, not one")
    return timings[0]


def table_value(path, cell_name, row, quantity):
    """Value (ps) of one delay table of the row's arc at the row's grid point"""
    timing = arc_timing(path, cell_name, row)
    tables = [group for group in timing["groups"] if group["type"] == quantity]
    if len(tables) != 1:
        raise CheckError(f"{path}: {len(tables)} {quantity} tables of {arc_text(row)}")
    attributes = tables[0]["attributes"]
    slews = number_list(attributes["index_1"][0], path)
    loads = number_list(attributes["index_2"][0], path)
    values = [number_list(line, path) for line in attributes["values"]]

    # Find the grid point, which the worst of a table always is
    return values[grid_position(slews, row["slew_ns"], "slew", path, quantity)][
        grid_position(loads, row["load_pf"], "load", path, quantity)] * 1e3


def other_edge_shift(row, arguments):
    """Shift of the arc's other delay table at the row's point, from the two Liberty files"""
    other = "cell_fall" if row["quantity"] == "cell_rise" else "cell_rise"
    values = []
    for policy in (row["first"], row["second"]):
        fields = {"lib": row["library"], "policy": policy, "cell": row["cell"], "corner": row["corner"]}
        path = expand(arguments.cell_lib, fields)
        if not path.is_file():
            raise CheckError(f"{path} does not exist")
        values.append(table_value(path, row["cell"], row, other))
    return values[0] - values[1]


# Side states

FUNCTION_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01!'&*|+^()])")


def parse_function(text):
    """Evaluator of a Liberty function, with OpenSTA's precedence (xor above and above or)"""
    words = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise CheckError(f"function {text!r} has an unknown character at {position + 1}")
        words.append(match.group(1))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    index = 0

    def peek():
        return words[index] if index < len(words) else None

    def take():
        nonlocal index
        index += 1
        return words[index - 1]

    def operand_starts(word):
        return word is not None and (word in ("!", "(", "0", "1") or word[0].isalpha() or word[0] == "_")

    def parse_or():
        node = parse_and()
        while peek() in ("|", "+"):
            take()
            left, right = node, parse_and()
            node = lambda values, left=left, right=right: left(values) or right(values)
        return node

    def parse_and():
        node = parse_xor()
        while peek() in ("&", "*") or operand_starts(peek()):
            if peek() in ("&", "*"):
                take()
            left, right = node, parse_xor()
            node = lambda values, left=left, right=right: left(values) and right(values)
        return node

    def parse_xor():
        node = parse_unary()
        while peek() == "^":
            take()
            left, right = node, parse_unary()
            node = lambda values, left=left, right=right: left(values) != right(values)
        return node

    def parse_unary():
        word = peek()
        if word is None:
            raise CheckError(f"function {text!r} ends early")
        take()
        if word == "!":
            inner = parse_unary()
            node = lambda values, inner=inner: not inner(values)
        elif word == "(":
            node = parse_or()
            if peek() != ")":
                raise CheckError(f"function {text!r} misses a ')'")
            take()
        elif word in ("0", "1"):
            node = lambda values, constant=word == "1": constant
        elif word[0].isalpha() or word[0] == "_":
            node = lambda values, name=word: values[name]
        else:
            raise CheckError(f"function {text!r} has {word!r} where an operand belongs")
        while peek() == "'":
            take()
            node = lambda values, inner=node: not inner(values)
        return node

    root = parse_or()
    if index != len(words):
        raise CheckError(f"function {text!r} has {words[index]!r} left over")
    return root


def side_states(function, inputs, related, sense, when=""):
    """Every assignment of the other inputs in which the output follows the related pin with the sense and which
    the group's when allows"""
    if sense not in ("positive_unate", "negative_unate"):
        raise CheckError(f"timing_sense {sense!r} has no single direction to simulate")
    if related not in inputs:
        raise CheckError(f"related pin {related} is not an input ({', '.join(inputs)})")
    evaluate = parse_function(function)
    others = [name for name in inputs if name != related]
    states = []
    for levels in itertools.product((False, True), repeat=len(others)):
        side = dict(zip(others, levels))
        try:
            low, high = evaluate({**side, related: False}), evaluate({**side, related: True})
        except KeyError as error:
            raise CheckError(f"function {function!r} uses {error.args[0]}, which is no input") from None
        if low != high and high == (sense == "positive_unate"):
            states.append(side)
    if not states:
        raise CheckError(f"no side state makes the output follow {related} as {sense}")

    # Keep the states that the when allows
    if when:
        condition = parse_function(when)
        try:
            states = [side for side in states if condition(side)]
        except KeyError as error:
            raise CheckError(f"when {when!r} uses {error.args[0]}, which is no side input of {related}") from None
        if not states:
            raise CheckError(f"no side state in which the output follows {related} as {sense} meets when {when!r}")
    return states


# Direct simulation

def read_measurements(log, where, names):
    """The named .measure values of an ngspice log, each printed at most once; an error line fails the log"""
    values = {}
    for number, line in enumerate(log.splitlines(), start=1):
        if any(marker in line for marker in ERROR_MARKERS):
            raise CheckError(f"{where}: ngspice line {number}: {line.strip()}")
        match = MEASUREMENT.match(line)
        if match and match.group(1) in names:
            name, text = match.groups()
            if name in values:
                raise CheckError(f"{where}: {name} is printed twice")
            try:
                values[name] = float(text)
            except ValueError:
                raise CheckError(f"{where}: {name} is {text!r}, not a number") from None
            if not math.isfinite(values[name]):
                raise CheckError(f"{where}: {name} is not finite")
    return values


def read_toml(path):
    """Table of a TOML file that must exist and parse"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None


def read_corner(cells_path, name):
    path = Path(cells_path)
    table = read_toml(path)
    corners = [entry for entry in table.get("corner", []) if entry.get("name") == name]
    if len(corners) != 1:
        raise CheckError(f"{path} holds {len(corners)} [[corner]] entries named {name}")
    corner = corners[0]
    models = os.path.expandvars(table.get("kit", {}).get("models", ""))
    if not models or "$" in models or not Path(models).is_file():
        raise CheckError(f"the kit's models {models or '(none in [kit])'} cannot be found; is PDK_ROOT set?")
    try:
        return {"section": str(corner["section"]), "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                "models": models}
    except (KeyError, ValueError):
        raise CheckError(f"{path}: corner {name} needs section, vdd and temp") from None


def subckt_ports(netlist, cell):
    path = Path(netlist)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            if words[1] != cell:
                raise CheckError(f"{path} holds subcircuit {words[1]}, not {cell}")
            return words[2:]
    raise CheckError(f"{path} has no .subckt line")


def spice(value):
    return f"{value:.9g}"


@dataclass
class Run:
    name: str
    folder: Path
    deck: str


def render_deck(template, cell, liberty, lib_path, netlist, corner, side, sense, related, slew, load, rising, title):
    """Deck of one input edge of one side state"""
    vdd = corner["vdd"]
    ports = subckt_ports(netlist, cell)
    supplies = []
    for port in ports:
        if port in ("VPWR", "VPB"):
            supplies.append(f"v{port} {port} 0 {spice(vdd)}")
        elif port in ("VGND", "VNB"):
            supplies.append(f"v{port} {port} 0 0")
        elif port not in liberty.inputs and port != liberty.output:
            raise CheckError(f"{netlist}: port {port} is no supply and no pin of {cell}")
    for pin in liberty.inputs + [liberty.output]:
        if pin not in ports:
            raise CheckError(f"{netlist}: pin {pin} of {cell} is not a port")

    # Drive the related pin with a straight ramp and hold the others at their rails
    start = 50e-12
    ramp = ramp_time(liberty, slew, rising, lib_path) * 1e-9
    capacitance = load * 1e-12
    stop = start + ramp + 2e-9 + 1e5 * (capacitance + 5e-15)
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    inputs = [f"v{related} {related} 0 pwl(0 {spice(low)} {spice(start)} {spice(low)} {spice(start + ramp)} "
              f"{spice(high)})"]
    inputs += [f"v{pin} {pin} 0 {spice(vdd if level else 0.0)}" for pin, level in sorted(side.items())]

    input_edge = "rise" if rising else "fall"
    output_rises = rising == (sense == "positive_unate")
    output_edge = "rise" if output_rises else "fall"
    fields = {
        "TITLE": title,
        "MODELS": corner["models"],
        "SECTION": corner["section"],
        "NETLIST": str(Path(netlist).resolve()),
        "TEMP": spice(corner["temp"]),
        "SUPPLIES": "\n".join(supplies),
        "INPUTS": "\n".join(inputs),
        "PORTS": " ".join(ports),
        "CELL": cell,
        "OUTPUT": liberty.output,
        "LOAD": spice(capacitance),
        "STEP": spice(ramp / 50),
        "STOP": spice(stop),
        "END": spice(stop - 10e-12),
        "MAX_STEP": spice(min(ramp / 10, 5e-12)),
        "INPUT": related,
        "INPUT_MID": spice(liberty.levels[f"input_threshold_pct_{input_edge}"] * vdd),
        "INPUT_EDGE": input_edge,
        "OUTPUT_MID": spice(liberty.levels[f"output_threshold_pct_{output_edge}"] * vdd),
        "OUTPUT_EDGE": output_edge,
        "START": spice(start),
    }
    deck = template
    for name, value in fields.items():
        deck = deck.replace("{{" + name + "}}", value)
    if "{{" in deck:
        raise CheckError(f"the deck template leaves {deck[deck.index('{{'):].split()[0]} unfilled")
    return deck, output_rises


def run_deck(run, vdd, output_rises):
    """Delay of one run in ns, after its own checks of the log and the output levels"""
    run.folder.mkdir(parents=True, exist_ok=True)
    for stale in ("deck.sp", "ngspice.log"):
        (run.folder / stale).unlink(missing_ok=True)
    (run.folder / "deck.sp").write_text(run.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        # Run in the kit's compatibility mode, as fsig and signoff do
        result = subprocess.run(["ngspice", "-n", "-D", "ngbehavior=hsa", "-b", "deck.sp"],
                                cwd=run.folder, capture_output=True, text=True,
                                env=environment)
    except FileNotFoundError:
        raise CheckError("ngspice is not installed") from None
    log = result.stdout + result.stderr
    (run.folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CheckError(f"{run.name}: ngspice exited with status {result.returncode} (log in {run.folder})")
    values = read_measurements(log, f"{run.name} (log in {run.folder})", ("delay", "before", "after"))
    for name in ("delay", "before", "after"):
        if name not in values or not math.isfinite(values[name]):
            raise CheckError(f"{run.name}: no {name} in the log (log in {run.folder})")

    # Check that the output left one rail and settled at the other
    start, end = (0.0, vdd) if output_rises else (vdd, 0.0)
    if abs(values["before"] - start) > 0.02 * vdd or abs(values["after"] - end) > 0.02 * vdd:
        raise CheckError(f"{run.name}: the output went from {values['before']:.4g} V to {values['after']:.4g} V, "
                         f"not from {start:g} V to {end:g} V")
    return values["delay"] * 1e9


def expand(pattern, fields):
    try:
        return Path(pattern.format(**fields))
    except (KeyError, IndexError, ValueError):
        raise CheckError(f"the pattern {pattern} has a field other than {{lib}}, {{policy}}, {{cell}} and "
                         f"{{corner}}") from None


@dataclass
class Point:
    library: str
    corner: str
    first: str
    second: str
    row: dict


def direct_shifts(point, arguments, template):
    """Direct shift of the chosen edge and of the other edge at the same point, in ps"""
    row = point.row
    models = getattr(arguments, "models", None)
    if models is None:
        corner = read_corner(arguments.cells, point.corner)
    else:
        corner = read_sigma_corner(arguments.cells, point.corner, models, need_mismatch=False)
    positive = row["timing_sense"] == "positive_unate"
    if row["quantity"] not in ("cell_rise", "cell_fall"):
        raise CheckError(f"line {row['line']}: {row['quantity']} is no delay table")
    output_rises = row["quantity"] == "cell_rise"
    chosen_input_rises = output_rises == positive

    # Render every run of both policies, both edges and every side state
    runs = []
    for policy in (point.first, point.second):
        fields = {"lib": point.library, "policy": policy, "cell": row["cell"], "corner": point.corner}
        lib_path = expand(arguments.cell_lib, fields)
        netlist = expand(arguments.netlist, fields)
        liberty = read_cell_liberty(lib_path, row["cell"])
        if liberty.output != row["pin"]:
            raise CheckError(f"{lib_path}: the output is {liberty.output}, the report names {row['pin']}")
        states = side_states(liberty.function, liberty.inputs, row["related_pin"], row["timing_sense"], row["when"])
        for rising in (chosen_input_rises, not chosen_input_rises):
            for state in states:
                label = "".join(f"{pin}{int(level)}" for pin, level in sorted(state.items())) or "alone"
                name = f"{point.library}/{point.first}-{point.second}/{policy}/{label}-{'rise' if rising else 'fall'}"
                title = (f"{row['cell']} {policy}, {row['related_pin']} {'rising' if rising else 'falling'} with "
                         f"{label}, slew {row['slew_ns']:g} ns, load {row['load_pf']:g} pF")
                deck, rises = render_deck(template, row["cell"], liberty, lib_path, netlist, corner, state,
                                          row["timing_sense"], row["related_pin"], row["slew_ns"], row["load_pf"],
                                          rising, title)
                runs.append(((policy, rising), Run(name, Path(arguments.run_root) / name, deck), rises))

    # Simulate and keep the slowest side state of each policy and edge
    slowest = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [(key, pool.submit(run_deck, run, corner["vdd"], rises))
                   for key, run, rises in runs]
        for key, future in futures:
            delay = future.result()
            slowest[key] = max(slowest.get(key, -math.inf), delay)

    def shift(rising):
        return (slowest[(point.first, rising)] - slowest[(point.second, rising)]) * 1e3

    return {"direct": shift(chosen_input_rises), "other_edge": shift(not chosen_input_rises),
            "first": slowest[(point.first, chosen_input_rises)] * 1e3,
            "second": slowest[(point.second, chosen_input_rises)] * 1e3}


# Sigma point

def sigma_candidate_rows(rows):
    """Worst sigma points of the delay tables, over every library, corner and pair of the report"""
    return [row for row in rows if row["kind"] == "sigma" and row["statistic"] == "worst" and
            row["quantity"] in SIGMA_QUANTITIES]


def sigma_tolerance(direct):
    return max(SIGMA_TOLERANCE_PS, SIGMA_TOLERANCE_SHARE * abs(direct))


def judge_sigma(reported, direct, other_edge, other_type):
    """Compare the report's sigma shift with the direct one, at a point that can tell a factor of 2, a swapped
    edge and early taken for late"""
    return judge_point(reported, direct, sigma_tolerance(direct), "sigma shift",
                       [(other_edge, "the other edge's sigma shift",
                         "this edge's, so a swapped edge could not be told"),
                        (other_type, "the other sigma type's shift",
                         "this one's, so early taken for late could not be told")])


def sigma_margin(shift, other_edge, other_type):
    """How far a sigma point clears the tolerance for telling a factor of 2, a swapped edge and a swapped type"""
    limit = sigma_tolerance(shift)
    return min(abs(shift) / 2 - limit, abs(other_edge - shift) - limit, abs(other_type - shift) - limit)


def choose_sigma_point(candidates):
    """The candidate (row, other edge's shift, other type's shift) of largest margin, the first one on a tie"""
    if not candidates:
        raise CheckError("no worst sigma point to choose from")
    def margin_of(candidate):
        row, other_edge, other_type = candidate
        return sigma_margin(row["shift"], other_edge, other_type)

    best = candidates[0]
    for candidate in candidates[1:]:
        if margin_of(candidate) > margin_of(best):
            best = candidate
    return best


def other_quantity(quantity):
    return "cell_fall" if quantity == "cell_rise" else "cell_rise"


def other_type(sigma_type):
    return "late" if sigma_type == "early" else "early"


def sigma_table_value(path, cell_name, row, quantity, sigma_type):
    """Value (ps) of one sigma table of the row's arc at the row's point, which must lie on the table's own axes"""
    timing = arc_timing(path, cell_name, row)
    tables = [group for group in timing["groups"] if group["type"] == f"ocv_sigma_{quantity}" and
              group["attributes"].get("sigma_type") == sigma_type]
    if len(tables) != 1:
        raise CheckError(f"{path}: {len(tables)} {sigma_type} ocv_sigma_{quantity} tables of {arc_text(row)}, "
                         f"not one")
    attributes = tables[0]["attributes"]
    try:
        slews = number_list(attributes["index_1"][0], path)
        loads = number_list(attributes["index_2"][0], path)
        values = [number_list(line, path) for line in attributes["values"]]
    except (KeyError, IndexError):
        raise CheckError(f"{path}: the {sigma_type} ocv_sigma_{quantity} table of {arc_text(row)} lacks its "
                         f"index_1, index_2 or values") from None
    if len(values) != len(slews) or any(len(line) != len(loads) for line in values):
        raise CheckError(f"{path}: the {sigma_type} ocv_sigma_{quantity} table of {arc_text(row)} does not match "
                         f"its axes")

    grid = f"{sigma_type} ocv_sigma_{quantity}"
    return values[grid_position(slews, row["slew_ns"], "slew", path, grid)][
        grid_position(loads, row["load_pf"], "load", path, grid)] * 1e3


def sigma_alternatives(row, arguments):
    """Shifts of the other edge and of the other sigma type at the row's point, from the two Liberty files"""
    shifts = []
    for quantity, sigma_type in ((other_quantity(row["quantity"]), row["sigma_type"]),
                                 (row["quantity"], other_type(row["sigma_type"]))):
        values = []
        for policy in (row["first"], row["second"]):
            fields = {"lib": row["library"], "policy": policy, "cell": row["cell"], "corner": row["corner"]}
            path = expand(arguments.cell_lib, fields)
            if not path.is_file():
                raise CheckError(f"{path} does not exist")
            values.append(sigma_table_value(path, row["cell"], row, quantity, sigma_type))
        shifts.append(values[0] - values[1])
    return tuple(shifts)


def montecarlo_seeds(cells_path):
    """First seed and sample count of the [montecarlo] table"""
    table = read_toml(cells_path)
    section = table.get("montecarlo")
    if not isinstance(section, dict):
        raise CheckError(f"{cells_path} has no [montecarlo] table")
    return montecarlo_values(section, cells_path)


def montecarlo_values(section, path):
    """Seed and sample count of a [montecarlo] table, each a whole number within the range of fsig mc"""
    values = []
    for name, (least, most) in (("seed", SEED_RANGE), ("samples", SAMPLE_RANGE)):
        value = section.get(name)
        if type(value) is not int or not least <= value <= most:
            raise CheckError(f"{path}: [montecarlo] {name} must be a whole number from {least} to {most}, "
                             f"not {value!r}")
        values.append(value)
    return tuple(values)


def read_sigma_corner(cells_path, name, models=None, need_mismatch=True):
    """Nominal and mismatch sections, supply and temperature of a corner, with the models that the decks load"""
    path = Path(cells_path)
    table = read_toml(path)
    corners = [entry for entry in table.get("corner", []) if entry.get("name") == name]
    if len(corners) != 1:
        raise CheckError(f"{path} holds {len(corners)} [[corner]] entries named {name}")
    corner = corners[0]
    if models is None:
        models = os.path.expandvars(table.get("kit", {}).get("models", ""))
    if not models or "$" in models or not Path(models).is_file():
        raise CheckError(f"the models {models or '(none in [kit])'} cannot be found")
    models = Path(models).resolve()
    if need_mismatch and "mismatch" not in corner:
        raise CheckError(f"{path}: corner {name} has no mismatch section for Monte Carlo")
    try:
        return {"section": str(corner["section"]), "mismatch": str(corner.get("mismatch", "")),
                "vdd": float(corner["vdd"]), "temp": float(corner["temp"]), "models": str(models)}
    except (KeyError, ValueError):
        raise CheckError(f"{path}: corner {name} needs section, vdd and temp") from None


def fill_template(template, fields, what="the deck template", keep=()):
    """Fill the fields of a deck template; a field left unfilled, other than those kept, fails"""
    text = template
    for name, value in fields.items():
        text = text.replace("{{" + name + "}}", value)
    rest = text
    for name in keep:
        rest = rest.replace("{{" + name + "}}", "")
    if "{{" in rest:
        raise CheckError(f"{what} leaves {rest[rest.index('{{'):].split()[0]} unfilled")
    return text


def fill_deck(template, fields, body_name, body, what):
    """Fill every field of a deck template, and its body of lines last, so that no field is left or missing"""
    for name in list(fields) + [body_name]:
        if "{{" + name + "}}" not in template:
            raise CheckError(f"{what} has no {{{{{name}}}}}")
    text = fill_template(template, fields, what, keep=(body_name,))
    return text.replace("{{" + body_name + "}}", "\n".join(body).rstrip("\n"))


def sample_moments(values):
    """Mean, standard deviation (n - 1) and skewness (m3 / m2^1.5) of a sample"""
    count = len(values)
    if count < 3:
        raise CheckError(f"{count} samples are too few for a skewness")
    if len(set(values)) == 1:
        raise CheckError(f"all {count} samples are equal ({values[0]:.6g}), so the seeds drew nothing")
    mean = math.fsum(values) / count
    deviations = [value - mean for value in values]
    second = math.fsum(deviation ** 2 for deviation in deviations) / count
    third = math.fsum(deviation ** 3 for deviation in deviations) / count
    return mean, math.sqrt(second * count / (count - 1)), third / second ** 1.5


def lognormal_quantile(mean, std, skewness, z):
    """Quantile at z of the three-parameter lognormal of the given moments, mirrored for a negative skewness"""
    if abs(skewness) < NORMAL_SKEWNESS:
        return mean + std * z
    if skewness < 0:
        return 2 * mean - lognormal_quantile(mean, std, -skewness, -z)

    # Form w - 1 as (a - 1)^2 / a, with a - 1 = (a^3 - 1) / (a^2 + a + 1), because a + 1/a - 2 loses its digits
    # for a small skewness. For the same reason tau + beta exp(sigma z) is taken about the mean, as
    # mean + std expm1(sigma z - sigma^2 / 2) / sqrt(w - 1).
    cube = skewness * skewness / 2 + skewness * math.sqrt(1 + skewness * skewness / 4)
    a = (1 + cube) ** (1 / 3)
    excess = (cube / (a * a + a + 1)) ** 2 / a
    shape = math.log1p(excess)
    return mean + std * math.expm1(math.sqrt(shape) * z - shape / 2) / math.sqrt(excess)


def sigma_about(mean, std, skewness, nominal):
    """Early and late sigma of the moments, measured from the nominal value at three sigma"""
    return (nominal - lognormal_quantile(mean, std, skewness, -3.0)) / 3, \
        (lognormal_quantile(mean, std, skewness, 3.0) - nominal) / 3


def early_late(values, nominal):
    """Early and late sigma of a sample, measured from the nominal value"""
    return sigma_about(*sample_moments(values), nominal)


def sigma_lines(label, state, related, output, sense, liberty, lib_path, corner, slew, load):
    """Control lines of one side state: the related input rises, then falls, in one transient"""
    vdd = corner["vdd"]
    levels = liberty.levels
    rise = ramp_time(liberty, slew, True, lib_path) * 1e-9
    fall = ramp_time(liberty, slew, False, lib_path) * 1e-9
    settle = 2e-9 + 1e5 * (load * 1e-12 + 5e-15)
    edge2 = SIGMA_START + rise + rise + settle
    end = edge2 + fall + fall + settle
    step = min(rise, fall) / 20
    positive = sense == "positive_unate"
    first_edge, second_edge = ("rise", "fall") if positive else ("fall", "rise")
    node, out = related.lower(), output.lower()
    side = ", ".join(f"{pin}={int(level)}" for pin, level in sorted(state.items())) or "none"
    lines = [f"* {label}: {related} to {output}, {sense}, side {side}"]
    for pin, level in sorted(state.items()):
        volts = spice(vdd if level else 0.0)
        lines.append(f"alter @v{pin.lower()}[pulse] = [ {volts} {volts} 0 1p 1p 1 2 ]")
    lines += [
        f"alter @v{node}[pulse] = [ 0 {spice(vdd)} {spice(SIGMA_START)} {spice(rise)} {spice(fall)} "
        f"{spice(rise + settle)} 1 ]",
        f"tran {spice(step)} {spice(end + 10e-12)} 0 {spice(step + 5e-12)}",
        f"meas tran in_rise_{label} trig v({node}) val={spice(levels['input_threshold_pct_rise'] * vdd)} rise=1 "
        f"targ v({out}) val={spice(levels[f'output_threshold_pct_{first_edge}'] * vdd)} {first_edge}=1",
        f"meas tran in_fall_{label} trig v({node}) val={spice(levels['input_threshold_pct_fall'] * vdd)} fall=1 "
        f"td={spice(edge2)} targ v({out}) val={spice(levels[f'output_threshold_pct_{second_edge}'] * vdd)} "
        f"{second_edge}=1 td={spice(edge2)}",
        f"meas tran level0_{label} find v({out}) at={spice(SIGMA_START)}",
        f"meas tran level1_{label} find v({out}) at={spice(edge2)}",
        f"meas tran level2_{label} find v({out}) at={spice(end)}",
        "destroy all",
    ]
    return lines


def sigma_deck(template, cell, liberty, lib_path, netlist, corner, states, row, seed):
    """Deck of one sample (seed None: the nominal section) with every side state of the arc in its own transient"""
    ports = subckt_ports(netlist, cell)
    supplies = []
    for port in ports:
        if port in ("VPWR", "VPB", "VGND", "VNB"):
            volts = corner["vdd"] if port in ("VPWR", "VPB") else 0.0
            supplies.append(f"v{port.lower()} {port.lower()} 0 {spice(volts)}")
        elif port not in liberty.inputs and port != liberty.output:
            raise CheckError(f"{netlist}: port {port} is no supply and no pin of {cell}")
    for pin in liberty.inputs + [liberty.output]:
        if pin not in ports:
            raise CheckError(f"{netlist}: pin {pin} of {cell} is not a port")
    inputs = [f"v{pin.lower()} {pin.lower()} 0 pulse(0 0 0 1p 1p 1 2)" for pin in liberty.inputs]

    # Give every side state its own transient of both edges
    runs = []
    for index, state in enumerate(states):
        runs += sigma_lines(f"s{index}", state, row["related_pin"], liberty.output, row["timing_sense"], liberty,
                            lib_path, corner, row["slew_ns"], row["load_pf"]) + [""]
    run = "nominal section" if seed is None else f"{corner['mismatch']} seed {seed}"
    fields = {
        "TITLE": f"{cell}, {arc_text(row)} at slew {row['slew_ns']:g} ns and load {row['load_pf']:g} pF, {run}",
        "MODELS": corner["models"],
        "SECTION": corner["section"] if seed is None else corner["mismatch"],
        "SEED": "* nominal section, no seed" if seed is None else f".option seed={seed}",
        "TEMP": spice(corner["temp"]),
        "NETLIST": str(Path(netlist).resolve()),
        "PORTS": " ".join(port.lower() for port in ports),
        "CELL": cell,
        "SUPPLIES": "\n".join(supplies),
        "INPUTS": "\n".join(inputs),
        "OUTPUT": liberty.output.lower(),
        "LOAD": spice(row["load_pf"] * 1e-12),
    }
    deck = fill_deck(template, fields, "RUNS", runs, "the sigma deck template")

    # Hold each sample deck to exactly one seed line, since a second one would override the first
    seeds = SEED_OPTION_LINE.findall(deck)
    if len(seeds) != (0 if seed is None else 1):
        raise CheckError(f"the sigma deck of {run} holds {len(seeds)} .option lines with a seed")
    return deck


def run_sigma_deck(deck, folder, name, labels, vdd, positive):
    """Delays (ps) of each side state of one deck, keyed by (label, input edge), after the output level checks"""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    log_path.unlink(missing_ok=True)
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-n", "-D", "ngbehavior=hsa", "-b", deck_path.name], cwd=folder,
                                capture_output=True, text=True, env=environment, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CheckError("ngspice is not installed") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    where = f"{name} (log in {log_path})"
    if result.returncode != 0:
        raise CheckError(f"{where}: ngspice exited with status {result.returncode}")
    names = [f"{quantity}_{label}" for label in labels
             for quantity in ("in_rise", "in_fall", "level0", "level1", "level2")]
    values = read_measurements(log, where, names)
    missing = [measure for measure in names if measure not in values]
    if missing:
        raise CheckError(f"{where}: no {', '.join(missing)} in the log")

    # Check that the output started, turned and ended at its rails
    delays = {}
    rails = (0.0, vdd, 0.0) if positive else (vdd, 0.0, vdd)
    for label in labels:
        for level, rail in zip(("level0", "level1", "level2"), rails):
            if abs(values[f"{level}_{label}"] - rail) > 0.02 * vdd:
                raise CheckError(f"{where}: side state {label}: the output is at {values[f'{level}_{label}']:.4g} V "
                                 f"at {level}, not at {rail:g} V")
        delays[(label, "rise")] = values[f"in_rise_{label}"] * 1e12
        delays[(label, "fall")] = values[f"in_fall_{label}"] * 1e12
    return delays


def sigma_direct(row, arguments, template):
    """Direct early and late sigma of both delay tables of the row's arc at its point in both policies, measured
    from each policy's written nominal value, which the direct nominal must match within its bound"""
    corner = read_sigma_corner(arguments.cells, row["corner"], arguments.models)
    first_seed, count = montecarlo_seeds(arguments.cells)
    positive = row["timing_sense"] == "positive_unate"

    # Read the written nominals, then render the nominal deck and one deck per seed of each policy
    jobs = []
    written, lib_paths = {}, {}
    for policy in (row["first"], row["second"]):
        fields = {"lib": row["library"], "policy": policy, "cell": row["cell"], "corner": row["corner"]}
        lib_path = expand(arguments.cell_lib, fields)
        netlist = expand(arguments.netlist, fields)
        liberty = read_cell_liberty(lib_path, row["cell"])
        if liberty.output != row["pin"]:
            raise CheckError(f"{lib_path}: the output is {liberty.output}, the report names {row['pin']}")
        lib_paths[policy] = lib_path
        for quantity in SIGMA_QUANTITIES:
            written[(policy, quantity)] = table_value(lib_path, row["cell"], row, quantity)
        states = side_states(liberty.function, liberty.inputs, row["related_pin"], row["timing_sense"], row["when"])
        labels = [f"s{index}" for index in range(len(states))]
        for seed in [None] + list(range(first_seed, first_seed + count)):
            deck = sigma_deck(template, row["cell"], liberty, lib_path, netlist, corner, states, row, seed)
            name = f"{row['library']}-{policy}-" + ("nominal" if seed is None else f"seed{seed}")
            jobs.append(((policy, seed), name, deck, labels))

    # Run them on one folder per worker
    folders = queue.Queue()
    for worker in range(arguments.jobs):
        folder = Path(arguments.run_root) / "sigma" / f"worker-{worker}"
        folder.mkdir(parents=True, exist_ok=True)
        folders.put(folder)

    def work(name, deck, labels):
        folder = folders.get()
        try:
            return run_sigma_deck(deck, folder, name, labels, corner["vdd"], positive)
        finally:
            folders.put(folder)

    # Stop the decks not yet started once one fails, because the point has failed by then
    delays = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [(key, pool.submit(work, name, deck, labels)) for key, name, deck, labels in jobs]
        try:
            for key, future in futures:
                delays[key] = future.result()
        except BaseException:
            for _, future in futures:
                future.cancel()
            raise

    # Take the slowest side state of each run and each table
    def table_value_of(run, quantity):
        edge = "rise" if (quantity == "cell_rise") == positive else "fall"
        return max(value for (label, input_edge), value in run.items() if input_edge == edge)

    # Hold each direct nominal to the written one at the bound of direct runs, then take the sigmas about the
    # written one, where a reader applies them, so a nominal that disagrees fails on its own and does not move
    # each direct sigma by a third of the disagreement
    sigma, direct_nominal = {}, {}
    for policy in (row["first"], row["second"]):
        for quantity in SIGMA_QUANTITIES:
            where = f"{row['library']} {policy} {row['cell']} {quantity}"
            nominal = written[(policy, quantity)]
            direct = table_value_of(delays[(policy, None)], quantity)
            difference, bound = nominal - direct, tolerance(direct)
            if not abs(difference) <= bound:
                raise CheckError(f"{where}: nominal error {difference:+.3f} ps (written {nominal:.3f} ps in "
                                 f"{lib_paths[policy]}, direct {direct:.3f} ps), more than {bound:.3f} ps")
            direct_nominal[(policy, quantity)] = direct

            samples = [table_value_of(delays[(policy, seed)], quantity)
                       for seed in range(first_seed, first_seed + count)]
            try:
                early, late = early_late(samples, nominal)
            except CheckError as error:
                raise CheckError(f"{where}: {error}") from None
            sigma[(policy, quantity, "early")], sigma[(policy, quantity, "late")] = early, late

    def shift(quantity, sigma_type):
        return sigma[(row["first"], quantity, sigma_type)] - sigma[(row["second"], quantity, sigma_type)]

    quantity, sigma_type = row["quantity"], row["sigma_type"]
    return {"direct": shift(quantity, sigma_type),
            "other_edge": shift(other_quantity(quantity), sigma_type),
            "other_type": shift(quantity, other_type(sigma_type)),
            "first": sigma[(row["first"], quantity, sigma_type)],
            "second": sigma[(row["second"], quantity, sigma_type)],
            "written_nominals": (written[(row["first"], quantity)], written[(row["second"], quantity)]),
            "direct_nominals": (direct_nominal[(row["first"], quantity)], direct_nominal[(row["second"], quantity)]),
            "seeds": (first_seed, count)}


def settle_sigma_point(candidate, arguments, template, listed):
    """Simulate the sigma point, print its line and return its outcome (pass, listed or fail)"""
    row, table_edge, table_type = candidate
    where = (f"{row['library']} {row['first']}:{row['second']} {row['cell']} {arc_text(row)} {row['sigma_type']} "
             f"sigma of {row['quantity']} at {row['slew_ns']:g} ns, {row['load_pf']:g} pF")
    print(f"check-shift: {where}: simulating the sigma point (tables: other edge {table_edge:+.2f} ps, other type "
          f"{table_type:+.2f} ps)", flush=True)
    key = sigma_pending_key(row["library"], row["first"], row["second"])
    try:
        direct = sigma_direct(row, arguments, template)
    except (CheckError, OSError) as error:
        print(f"check-shift: {where}: FAIL: {error}", flush=True)
        return "fail"
    verdict = judge_sigma(row["shift"], direct["direct"], direct["other_edge"], direct["other_type"])
    outcome, note = settle(verdict, key in listed)
    first_seed, count = direct["seeds"]
    print(f"check-shift: {where}: report {row['shift']:+.2f} ps ({row['first_value']:.2f} against "
          f"{row['second_value']:.2f}), direct {direct['direct']:+.2f} ps ({direct['first']:.2f} against "
          f"{direct['second']:.2f}, seeds {first_seed} to {first_seed + count - 1}), other edge "
          f"{direct['other_edge']:+.2f} ps, other type {direct['other_type']:+.2f} ps: {verdict.status}, "
          f"{verdict.reason}{'; ' + note if note else ''}: {outcome.upper()}", flush=True)
    return outcome


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--csv", default="build/report/policy-shifts.csv", help="CSV of fsig report shifts")
    parser.add_argument("--cells", default="cells.toml",
                        help="the twin table, for the corner, the models and the Monte Carlo seeds")
    parser.add_argument("--cell-lib", default="build/cells/{lib}/{policy}/{cell}.{corner}.lib",
                        help="the Liberty of each cell, with {lib}, {policy}, {cell} and {corner}")
    parser.add_argument("--netlist", default="build/netlists/{lib}/{policy}/{cell}.spice",
                        help="the netlist of each cell, with {lib}, {policy} and {cell}")
    parser.add_argument("--models", help="model file that every deck loads in place of the kit's models of "
                                         "cells.toml, which must be the one that the product decks load")
    parser.add_argument("--deck", default=str(SOURCE / "decks/direct_arc.sp"), help="deck template")
    parser.add_argument("--sigma-deck", default=str(SOURCE / "decks/shift_mc.sp"),
                        help="deck template of the sigma point")
    parser.add_argument("--run-root", default="build/run/check-shift", help="folder of the run folders")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--pending", default="signoff/pending", help="the list of open items")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 64:
        parser.error("--jobs must be from 1 to 64")

    # Choose for each library and pair the worst delay point that best tells a factor of 2 and a swapped edge,
    # and one sigma point for the whole report that best tells those and early taken for late
    try:
        if arguments.models is not None:
            if not Path(arguments.models).is_file():
                raise CheckError(f"the models {arguments.models} do not exist")
            arguments.models = str(Path(arguments.models).resolve())
        template = Path(arguments.deck).read_text()
        figures = read_shift_csv(arguments.csv)
        candidates = candidate_rows(figures)
        listed = pending_rows(arguments.pending)
        points = {key: choose_point([(row, other_edge_shift(row, arguments)) for row in rows])[0]
                  for key, rows in candidates.items()}
        sigma_rows = sigma_candidate_rows(figures)
        sigma_point = None
        if sigma_rows:
            sigma_template = Path(arguments.sigma_deck).read_text()
            sigma_point = choose_sigma_point([(row,) + sigma_alternatives(row, arguments) for row in sigma_rows])
        elif any(row["kind"] == "sigma" for row in figures):
            raise CheckError(f"{arguments.csv} has sigma figures but no worst sigma point of a delay table")
    except (CheckError, OSError) as error:
        print(f"check-shift: {error}", file=sys.stderr)
        return 1

    # Simulate each point and settle it against its pending row
    outcomes = {"pass": 0, "listed": 0, "fail": 0}
    for (library, corner, first, second), row in sorted(points.items()):
        where = (f"{library} {first}:{second} {row['cell']} {arc_text(row)} {row['quantity']} at "
                 f"{row['slew_ns']:g} ns, {row['load_pf']:g} pF")
        print(f"check-shift: {where}: simulating", flush=True)
        key = pending_key(library, first, second)
        try:
            direct = direct_shifts(Point(library, corner, first, second, row), arguments, template)
        except (CheckError, OSError) as error:
            print(f"check-shift: {where}: FAIL: {error}", flush=True)
            outcomes["fail"] += 1
            continue
        verdict = judge(row["shift"], direct["direct"], direct["other_edge"])
        outcome, note = settle(verdict, key in listed)
        outcomes[outcome] += 1
        print(f"check-shift: {where}: report {row['shift']:+.2f} ps ({row['first_value']:.2f} against "
              f"{row['second_value']:.2f}), direct {direct['direct']:+.2f} ps ({direct['first']:.2f} against "
              f"{direct['second']:.2f}), other edge {direct['other_edge']:+.2f} ps: {verdict.status}, "
              f"{verdict.reason}{'; ' + note if note else ''}: {outcome.upper()}", flush=True)

    # Simulate the sigma point, when the report has sigma
    known = {pending_key(library, first, second) for library, _, first, second in points}
    if sigma_point is None:
        print("check-shift: the report has no sigma figure, so no sigma point is simulated", flush=True)
    else:
        outcomes[settle_sigma_point(sigma_point, arguments, sigma_template, listed)] += 1
        row = sigma_point[0]
        known.add(sigma_pending_key(row["library"], row["first"], row["second"]))

    # Refuse a pending row of this check that names no point
    for key in sorted(listed - known):
        print(f"check-shift: the pending row {key} names no point of the report: FAIL", flush=True)
        outcomes["fail"] += 1
    total = len(points) + (sigma_point is not None)
    included = ", the sigma point included" if sigma_point else ""
    print(f"check-shift: {outcomes['pass']} of {total} points agree{included}, {outcomes['listed']} listed in "
          f"signoff/pending, {outcomes['fail']} failed", flush=True)
    return 1 if outcomes["fail"] else 0


if __name__ == "__main__":
    sys.exit(main())
