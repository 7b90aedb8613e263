#!/usr/bin/env python3
"""Direct Monte Carlo check of sigma entries"""
import argparse
import concurrent.futures
import csv
import hashlib
import io
import math
import os
import queue
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(SOURCE / "scripts"))
from check_shift import (ERROR_MARKERS, CellLiberty, CheckError, header_number, number_list,  # noqa: E402
                         parse_function, parse_liberty, ramp_time, read_toml, spice, subckt_ports,
                         sample_moments, sigma_about, montecarlo_values, fill_deck,
                         tolerance, TOLERANCE_PS, TOLERANCE_SHARE)

# Every checked early and late sigma must lie within 1 ps of the direct run. Each library also needs one
# direct sigma above 3 ps, because a written sigma that collapsed to zero passes wherever the direct one is small.
BOUND_PS = 1.0
VISIBLE_PS = 3.0

# Hold the direct nominal run to the written nominal value at the bound of every direct run (the shift check's
# tolerance). The sigmas are measured from the written value, which is where a reader applies them, so a nominal
# that disagrees must fail on its own and not shift both sigma errors by a third of the disagreement.

SETTLE_SHARE = 0.01
START = 50e-12
SETTLE_BASE = 100e-12
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
MEASURES = ("delay1", "slew1", "delay2", "slew2", "level1", "level2")
SUPPLIES = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
CACHE_MAGIC = "direct-mc-cache 1\n"
RESULT_LINE = re.compile(r"^direct (p\d+) (\w+) (\S+)$")
SEED_OPTION = re.compile(r"^\s*\.options?\b.*\bseed\b", re.I)
SEED_LINE = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)\s*$", re.I)
COLUMNS = ["run", "library", "policy", "corner", "cell", "related_pin", "timing_sense", "when", "table", "point",
           "slew_ns", "load_pf", "written_early_ps", "direct_early_ps", "written_late_ps", "direct_late_ps",
           "sigma_error_ps", "sigma_result", "written_nominal_ps", "direct_nominal_ps", "nominal_error_ps",
           "nominal_bound_ps", "nominal_result", "result", "samples", "mean_ps", "std_ps", "skewness", "note"]
SAMPLE_COLUMNS = ["library", "policy", "corner", "cell", "related_pin", "timing_sense", "when", "table", "point",
                  "seed", "value_ps"]


# Twin table

@dataclass
class Corner:
    name: str
    section: str
    mismatch: str
    vdd: float
    temp: float
    models: str


def read_montecarlo(table, path):
    """First seed and sample count of [montecarlo]"""
    section = table.get("montecarlo")
    if not isinstance(section, dict):
        raise CheckError(f"{path} has no [montecarlo] table")
    return montecarlo_values(section, path)


def read_corner(table, path, name, models=None):
    corners = [entry for entry in table.get("corner", []) if entry.get("name") == name]
    if len(corners) != 1:
        raise CheckError(f"{path} holds {len(corners)} [[corner]] entries named {name}")
    entry = corners[0]
    models = os.path.expandvars(models or str(table.get("kit", {}).get("models", "")))
    if not models or "$" in models or not Path(models).is_file():
        raise CheckError(f"the kit's models {models or '(none in [kit])'} cannot be found; is PDK_ROOT set?")
    try:
        corner = Corner(name, str(entry["section"]), str(entry["mismatch"]), float(entry["vdd"]),
                        float(entry["temp"]), str(Path(models).resolve()))
    except (KeyError, TypeError, ValueError):
        raise CheckError(f"{path}: corner {name} needs section, mismatch, vdd and temp") from None
    if not corner.vdd > 0:
        raise CheckError(f"{path}: corner {name} has no positive vdd")
    return corner


# Entries

@dataclass
class GroupEntry:
    related: str
    sense: str
    when: object
    states: list

    @property
    def label(self):
        return f"{self.related} {self.sense}" + (f" when {self.when}" if self.when is not None else "")


@dataclass
class CellSet:
    library: str
    policy: str
    corner: str
    cell: str
    groups: list

    @property
    def name(self):
        return f"{self.library}/{self.policy}/{self.corner}/{self.cell}"

    @property
    def liberty_key(self):
        return (self.library, self.policy, self.corner)


def name_list(value, what, where):
    if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
        raise CheckError(f"{where}: {what} must be a list of names")
    return value


def read_group(table, where):
    unknown = set(table) - {"related_pin", "timing_sense", "when", "states"}
    if unknown:
        raise CheckError(f"{where}: unknown key {sorted(unknown)[0]}")
    related, sense, when = table.get("related_pin"), table.get("timing_sense"), table.get("when")
    if not isinstance(related, str) or not related:
        raise CheckError(f"{where}: related_pin is missing")
    if sense not in ("positive_unate", "negative_unate"):
        raise CheckError(f"{where}: timing_sense must be positive_unate or negative_unate, not {sense!r}")
    if when is not None and (not isinstance(when, str) or not when):
        raise CheckError(f"{where}: when must be a function")
    states = table.get("states")
    if not isinstance(states, list) or not states:
        raise CheckError(f"{where}: states must list at least one side state")
    read = []
    for state in states:
        if not isinstance(state, dict) or any(type(level) is not int or level not in (0, 1)
                                               for level in state.values()):
            raise CheckError(f"{where}: a side state must give each other input 0 or 1, not {state!r}")
        side = {pin: bool(level) for pin, level in state.items()}
        if side in read:
            raise CheckError(f"{where}: the side state {state} is listed twice")
        read.append(side)
    return GroupEntry(related, sense, when, read)


def read_entries(path):
    """Points and cell sets of an entries file"""
    table = read_toml(path)
    unknown = set(table) - {"points", "cell"}
    if unknown:
        raise CheckError(f"{path}: unknown key {sorted(unknown)[0]}")
    points = table.get("points")
    if (not isinstance(points, list) or not points or
            not all(isinstance(point, list) and len(point) == 2 and
                    all(type(index) is int and index >= 0 for index in point) for point in points)):
        raise CheckError(f"{path}: points must list [slew index, load index] pairs")
    if len({tuple(point) for point in points}) != len(points):
        raise CheckError(f"{path}: a point is listed twice")
    cells = table.get("cell")
    if not isinstance(cells, list) or not cells:
        raise CheckError(f"{path} lists no [[cell]]")

    # Expand each cell over its libraries, policies and corners
    sets = []
    for number, entry in enumerate(cells, start=1):
        where = f"{path}: cell {number}"
        unknown = set(entry) - {"cell", "libraries", "policies", "corners", "group"}
        if unknown:
            raise CheckError(f"{where}: unknown key {sorted(unknown)[0]}")
        cell = entry.get("cell")
        if not isinstance(cell, str) or not re.fullmatch(r"[A-Za-z0-9_]+", cell):
            raise CheckError(f"{where}: cell must be a cell name without its library prefix")
        groups = entry.get("group")
        if not isinstance(groups, list) or not groups:
            raise CheckError(f"{where}: {cell} lists no [[cell.group]]")
        groups = [read_group(group, f"{where} group {index}") for index, group in enumerate(groups, start=1)]
        if len({(group.related, group.sense, group.when) for group in groups}) != len(groups):
            raise CheckError(f"{where}: {cell} lists a group twice")
        for library in name_list(entry.get("libraries"), "libraries", where):
            for policy in name_list(entry.get("policies"), "policies", where):
                for corner in name_list(entry.get("corners"), "corners", where):
                    sets.append(CellSet(library, policy, corner, f"sky130_fd_sc_{library}__{cell}", groups))
    names = [cell_set.name for cell_set in sets]
    for name in names:
        if names.count(name) > 1:
            raise CheckError(f"{path}: {name} is listed twice")
    return [tuple(point) for point in points], sets


# Liberty

@dataclass
class Library:
    path: Path
    group: dict
    cell_liberty: CellLiberty
    templates: dict


@dataclass
class Table:
    slews: list
    loads: list
    values: list


def read_library(path):
    """A written library with its thresholds, derate, driver waveform and table templates"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    library = parse_liberty(path.read_text(), path)
    attributes = library["attributes"]
    if attributes.get("time_unit") != "1ns" or attributes.get("capacitive_load_unit") != ["1", "pf"]:
        raise CheckError(f"{path} is not in ns and pF")
    levels = {name: header_number(library, name, path) / 100 for name in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")}
    for edge in ("rise", "fall"):
        if not 0 < levels[f"slew_lower_threshold_pct_{edge}"] < levels[f"slew_upper_threshold_pct_{edge}"] < 1:
            raise CheckError(f"{path}: the slew thresholds of {edge} are out of order")
    waveforms = [group for group in library["groups"] if group["type"] == "normalized_driver_waveform"]
    if len(waveforms) != 1:
        raise CheckError(f"{path} holds {len(waveforms)} normalized_driver_waveform groups, not one")
    templates = {group["args"][0]: group for group in library["groups"]
                 if group["type"] == "lu_table_template" and group["args"]}
    cell_liberty = CellLiberty([], "", "", levels, header_number(library, "slew_derate_from_library", path),
                               waveforms[0])
    return Library(path, library, cell_liberty, templates)


def read_table(group, library, where):
    """A delay or sigma table on the slew and load axes of its template, with its own index values"""
    where = f"{where} {group['type']}"
    if len(group["args"]) != 1 or group["args"][0] not in library.templates:
        raise CheckError(f"{where} names no lu_table_template of the library")
    template = library.templates[group["args"][0]]["attributes"]
    if template.get("variable_1") != SLEW_VARIABLE or template.get("variable_2") != LOAD_VARIABLE:
        raise CheckError(f"{where}: template {group['args'][0]} is not on {SLEW_VARIABLE} and {LOAD_VARIABLE}")
    attributes = group["attributes"]
    for name in ("index_1", "index_2", "values"):
        if not isinstance(attributes.get(name), list) or not attributes[name]:
            raise CheckError(f"{where} has no {name}")
    slews = number_list(attributes["index_1"][0], library.path)
    loads = number_list(attributes["index_2"][0], library.path)
    values = [number_list(row, library.path) for row in attributes["values"]]
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise CheckError(f"{where}: values are not {len(slews)} rows of {len(loads)}")
    if not all(math.isfinite(value) for row in values for value in row + slews + loads):
        raise CheckError(f"{where} holds a value that is not finite")
    return Table(slews, loads, values)


def axis_position(axis, value, what, where):
    for index, entry in enumerate(axis):
        if abs(entry - value) <= 1e-6 * max(abs(value), 1e-12):
            return index
    raise CheckError(f"{where}: the sigma tables' {what} {value:g} is not on this table's axis")


def find_cell(library, cell):
    cells = [group for group in library.group["groups"] if group["type"] == "cell" and group["args"] == [cell]]
    if len(cells) != 1:
        raise CheckError(f"{library.path} holds {len(cells)} cells named {cell}")
    return cells[0]


def find_timing(cell_group, group, where):
    """The one timing group of the entry, by related_pin, timing_sense and when"""
    found = []
    for pin in cell_group["groups"]:
        if pin["type"] != "pin":
            continue
        for timing in pin["groups"]:
            attributes = timing["attributes"]
            if (timing["type"] == "timing" and attributes.get("related_pin") == group.related and
                    attributes.get("timing_sense") == group.sense and attributes.get("when") == group.when):
                found.append((pin, timing))
    if len(found) != 1:
        raise CheckError(f"{where}: {len(found)} timing groups of {group.label}, not one")
    return found[0]


def sigma_tables(timing, quantity, library, where):
    """Early and late sigma tables of one quantity, which must share their index values"""
    tables = {}
    for group in timing["groups"]:
        if group["type"] != f"ocv_sigma_{quantity}":
            continue
        kind = group["attributes"].get("sigma_type")
        if kind not in ("early", "late"):
            raise CheckError(f"{where} ocv_sigma_{quantity}: sigma_type {kind!r} is neither early nor late")
        if kind in tables:
            raise CheckError(f"{where}: two {kind} ocv_sigma_{quantity} tables")
        tables[kind] = read_table(group, library, f"{where} {kind}")
    for kind in ("early", "late"):
        if kind not in tables:
            raise CheckError(f"{where} has no {kind} ocv_sigma_{quantity} table")
    if tables["early"].slews != tables["late"].slews or tables["early"].loads != tables["late"].loads:
        raise CheckError(f"{where}: the early and late ocv_sigma_{quantity} tables have different index values")
    return tables


def nominal_table(timing, quantity, library, where):
    tables = [group for group in timing["groups"] if group["type"] == quantity]
    if len(tables) != 1:
        raise CheckError(f"{where}: {len(tables)} {quantity} tables, not one")
    return read_table(tables[0], library, where)


def check_state(group, side, inputs, function, when, where):
    """Refuse a side state that leaves an input open, or in which the output does not follow the group"""
    others = sorted(pin for pin in inputs if pin != group.related)
    if group.related not in inputs:
        raise CheckError(f"{where}: related pin {group.related} is no input ({', '.join(inputs)})")
    if sorted(side) != others:
        raise CheckError(f"{where}: side state {side} must set exactly {', '.join(others) or 'no pin'}")
    try:
        low = function({**side, group.related: False})
        high = function({**side, group.related: True})
        selected = when(side) if when is not None else True
    except KeyError as error:
        raise CheckError(f"{where}: the function or when uses {error.args[0]}, which the state does not set") \
            from None
    if low == high or high != (group.sense == "positive_unate"):
        raise CheckError(f"{where}: with side state {side} the output does not follow {group.related} as "
                         f"{group.sense}")
    if not selected:
        raise CheckError(f"{where}: side state {side} does not meet when {group.when}")


# Plan of one cell set

@dataclass
class Transient:
    label: str
    related: str
    sense: str
    side: dict
    slew: float          # ns
    load: float          # pF
    time_constant: float  # s, from the written nominal transitions


@dataclass
class Entry:
    cell_set: CellSet
    group: GroupEntry
    quantity: str
    point: tuple
    slew: float
    load: float
    written_early: float
    written_late: float
    written_nominal: float
    labels: list
    sense: str
    samples: list = field(default_factory=list)
    nominal: float = math.nan
    mean: float = math.nan
    std: float = math.nan
    skewness: float = math.nan
    direct_early: float = math.nan
    direct_late: float = math.nan
    error: float = math.nan
    sigma_result: str = ""
    nominal_error: float = math.nan
    nominal_bound: float = math.nan
    nominal_result: str = ""
    result: str = ""
    note: str = ""

    @property
    def table(self):
        return f"ocv_sigma_{self.quantity}"

    @property
    def name(self):
        cell_set = self.cell_set
        return (f"{cell_set.library} {cell_set.policy} {cell_set.corner} {cell_set.cell} {self.group.label} "
                f"{self.table} [{self.point[0]},{self.point[1]}]")


@dataclass
class Plan:
    cell_set: CellSet
    library: Library
    corner: Corner
    netlist: Path
    ports: list
    inputs: list
    output: str
    transients: list
    entries: list


def time_constant(library, rise, fall):
    """Slowest RC time constant (s) that the written rise and fall transitions (ns) of a point give"""
    levels, derate = library.cell_liberty.levels, library.cell_liberty.derate
    rise_span = math.log((1 - levels["slew_lower_threshold_pct_rise"]) / (1 - levels["slew_upper_threshold_pct_rise"]))
    fall_span = math.log(levels["slew_upper_threshold_pct_fall"] / levels["slew_lower_threshold_pct_fall"])
    return max(rise * derate / rise_span, fall * derate / fall_span) * 1e-9


def plan_cell(cell_set, library, corner, netlist, points):
    """Entries and transients of one cell set, every table and index checked"""
    where = f"{library.path}: {cell_set.cell}"
    cell_group = find_cell(library, cell_set.cell)
    pins = [group for group in cell_group["groups"] if group["type"] == "pin" and group["args"]]
    inputs = [pin["args"][0] for pin in pins if pin["attributes"].get("direction") == "input"]
    ports = subckt_ports(netlist, cell_set.cell)
    transients = {}
    entries = []
    output = None

    for group in cell_set.groups:
        group_where = f"{where} {group.label}"
        pin, timing = find_timing(cell_group, group, where)
        if pin["attributes"].get("direction") != "output" or "function" not in pin["attributes"]:
            raise CheckError(f"{group_where}: pin {pin['args'][0]} is no output with a function")
        if output not in (None, pin["args"][0]):
            raise CheckError(f"{where}: the groups lie on two outputs, {output} and {pin['args'][0]}")
        output = pin["args"][0]
        function = parse_function(pin["attributes"]["function"])
        when = parse_function(group.when) if group.when is not None else None
        for side in group.states:
            check_state(group, side, inputs, function, when, group_where)

        # Read the nominal tables, which give d0 of the report and the hold of each point
        nominal = {quantity: nominal_table(timing, quantity, library, group_where) for quantity in QUANTITIES}
        for quantity in QUANTITIES:
            sigma = sigma_tables(timing, quantity, library, group_where)
            for point in points:
                slew_index, load_index = point
                early, late = sigma["early"], sigma["late"]
                if slew_index >= len(early.slews) or load_index >= len(early.loads):
                    raise CheckError(f"{group_where}: point [{slew_index},{load_index}] lies outside the "
                                     f"{len(early.slews)} by {len(early.loads)} ocv_sigma_{quantity} tables")
                slew, load = early.slews[slew_index], early.loads[load_index]
                if not slew > 0 or not load >= 0:
                    raise CheckError(f"{group_where}: ocv_sigma_{quantity} point [{slew_index},{load_index}] "
                                     f"has slew {slew:g} ns and load {load:g} pF")

                # Take the written nominal values at the point, which lies on the cell's own axes
                values = {}
                for name, table in nominal.items():
                    row = axis_position(table.slews, slew, "slew", f"{group_where} {name}")
                    column = axis_position(table.loads, load, "load", f"{group_where} {name}")
                    values[name] = table.values[row][column]
                constant = time_constant(library, values["rise_transition"], values["fall_transition"])

                labels = []
                for side in group.states:
                    key = (group.related, tuple(sorted(side.items())), slew, load)
                    if key not in transients:
                        transients[key] = Transient(f"p{len(transients)}", group.related, group.sense, side, slew,
                                                    load, constant)
                    transients[key].time_constant = max(transients[key].time_constant, constant)
                    labels.append(transients[key].label)
                entries.append(Entry(cell_set, group, quantity, point, slew, load,
                                     early.values[slew_index][load_index] * 1e3,
                                     late.values[slew_index][load_index] * 1e3, values[quantity] * 1e3, labels,
                                     group.sense))

    # Check the netlist ports against the pins
    for port in ports:
        if port not in SUPPLIES and port not in inputs and port != output:
            raise CheckError(f"{netlist}: port {port} is no supply and no pin of {cell_set.cell}")
    for pin in inputs + [output]:
        if pin not in ports:
            raise CheckError(f"{netlist}: pin {pin} of {cell_set.cell} is not a port")
    return Plan(cell_set, library, corner, Path(netlist), ports, inputs, output, list(transients.values()), entries)


# Seeds of the product decks

def read_seeds(folder, first, count):
    """Seeds of sample-0.sp to sample-(n-1).sp, which must be exactly first to first + n - 1, one per deck"""
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"the deck folder {folder} does not exist")
    names = {path.name for path in folder.iterdir() if path.name.startswith("sample-") and path.suffix == ".sp"}
    expected = {f"sample-{k}.sp" for k in range(count)}
    if names != expected:
        missing, extra = sorted(expected - names), sorted(names - expected)
        raise CheckError(f"{folder} holds {len(names)} sample decks, not the {count} of sample-0.sp to "
                         f"sample-{count - 1}.sp" + (f"; missing {', '.join(missing[:5])}" if missing else "") +
                         (f"; extra {', '.join(extra[:5])}" if extra else ""))

    seeds = []
    for k in range(count):
        path = folder / f"sample-{k}.sp"
        lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
                 if SEED_OPTION.match(line)]
        if len(lines) != 1:
            raise CheckError(f"{path} holds {len(lines)} .option lines with a seed, not one")
        number, line = lines[0]
        match = SEED_LINE.match(line)
        if not match:
            raise CheckError(f"{path}:{number}: {line.strip()!r} is no .option seed=N line")
        seeds.append(int(match.group(1)))

    # Refuse a repeated seed, then a seed set other than ours, then a seed in the wrong deck
    for k, seed in enumerate(seeds):
        if seeds.index(seed) != k:
            raise CheckError(f"{folder}: sample-{seeds.index(seed)}.sp and sample-{k}.sp both use seed {seed}")
    own = set(range(first, first + count))
    if set(seeds) != own:
        strange = sorted(set(seeds) - own)
        raise CheckError(f"{folder}: the decks use seeds {', '.join(map(str, strange[:5]))}, outside "
                         f"{first} to {first + count - 1} of cells.toml")
    for k, seed in enumerate(seeds):
        if seed != first + k:
            raise CheckError(f"{folder}/sample-{k}.sp uses seed {seed}, not {first + k}")
    return seeds


# Decks

@dataclass
class Deck:
    name: str
    plan: Plan
    seed: object
    text: str


def fingerprint_folder(folder):
    digest = hashlib.sha256()
    for path in sorted(path for path in Path(folder).rglob("*") if path.is_file()):
        digest.update(str(path.relative_to(folder)).encode() + b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()


def simulator_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CheckError("ngspice is not installed") from None
    match = re.search(r"ngspice-[^\s:]+", result.stdout + result.stderr)
    if not match:
        raise CheckError(f"ngspice --version gave no version (status {result.returncode})")
    return match.group(0)


def point_lines(transient, plan):
    """Control lines of one transient: input rise, then fall, at one slew and load"""
    liberty, vdd = plan.library.cell_liberty, plan.corner.vdd
    levels = liberty.levels
    path = plan.library.path
    rise = ramp_time(liberty, transient.slew, True, path) * 1e-9
    fall = ramp_time(liberty, transient.slew, False, path) * 1e-9
    hold = max(rise, fall) + SETTLE_BASE + 2 * math.log(1 / SETTLE_SHARE) * transient.time_constant
    edge2 = START + rise + hold
    settled = edge2 + fall + hold
    step = min(rise, fall) / 20
    positive = transient.sense == "positive_unate"
    first, second = ("rise", "fall") if positive else ("fall", "rise")

    def threshold(edge, name):
        return spice(levels[f"{name}_{edge}"] * vdd)

    def slew_pair(edge):
        lower, upper = threshold(edge, "slew_lower_threshold_pct"), threshold(edge, "slew_upper_threshold_pct")
        return (lower, upper) if edge == "rise" else (upper, lower)

    label, node, output = transient.label, transient.related.lower(), plan.output.lower()
    side = ", ".join(f"{pin}={int(level)}" for pin, level in sorted(transient.side.items())) or "none"
    lines = [f"* {label}: {transient.related} to {plan.output}, {transient.sense}, side {side}, "
             f"slew {transient.slew:g} ns, load {transient.load:g} pF"]
    for pin, level in sorted(transient.side.items()):
        volts = spice(vdd if level else 0.0)
        lines.append(f"alter @v{pin.lower()}[pulse] = [ {volts} {volts} 0 1p 1p 1 2 ]")
    lines += [
        f"alter @v{node}[pulse] = [ 0 {spice(vdd)} {spice(START)} {spice(rise)} {spice(fall)} {spice(hold)} 1 ]",
        f"alter cload = {spice(transient.load * 1e-12)}",
        f"tran {spice(step)} {spice(settled + 10e-12)} 0 {spice(step + 5e-12)}",
        f"meas tran delay1_{label} trig v({node}) val={threshold('rise', 'input_threshold_pct')} rise=1 "
        f"targ v({output}) val={threshold(first, 'output_threshold_pct')} {first}=1",
        f"meas tran slew1_{label} trig v({output}) val={slew_pair(first)[0]} {first}=1 "
        f"targ v({output}) val={slew_pair(first)[1]} {first}=1",
        f"meas tran delay2_{label} trig v({node}) val={threshold('fall', 'input_threshold_pct')} fall=1 "
        f"td={spice(edge2)} targ v({output}) val={threshold(second, 'output_threshold_pct')} {second}=1 "
        f"td={spice(edge2)}",
        f"meas tran slew2_{label} trig v({output}) val={slew_pair(second)[0]} {second}=1 td={spice(edge2)} "
        f"targ v({output}) val={slew_pair(second)[1]} {second}=1 td={spice(edge2)}",
        f"meas tran level1_{label} find v({output}) at={spice(edge2)}",
        f"meas tran level2_{label} find v({output}) at={spice(settled)}",
    ]
    lines += [f"echo direct {label} {name} $&{name}_{label}" for name in MEASURES]
    lines.append("destroy all")
    return lines


def render_deck(template, plan, seed, simulator, models_fingerprint):
    """Deck of one seed (None for the nominal run) holding every transient of the cell set"""
    corner, cell_set = plan.corner, plan.cell_set
    supplies = [f"v{port.lower()} {port.lower()} 0 {spice(corner.vdd if SUPPLIES[port] else 0.0)}"
                for port in plan.ports if port in SUPPLIES]
    inputs = [f"v{pin.lower()} {pin.lower()} 0 pulse(0 0 0 1p 1p 1 2)" for pin in plan.inputs]
    body = []
    for transient in plan.transients:
        body += point_lines(transient, plan) + [""]
    run = "nominal" if seed is None else f"seed {seed}"
    fields = {
        "TITLE": f"{cell_set.cell}, {cell_set.library} {cell_set.policy} {cell_set.corner}, {run}",
        "SIMULATOR": simulator,
        "MODEL_FINGERPRINT": models_fingerprint,
        "NETLIST_FINGERPRINT": hashlib.sha256(plan.netlist.read_bytes()).hexdigest(),
        "MODELS": corner.models,
        "SECTION": corner.section if seed is None else corner.mismatch,
        "SEED": "* nominal section, no seed" if seed is None else f".option seed={seed}",
        "TEMP": spice(corner.temp),
        "NETLIST": str(plan.netlist.resolve()),
        "PORTS": " ".join(port.lower() for port in plan.ports),
        "CELL": cell_set.cell,
        "SUPPLIES": "\n".join(supplies),
        "INPUTS": "\n".join(inputs),
        "OUTPUT": plan.output.lower(),
    }
    text = fill_deck(template, fields, "POINTS", body, "the deck template")
    name = f"{cell_set.library}-{cell_set.policy}-{cell_set.corner}-{cell_set.cell}-" + \
        ("nominal" if seed is None else f"seed{seed}")
    return Deck(name, plan, seed, text)


# Simulation

def read_results(text, labels, where):
    """Measurements of a log or cache entry, each exactly once; any ngspice error fails it"""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if any(marker in line for marker in ERROR_MARKERS):
            raise CheckError(f"{where}: ngspice line {number}: {line.strip()}")
        if not line.startswith("direct"):
            continue
        match = RESULT_LINE.match(line.rstrip())
        if not match:
            raise CheckError(f"{where}: line {number} is garbled: {line.strip()!r}")
        label, name, value = match.groups()
        if label not in labels or name not in MEASURES:
            raise CheckError(f"{where}: line {number} names no measurement of the deck: {line.strip()!r}")
        if (label, name) in values:
            raise CheckError(f"{where}: {name} of {label} is printed twice")
        try:
            values[(label, name)] = float(value)
        except ValueError:
            raise CheckError(f"{where}: {name} of {label} is {value!r}, not a number") from None
        if not math.isfinite(values[(label, name)]):
            raise CheckError(f"{where}: {name} of {label} is not finite")
    for label in labels:
        for name in MEASURES:
            if (label, name) not in values:
                raise CheckError(f"{where}: {name} of {label} is missing")
    return values


def check_levels(values, plan, where):
    """Refuse a transient whose output was not within 1% of its rail before the second edge and at the end"""
    vdd = plan.corner.vdd
    for transient in plan.transients:
        positive = transient.sense == "positive_unate"
        for name, rail in (("level1", vdd if positive else 0.0), ("level2", 0.0 if positive else vdd)):
            level = values[(transient.label, name)]
            if abs(level - rail) > SETTLE_SHARE * vdd:
                raise CheckError(f"{where}: {transient.label} (slew {transient.slew:g} ns, load {transient.load:g} "
                                 f"pF) has its output at {level:.4g} V, not within 1% of {rail:g} V, at {name}")
        for name in ("slew1", "slew2"):
            if not values[(transient.label, name)] > 0:
                raise CheckError(f"{where}: {name} of {transient.label} is not a positive time")


class Runner:
    """ngspice runs on a fixed number of worker folders, with measurements cached by the deck's SHA-256"""

    def __init__(self, run_root, jobs):
        self.cache = Path(run_root) / "cache"
        self.folders = queue.Queue()
        for index in range(jobs):
            self.folders.put(Path(run_root) / f"worker-{index}")

    def cache_path(self, key):
        return self.cache / key[:2] / f"{key}.txt"

    def cached(self, key, labels, where):
        path = self.cache_path(key)
        if not path.is_file():
            return None
        text = path.read_text()
        closing = f"end {key}\n"
        if not text.startswith(CACHE_MAGIC) or not text.endswith(closing):
            return None
        return read_results(text[len(CACHE_MAGIC):-len(closing)], labels, f"{where} (cache entry {path})")

    def store(self, key, lines):
        path = self.cache_path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_name(f"{path.name}.tmp.{os.getpid()}.{id(lines)}")
        temporary.write_text(CACHE_MAGIC + "".join(line + "\n" for line in lines) + f"end {key}\n")
        temporary.replace(path)

    def run(self, deck):
        """Measurements of a deck and whether they came from the cache"""
        labels = [transient.label for transient in deck.plan.transients]
        key = hashlib.sha256(deck.text.encode()).hexdigest()
        values = self.cached(key, labels, deck.name)
        if values is not None:
            check_levels(values, deck.plan, deck.name)
            return values, True

        # Run in a free worker folder, in the kit's compatibility mode and on one thread
        folder = self.folders.get()
        try:
            folder.mkdir(parents=True, exist_ok=True)
            deck_path, log_path = folder / f"{deck.name}.sp", folder / f"{deck.name}.log"
            log_path.unlink(missing_ok=True)
            deck_path.write_text(deck.text)
            environment = dict(os.environ, OMP_NUM_THREADS="1")
            try:
                with log_path.open("w") as log:
                    result = subprocess.run(["ngspice", "-n", "-D", "ngbehavior=hsa", "-b", deck_path.name],
                                            cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                            stderr=subprocess.STDOUT, env=environment)
            except FileNotFoundError:
                raise CheckError("ngspice is not installed") from None
        finally:
            self.folders.put(folder)
        where = f"{deck.name} (log {log_path})"
        if result.returncode != 0:
            raise CheckError(f"{where}: ngspice exited with status {result.returncode}")
        log = log_path.read_text(errors="replace")
        values = read_results(log, labels, where)
        check_levels(values, deck.plan, where)
        self.store(key, [line.rstrip() for line in log.splitlines() if line.startswith("direct")])
        return values, False


def run_decks(decks, runner, jobs):
    """Measurements of every deck by name; the first failure cancels the decks not yet started"""
    results = {}
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(runner.run, deck): deck for deck in decks}
        try:
            for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                deck = futures[future]
                values, hit = future.result()
                results[deck.name] = values
                print(f"direct-mc: {count}/{len(decks)} {deck.name} " +
                      ("from the cache" if hit else f"simulated, {time.monotonic() - started:.0f} s in"),
                      flush=True)
        except BaseException:
            for waiting in futures:
                waiting.cancel()
            raise
    return results


# Statistics

# The shift check's sigma point uses the same moments and lognormal quantiles
moments = sample_moments
sigma_pair = sigma_about


def quantity_value(values, label, sense, quantity, derate):
    """One table quantity of a transient, in ps"""
    positive = sense == "positive_unate"
    rises = quantity in ("cell_rise", "rise_transition")
    edge = "1" if rises == positive else "2"
    if quantity.startswith("cell_"):
        return values[(label, f"delay{edge}")] * 1e12
    return values[(label, f"slew{edge}")] * 1e12 / derate


def slowest(values, entry, derate):
    """The entry's value in one run: the largest of its side states"""
    return max(quantity_value(values, label, entry.sense, entry.quantity, derate) for label in entry.labels)


def judge(entry):
    """Set the sigma error (the larger of early and late by size), the nominal error and their results. A figure
    that is not a number fails."""
    early_error = entry.written_early - entry.direct_early
    late_error = entry.written_late - entry.direct_late
    entry.error = early_error if abs(early_error) >= abs(late_error) else late_error
    entry.sigma_result = "pass" if abs(early_error) <= BOUND_PS and abs(late_error) <= BOUND_PS else "FAIL"
    entry.nominal_error = entry.written_nominal - entry.nominal
    entry.nominal_bound = tolerance(entry.nominal)
    entry.nominal_result = "pass" if abs(entry.nominal_error) <= entry.nominal_bound else "FAIL"
    entry.result = "pass" if entry.sigma_result == entry.nominal_result == "pass" else "FAIL"
    return entry.result == "pass"


def evaluate(entry, samples, nominal):
    """Judge an entry from its samples and its direct nominal, with both sigmas measured from the written
    nominal value"""
    entry.samples, entry.nominal = samples, nominal
    try:
        entry.mean, entry.std, entry.skewness = moments(samples)
        entry.direct_early, entry.direct_late = sigma_pair(entry.mean, entry.std, entry.skewness,
                                                           entry.written_nominal)
    except CheckError as error:
        entry.note = str(error)
    return judge(entry)


def worst_entry(entries):
    """The judged entry of largest sigma error by size, the first on a tie"""
    worst = None
    for entry in entries:
        if math.isfinite(entry.error) and (worst is None or abs(entry.error) > abs(worst.error)):
            worst = entry
    return worst


def worst_nominal(entries):
    """The judged entry whose nominal error takes the largest share of its bound, the first on a tie"""
    worst = None
    for entry in entries:
        share = abs(entry.nominal_error) / entry.nominal_bound
        if math.isfinite(share) and (worst is None or share > abs(worst.nominal_error) / worst.nominal_bound):
            worst = entry
    return worst


def hidden_libraries(entries):
    """Libraries none of whose entries has a direct sigma above the visible limit"""
    largest = {}
    for entry in entries:
        key = entry.cell_set.liberty_key
        direct = max(entry.direct_early, entry.direct_late)
        largest[key] = max(largest.get(key, -math.inf), direct if math.isfinite(direct) else -math.inf)
    return [key for key, value in largest.items() if not value > VISIBLE_PS]


# Reports

def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp.{os.getpid()}")
    temporary.write_text(text)
    temporary.replace(path)


def number(value, digits=3):
    return f"{value:.{digits}f}" if math.isfinite(value) else ""


def csv_text(entries, label):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    for entry in entries:
        cell_set = entry.cell_set
        writer.writerow([label, cell_set.library, cell_set.policy, cell_set.corner, cell_set.cell, entry.group.related,
                         entry.group.sense, entry.group.when or "", entry.table, f"{entry.point[0]} {entry.point[1]}",
                         f"{entry.slew:g}", f"{entry.load:g}", number(entry.written_early),
                         number(entry.direct_early), number(entry.written_late), number(entry.direct_late),
                         number(entry.error), entry.sigma_result, number(entry.written_nominal),
                         number(entry.nominal), number(entry.nominal_error), number(entry.nominal_bound),
                         entry.nominal_result, entry.result, len(entry.samples), number(entry.mean),
                         number(entry.std), number(entry.skewness, 4), entry.note])
    return stream.getvalue()


def samples_text(entries, seeds):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(SAMPLE_COLUMNS)
    for entry in entries:
        cell_set = entry.cell_set
        head = [cell_set.library, cell_set.policy, cell_set.corner, cell_set.cell, entry.group.related,
                entry.group.sense, entry.group.when or "", entry.table, f"{entry.point[0]} {entry.point[1]}"]
        writer.writerow(head + ["nominal", number(entry.nominal, 4)])
        for seed, value in zip(seeds, entry.samples):
            writer.writerow(head + [seed, number(value, 4)])
    return stream.getvalue()


def markdown_text(entries, problems, label, first, count, passed):
    lines = ["# Direct Monte Carlo check of sigma entries", "",
             f"Run {label}. Each entry is simulated at seeds {first} to {first + count - 1} ({count} samples, from "
             f"cells.toml) and on the nominal section. Its written early and late sigma must lie within "
             f"{BOUND_PS:g} ps of the direct ones, which are measured from the written nominal value, and the "
             f"direct nominal run must lie within {TOLERANCE_SHARE:.0%} or {TOLERANCE_PS:g} ps of the written "
             f"value, whichever is larger. Every library needs one direct sigma above {VISIBLE_PS:g} ps.", ""]
    judged = [entry for entry in entries if entry.result]
    good = sum(entry.result == "pass" for entry in judged)
    sigma_good = sum(entry.sigma_result == "pass" for entry in judged)
    nominal_good = sum(entry.nominal_result == "pass" for entry in judged)
    lines.append(f"Result: {'PASS' if passed else 'FAIL'}, {good} of {len(entries)} entries pass, {sigma_good} with "
                 f"both sigmas within {BOUND_PS:g} ps and {nominal_good} with the nominal within its bound.")
    worst = worst_entry(judged)
    if worst is not None:
        lines += ["", f"Worst entry: {worst.name}, error {worst.error:+.3f} ps."]
    worst = worst_nominal(judged)
    if worst is not None:
        lines += ["", f"Worst nominal: {worst.name}, written {worst.written_nominal:.3f} ps, direct "
                      f"{worst.nominal:.3f} ps, error {worst.nominal_error:+.3f} ps of {worst.nominal_bound:.3f} ps."]
    if problems:
        lines += ["", "## Failures", ""] + [f"- {problem}" for problem in problems]
    if entries:
        lines += ["", "## Entries", "",
                  "| Library | Cell | Group | Table | Point | Slew (ns) | Load (pF) | Early written (ps) | "
                  "Early direct (ps) | Late written (ps) | Late direct (ps) | Sigma error (ps) | Sigma | "
                  "Nominal written (ps) | Nominal direct (ps) | Nominal error (ps) | Nominal | Result |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for entry in entries:
            cell_set = entry.cell_set
            lines.append(f"| {cell_set.library} {cell_set.policy} {cell_set.corner} | {cell_set.cell} | "
                         f"{entry.group.label} | {entry.table} | [{entry.point[0]},{entry.point[1]}] | "
                         f"{entry.slew:g} | {entry.load:g} | {number(entry.written_early)} | "
                         f"{number(entry.direct_early)} | {number(entry.written_late)} | "
                         f"{number(entry.direct_late)} | {number(entry.error)} | {entry.sigma_result or 'not run'} | "
                         f"{number(entry.written_nominal)} | {number(entry.nominal)} | {number(entry.nominal_error)} | "
                         f"{entry.nominal_result or 'not run'} | "
                         f"{entry.result or 'not run'}{' (' + entry.note + ')' if entry.note else ''} |")
    return "\n".join(lines) + "\n"


# Check

def expand(pattern, cell_set):
    try:
        return Path(pattern.format(library=cell_set.library, policy=cell_set.policy, corner=cell_set.corner,
                                   cell=cell_set.cell))
    except (KeyError, IndexError, ValueError):
        raise CheckError(f"the pattern {pattern} has a field other than {{library}}, {{policy}}, {{corner}} and "
                         f"{{cell}}") from None


def prepare(arguments):
    """Plans and decks of every cell set, after every input has been read and checked"""
    cells = read_toml(arguments.cells)
    first, count = read_montecarlo(cells, arguments.cells)
    points, sets = read_entries(arguments.entries)
    template = Path(arguments.deck).read_text()
    libraries, plans = {}, []
    for cell_set in sets:
        corner = read_corner(cells, arguments.cells, cell_set.corner, arguments.models)
        if cell_set.liberty_key not in libraries:
            libraries[cell_set.liberty_key] = read_library(expand(arguments.liberty, cell_set))
        plan = plan_cell(cell_set, libraries[cell_set.liberty_key], corner, expand(arguments.netlist, cell_set),
                         points)
        read_seeds(expand(arguments.decks, cell_set), first, count)
        print(f"direct-mc: {cell_set.name}: {len(plan.entries)} entries on {len(plan.transients)} transients, "
              f"product seeds {first} to {first + count - 1} read back", flush=True)
        plans.append(plan)

    # Render the nominal deck and one deck per seed of each cell set
    simulator = simulator_version()
    models = {}
    decks = []
    for plan in plans:
        folder = Path(plan.corner.models).parent
        if folder not in models:
            models[folder] = fingerprint_folder(folder)
        for seed in [None] + list(range(first, first + count)):
            decks.append(render_deck(template, plan, seed, simulator, models[folder]))
    return first, count, plans, decks


def collect(plans, results, first, count):
    """Judge every entry from the direct runs; returns the entries and whether all passed"""
    entries = []
    passed = True
    for plan in plans:
        cell_set = plan.cell_set
        prefix = f"{cell_set.library}-{cell_set.policy}-{cell_set.corner}-{cell_set.cell}-"
        derate = plan.library.cell_liberty.derate
        nominal = results[prefix + "nominal"]
        runs = [results[f"{prefix}seed{seed}"] for seed in range(first, first + count)]
        for entry in plan.entries:
            samples = [slowest(values, entry, derate) for values in runs]
            passed &= evaluate(entry, samples, slowest(nominal, entry, derate))
            entries.append(entry)
    return entries, passed


def check_seeds(arguments):
    """Read the seed of every product deck of every cell set, the first step of the full check"""
    try:
        first, count = read_montecarlo(read_toml(arguments.cells), arguments.cells)
        _, sets = read_entries(arguments.entries)
        for cell_set in sets:
            read_seeds(expand(arguments.decks, cell_set), first, count)
            print(f"direct-mc: {cell_set.name}: product seeds {first} to {first + count - 1} read back", flush=True)
    except (CheckError, OSError) as error:
        print(f"direct-mc: FAIL: {error}", file=sys.stderr)
        return 1
    print("direct-mc: seeds: PASS", flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--entries", default="flow/direct_mc.toml", help="the fixed list of checked entries")
    parser.add_argument("--cells", default="cells.toml", help="the twin table, for the seeds, corners and models")
    parser.add_argument("--liberty", default="build/merged/{library}/{policy}/sky130_fd_sc_{library}__{corner}.lib",
                        help="the written library, with {library}, {policy} and {corner}")
    parser.add_argument("--netlist", default="build/netlists/{library}/{policy}/{cell}.spice",
                        help="the netlist of each cell, with {library}, {policy} and {cell}")
    parser.add_argument("--decks", required=True,
                        help="the folder of the product's sample decks, with {library}, {policy}, {corner} and {cell}")
    parser.add_argument("--models", help="model file in place of the kit's models of cells.toml, which must be "
                                         "the one that the product decks load")
    parser.add_argument("--deck", default=str(SOURCE / "decks/direct_mc.sp"), help="deck template")
    parser.add_argument("--run-root", default="build/run/direct-mc", help="folder of the worker folders and cache")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--markdown", default="build/report/direct-mc.md", help="report to write")
    parser.add_argument("--csv", help="CSV of every entry to write")
    parser.add_argument("--samples-csv", help="CSV of every sample value to write")
    parser.add_argument("--run", default="local", help="label of this run in the report")
    parser.add_argument("--seeds-only", action="store_true",
                        help="read the seeds back from the product's decks, and run and write nothing")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= 64:
        parser.error("--jobs must be from 1 to 64")
    if arguments.seeds_only:
        return check_seeds(arguments)

    # Read every input, then simulate, then judge
    problems, entries = [], []
    first, count = 0, 0
    try:
        first, count, plans, decks = prepare(arguments)
        print(f"direct-mc: {len(decks)} decks on {arguments.jobs} workers", flush=True)
        results = run_decks(decks, Runner(arguments.run_root, arguments.jobs), arguments.jobs)
        entries, passed = collect(plans, results, first, count)
    except (CheckError, OSError) as error:
        problems.append(str(error))
        passed = False

    # Refuse an off sigma, an off nominal, a sample set that is all equal and a library without a visible sigma
    for entry in entries:
        if entry.note:
            problems.append(f"{entry.name}: {entry.note}")
        elif entry.sigma_result != "pass":
            problems.append(f"{entry.name}: sigma error {entry.error:+.3f} ps, more than {BOUND_PS:g} ps")
        if entry.nominal_result != "pass":
            problems.append(f"{entry.name}: nominal error {entry.nominal_error:+.3f} ps (written "
                            f"{entry.written_nominal:.3f} ps, direct {entry.nominal:.3f} ps), more than "
                            f"{entry.nominal_bound:.3f} ps")
    for library, policy, corner in hidden_libraries(entries):
        problems.append(f"{library} {policy} {corner}: no entry has a direct sigma above {VISIBLE_PS:g} ps, so a "
                        f"collapsed sigma would not show")
    passed = passed and not problems
    for entry in entries:
        print(f"direct-mc: {entry.name}: early {number(entry.written_early)} written, "
              f"{number(entry.direct_early)} direct; late {number(entry.written_late)} written, "
              f"{number(entry.direct_late)} direct: sigma {entry.sigma_result}; nominal "
              f"{number(entry.written_nominal)} written, {number(entry.nominal)} direct: nominal "
              f"{entry.nominal_result}", flush=True)

    # Write the reports
    try:
        write_atomic(arguments.markdown, markdown_text(entries, problems, arguments.run, first, count, passed))
        if arguments.csv:
            write_atomic(arguments.csv, csv_text(entries, arguments.run))
        if arguments.samples_csv:
            write_atomic(arguments.samples_csv, samples_text(entries, list(range(first, first + count))))
    except OSError as error:
        print(f"direct-mc: cannot write the report: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"direct-mc: FAIL: {problem}", file=sys.stderr)
    worst = worst_entry(entries)
    print(f"direct-mc: {sum(entry.result == 'pass' for entry in entries)} of {len(entries)} entries pass" +
          (f", worst sigma {worst.name} at {worst.error:+.3f} ps" if worst else "") +
          f": {'PASS' if passed else 'FAIL'}", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
