#!/usr/bin/env python3
"""Timed path check"""
import argparse
import bisect
import concurrent.futures
import csv
import io
import math
import os
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(SOURCE / "scripts"))
from check_shift import (CheckError, fill_template, header_number, number_list, parse_function,  # noqa: E402
                         ramp_time, read_corner, read_liberty_file, read_measurements, read_toml, spice)

# Bound on OpenSTA's arrival against ngspice, in percent of ngspice
BOUND_PERCENT = 10.0

# Time these paths where no --path is given
DEFAULT_PATHS = ("flow/timed_path.toml", "flow/one_stage_path.toml", "flow/inv_chain_path.toml",
                 "flow/nand_chain_path.toml", "flow/xnor_b_high_path.toml", "flow/xnor_b_low_path.toml")

# Hold each input level for 4 ns. The output level is measured before each edge and at the end, so a path
# that has not settled fails.
HOLD_NS = 4.0
INPUT_START_NS = 0.2

LIBRARY_NAME = re.compile(r"^sky130_fd_sc_([a-z]+)__([A-Za-z0-9_]+)\.lib$")
COLUMNS = ["path", "input_slew_ns", "library", "policy", "corner", "sta_rise_ns", "sta_fall_ns", "sigma_rise_ns",
           "sigma_fall_ns", "spice_rise_ns", "spice_fall_ns", "error_rise_percent", "error_fall_percent",
           "sdf_rise_ns", "sdf_fall_ns", "error_sdf_rise_percent", "error_sdf_fall_percent", "pocv_mean_rise_ns",
           "pocv_mean_fall_ns", "quantile_rise_ns", "quantile_fall_ns", "hand_sigma_rise_ns", "hand_sigma_fall_ns",
           "pocv_minus_sta_rise_ns", "pocv_minus_sta_fall_ns", "pocv_minus_sta_rise_percent",
           "pocv_minus_sta_fall_percent", "verdict", "reason"]
NO_LVF = "no LVF"
PARTIAL_LVF = "partial LVF"
# Judged arrivals: OpenSTA with the Liberty delays, then after it reads back the SDF that it wrote
JUDGED = ("rise", "fall", "sdf-rise", "sdf-fall")
MEASUREMENTS = ("delay_rise", "delay_fall", "level_start", "level_between", "level_end")
SECTIONS = ("rise", "fall", "sdf-rise", "sdf-fall")
PIN_LINE = re.compile(r"^\s*(?:-?\d+\.\d+\s+)*(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
ARRIVAL_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
# Lines of OpenSTA's report_annotated_delay, each kind of count with the name that its arcs are listed under
ARC_KINDS = {"cell arcs": "delay", "internal net arcs": "internal net",
             "net arcs from primary inputs": "primary input net", "net arcs to primary outputs": "primary output net"}
COUNT_LINE = re.compile(r"^(" + "|".join(ARC_KINDS) + r")\s+(\d+)\s+(\d+)\s+(\d+)$")
TOTAL_LINE = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)$")
ARC_LINE = re.compile(r"^ (" + "|".join(ARC_KINDS.values()) + r")\s+(\S+) -> (\S+)(?: (.*))?$")
ANNOTATION_HEADER = (re.compile(r"^\s+Not$"), re.compile(r"^Delay type\s+Total\s+Annotated\s+Annotated$"),
                     re.compile(r"^-+$"))
ISSUE = re.compile(r"warning|error", re.I)


# Path file

@dataclass
class Stage:
    cell: str
    input: str
    output: str
    ties: dict


@dataclass
class PathDefinition:
    design: str
    input_port: str
    output_port: str
    input_slews_ns: list
    load_ff: float
    segments_ohm: list
    nodes_ff: list
    stages: list
    branches: list = field(default_factory=list)
    branch_stages: list = field(default_factory=list)


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_stages(entries, where):
    """Stages of one [[stage]] list, each tie naming a supply"""
    if not isinstance(entries, list):
        raise CheckError(f"{where} is not a list of stages")
    stages = []
    for number, entry in enumerate(entries, start=1):
        try:
            stage = Stage(str(entry["cell"]), str(entry["input"]), str(entry["output"]), dict(entry["ties"]))
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"{where}: stage {number} needs cell, input, output and ties") from None
        for pin, level in stage.ties.items():
            if level not in ("VPWR", "VGND"):
                raise CheckError(f"{where}: stage {number} ties {pin} to {level!r}, not to VPWR or VGND")
        if stage.input in stage.ties or stage.output in stage.ties:
            raise CheckError(f"{where}: stage {number} ties its own input or output")
        stages.append(stage)
    if not stages:
        raise CheckError(f"{where} holds no stage")
    return stages


def read_path(path):
    path = Path(path)
    table = read_toml(path)
    names = {}
    for name in ("design", "input_port", "output_port"):
        value = table.get(name)
        if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", value):
            raise CheckError(f"{path}: {name} must be a plain identifier")
        names[name] = value
    slews = table.get("input_slews_ns")
    if not isinstance(slews, list) or not slews or not all(is_number(value) and value > 0 for value in slews):
        raise CheckError(f"{path}: input_slews_ns must be a list of positive numbers")
    if len(set(slews)) != len(slews):
        raise CheckError(f"{path}: input_slews_ns names one slew twice")
    load = table.get("load_ff")
    if not is_number(load) or load < 0:
        raise CheckError(f"{path}: load_ff must be zero or a positive number")

    # Read the wire of every stage output, where the path has one
    segments, nodes = [], []
    if "wire" in table:
        wire = table["wire"]
        segments = wire.get("segments_ohm") if isinstance(wire, dict) else None
        nodes = wire.get("nodes_ff") if isinstance(wire, dict) else None
        if not isinstance(segments, list) or not segments or not isinstance(nodes, list):
            raise CheckError(f"{path}: [wire] needs segments_ohm and nodes_ff lists")
        if len(nodes) != len(segments) + 1:
            raise CheckError(f"{path}: [wire] needs one node capacitance more than segments")
        if not all(is_number(value) and value > 0 for value in segments):
            raise CheckError(f"{path}: every segment resistance must be positive")
        if not all(is_number(value) and value >= 0 for value in nodes):
            raise CheckError(f"{path}: every node capacitance must be zero or positive")

    # Read the stages of the path and of every branch, with the stages whose output nets each branch hangs on
    if not table.get("stage"):
        raise CheckError(f"{path} holds no [[stage]]")
    stages = read_stages(table["stage"], str(path))
    branches, branch_stages = [], []
    for number, entry in enumerate(table.get("branch", []), start=1):
        if not isinstance(entry, dict) or "stage" not in entry:
            raise CheckError(f"{path}: branch {number} needs its [[branch.stage]] list")
        branches.append(read_stages(entry["stage"], f"{path}, branch {number}"))
        on_stages = entry.get("on_stages", [len(stages)])
        if (not isinstance(on_stages, list) or not on_stages
                or not all(isinstance(value, int) and not isinstance(value, bool) and 1 <= value <= len(stages)
                           for value in on_stages)
                or len(set(on_stages)) != len(on_stages)):
            raise CheckError(f"{path}: branch {number} needs on_stages to list stage numbers from 1 to "
                             f"{len(stages)}, each once")
        branch_stages.append(on_stages)
    if branches and segments:
        raise CheckError(f"{path}: a path with branches on its stage outputs can have no [wire]")
    return PathDefinition(names["design"], names["input_port"], names["output_port"],
                          [float(value) for value in slews], float(load), [float(value) for value in segments],
                          [float(value) for value in nodes], stages, branches, branch_stages)


# Library

@dataclass
class SigmaTable:
    index_1: list
    index_2: list
    values: list


@dataclass
class TimingGroup:
    pin: str
    related_pin: str
    sense: str
    when: str
    sigma: dict


@dataclass
class LibraryCell:
    inputs: list
    outputs: dict
    slews: list
    timings: list = field(default_factory=list)


@dataclass
class Library:
    path: Path
    name: str
    policy: str
    corner: str
    levels: dict
    derate: float
    waveform: dict
    cells: dict = field(default_factory=dict)
    lvf: bool = False

    def cell_name(self, cell):
        return f"sky130_fd_sc_{self.name}__{cell}"


def library_key(path):
    """Library, policy and corner from build/lib/LIB/POLICY/sky130_fd_sc_LIB__CORNER.lib"""
    path = Path(path)
    match = LIBRARY_NAME.match(path.name)
    if not match or len(path.parts) < 3 or path.parent.parent.name != match.group(1):
        raise CheckError(f"{path} is not named LIB/POLICY/sky130_fd_sc_LIB__CORNER.lib")
    return match.group(1), path.parent.name, match.group(2)


def read_library(path):
    name, policy, corner = library_key(path)
    path = Path(path)
    library = read_liberty_file(path)
    levels = {key: header_number(library, key, path) / 100 for key in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")}
    waveform = next((group for group in library["groups"] if group["type"] == "normalized_driver_waveform"), None)
    result = Library(path, name, policy, corner, levels, header_number(library, "slew_derate_from_library", path),
                     waveform)

    # Take each cell's pins, output functions, the slew axes of its tables and its sigma tables
    for group in library["groups"]:
        if group["type"] != "cell":
            continue
        pins = [pin for pin in group["groups"] if pin["type"] == "pin"]
        slews = []
        timings = []
        for pin in pins:
            for timing in (child for child in pin["groups"] if child["type"] == "timing"):
                for table in timing["groups"]:
                    if table["type"] in ("cell_rise", "cell_fall") and "index_1" in table["attributes"]:
                        slews += number_list(table["attributes"]["index_1"][0], path)
                timings.append(read_timing(pin["args"][0], timing, f"{path}:{timing['line']}"))
        result.cells[group["args"][0]] = LibraryCell(
            [pin["args"][0] for pin in pins if pin["attributes"].get("direction") == "input"],
            {pin["args"][0]: pin["attributes"].get("function") for pin in pins
             if pin["attributes"].get("direction") == "output"},
            slews, timings)
        result.lvf = result.lvf or any(timing.sigma for timing in timings)
    return result


def read_sigma_table(group, where):
    """Axes and rows of one sigma table, each row as long as index_2"""
    attributes = group["attributes"]
    for name in ("index_1", "index_2", "values"):
        if name not in attributes:
            raise CheckError(f"{where}: {group['type']} has no {name}")
    index_1 = number_list(attributes["index_1"][0], where)
    index_2 = number_list(attributes["index_2"][0], where)
    values = [number_list(row, where) for row in attributes["values"]]
    for axis in (index_1, index_2):
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise CheckError(f"{where}: the axis of {group['type']} does not rise")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise CheckError(f"{where}: {group['type']} holds {len(values)} rows for {len(index_1)} by {len(index_2)}")
    if not all(math.isfinite(value) for row in values for value in row + index_1 + index_2):
        raise CheckError(f"{where}: {group['type']} holds a value that is not finite")
    return SigmaTable(index_1, index_2, values)


def read_timing(pin, timing, where):
    """Related pin, sense, condition and the sigma tables of one timing group, keyed (KIND, early|late|std_dev)"""
    sigma = {}
    for table in timing["groups"]:
        kind = re.fullmatch(r"ocv_(sigma|std_dev)_(cell_rise|cell_fall|rise_transition|fall_transition)",
                            table["type"])
        if not kind:
            continue
        if kind.group(1) == "sigma":
            key = (kind.group(2), table["attributes"].get("sigma_type"))
            if key[1] not in ("early", "late"):
                raise CheckError(f"{where}: {table['type']} has sigma_type {key[1]!r}, not early or late")
        else:
            key = (kind.group(2), "std_dev")
        if key in sigma:
            raise CheckError(f"{where}: {table['type']} {key[1]} is given twice in one timing group")
        sigma[key] = read_sigma_table(table, f"{where}, {table['type']}")
    return TimingGroup(pin, timing["attributes"].get("related_pin", ""), timing["attributes"].get("timing_sense", ""),
                       timing["attributes"].get("when", ""), sigma)


def stage_sense(stage, library, label):
    """Sense of one stage with its ties, True where the output follows the input"""
    name = library.cell_name(stage.cell)
    cell = library.cells.get(name)
    if cell is None:
        raise CheckError(f"{library.path} has no cell {name}")
    if stage.input not in cell.inputs or set(stage.ties) - set(cell.inputs):
        raise CheckError(f"{label}: {name} has no input pin {stage.input} or a tied pin")
    if set(cell.inputs) != {stage.input, *stage.ties}:
        raise CheckError(f"{label}: every input of {name} but {stage.input} must be tied")
    function = cell.outputs.get(stage.output)
    if not function:
        raise CheckError(f"{label}: {name} has no output {stage.output} with a function")
    evaluate = parse_function(function)
    levels = {pin: level == "VPWR" for pin, level in stage.ties.items()}
    low, high = evaluate({**levels, stage.input: False}), evaluate({**levels, stage.input: True})
    if low == high:
        raise CheckError(f"{label}: the ties hold the output of {name} constant")
    return high


def stage_senses(path_definition, library):
    """Sense of each stage of the path, after checking the branch stages the same way"""
    for branch, stages in enumerate(path_definition.branches, start=1):
        for number, stage in enumerate(stages, start=1):
            stage_sense(stage, library, f"branch {branch} stage {number}")
    return [stage_sense(stage, library, f"stage {number}")
            for number, stage in enumerate(path_definition.stages, start=1)]


def expected_edges(senses, rising):
    """Edge of each stage output for one input edge"""
    edges = []
    for positive in senses:
        rising = rising if positive else not rising
        edges.append(rising)
    return edges


# Nets

@dataclass
class Wire:
    net: str
    driver: tuple
    receiver: tuple
    spef_nodes: list
    deck_nodes: list
    segments_ohm: list
    nodes_ff: list


def stage_nets(path_definition):
    """Input and output net of each stage"""
    count = len(path_definition.stages)
    outputs = [f"n{number}" for number in range(1, count)] + [path_definition.output_port]
    return [path_definition.input_port] + outputs[:-1], outputs


def wires(path_definition, library):
    """One RC wire on every stage output, ending at the next stage's input or at the output port, or none where
    the path has no [wire]"""
    outputs = stage_nets(path_definition)[1]
    stages = path_definition.stages
    result = []
    if not path_definition.segments_ohm:
        return result
    for index, stage in enumerate(stages):
        net = outputs[index]
        instance = f"stage{index + 1}"
        driver = (instance, stage.output, library.cell_name(stage.cell))
        if index + 1 < len(stages):
            following = stages[index + 1]
            receiver = (f"stage{index + 2}", following.input, library.cell_name(following.cell))
            far_spef = f"{receiver[0]}:{receiver[1]}"
        else:
            receiver = None
            far_spef = net
        inner = len(path_definition.segments_ohm) - 1
        spef_nodes = [f"{instance}:{stage.output}"] + [f"{net}:{k}" for k in range(1, inner + 1)] + [far_spef]
        deck_nodes = [f"{net}_drive"] + [f"{net}_{k}" for k in range(1, inner + 1)] + [net]
        result.append(Wire(net, driver, receiver, spef_nodes, deck_nodes, path_definition.segments_ohm,
                           path_definition.nodes_ff))
    return result


def branch_instances(path_definition):
    """Instance, stage, input net and output net of every branch stage. A copy of each branch starts on the output
    net of each path stage that it names (the last one where it names none), and the last stage of a branch drives
    nothing."""
    outputs = stage_nets(path_definition)[1]
    result = []
    pairs = zip(path_definition.branches, path_definition.branch_stages, strict=True)
    for branch, (stages, numbers) in enumerate(pairs, start=1):
        for at in numbers:
            net = outputs[at - 1]
            for number, stage in enumerate(stages, start=1):
                output = f"branch{branch}_s{at}_n{number}"
                result.append((f"branch{branch}_s{at}_{number}", stage, net, output))
                net = output
    return result


# Verilog and SPEF

def verilog_text(path_definition, library):
    inputs, outputs = stage_nets(path_definition)
    branches = branch_instances(path_definition)
    lines = [f"module {path_definition.design} ({path_definition.input_port}, {path_definition.output_port});",
             f"  input {path_definition.input_port};", f"  output {path_definition.output_port};"]
    nets = outputs[:-1] + [output for _, _, _, output in branches]
    if nets:
        lines.append(f"  wire {', '.join(nets)};")
    instances = [(f"stage{index + 1}", stage, inputs[index], outputs[index])
                 for index, stage in enumerate(path_definition.stages)] + branches
    for instance, stage, net_in, net_out in instances:
        connections = {stage.input: net_in, stage.output: net_out}
        connections.update({pin: "1'b1" if level == "VPWR" else "1'b0" for pin, level in stage.ties.items()})
        pins = ", ".join(f".{pin}({net})" for pin, net in sorted(connections.items()))
        lines.append(f"  {library.cell_name(stage.cell)} {instance} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def number(value):
    return f"{value:.6g}"


def spef_text(path_definition, library):
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{path_definition.design}"', '*DATE ""',
             '*VENDOR "fringe-sigma"', '*PROGRAM "scripts/timed_path.py"', '*VERSION "1"',
             '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
             "*PORTS", f"{path_definition.input_port} I", f"{path_definition.output_port} O", ""]
    for wire in wires(path_definition, library):
        lines += [f"*D_NET {wire.net} {number(sum(wire.nodes_ff))}", "*CONN",
                  f"*I {wire.driver[0]}:{wire.driver[1]} O *D {wire.driver[2]}"]
        if wire.receiver:
            lines.append(f"*I {wire.receiver[0]}:{wire.receiver[1]} I *D {wire.receiver[2]}")
        else:
            lines.append(f"*P {wire.net} O")
        lines.append("*CAP")
        entry = 0
        for node, capacitance in zip(wire.spef_nodes, wire.nodes_ff):
            if capacitance > 0:
                entry += 1
                lines.append(f"{entry} {node} {number(capacitance)}")
        lines.append("*RES")
        for index, resistance in enumerate(wire.segments_ohm):
            lines.append(f"{index + 1} {wire.spef_nodes[index]} {wire.spef_nodes[index + 1]} {number(resistance)}")
        lines += ["*END", ""]
    return "\n".join(lines)


# Deck

def read_netlist(path, cell):
    """Subcircuit text and port list of one cell netlist"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    text = path.read_text()
    subckts = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    if len(subckts) != 1 or len(subckts[0]) < 2 or subckts[0][1] != cell:
        raise CheckError(f"{path} must hold exactly the subcircuit {cell}")
    if not any(line.strip().lower().startswith(".ends") for line in text.splitlines()):
        raise CheckError(f"{path} has no .ends line")
    return text.rstrip() + "\n", subckts[0][2:]


def render_deck(template, path_definition, library, netlists, corner, senses, slew):
    """Deck of the whole path with a rising and a falling input edge of the given slew"""
    vdd = corner["vdd"]
    inputs, outputs = stage_nets(path_definition)
    path_wires = wires(path_definition, library)

    # Connect each stage and branch stage by port name, ties to the supply nodes
    drives = [wire.deck_nodes[0] for wire in path_wires] or outputs
    instances = [(f"stage{index + 1}", stage, inputs[index], drives[index])
                 for index, stage in enumerate(path_definition.stages)] + branch_instances(path_definition)
    stages = []
    for instance, stage, net_in, net_out in instances:
        name = library.cell_name(stage.cell)
        ports = netlists[name][1]
        connections = {"VPWR": "VPWR", "VPB": "VPB", "VGND": "VGND", "VNB": "VNB", stage.input: net_in,
                       stage.output: net_out}
        connections.update(stage.ties)
        for port in ports:
            if port not in connections:
                raise CheckError(f"the netlist of {name} has port {port}, which is no supply and no path pin")
        for pin in connections:
            if pin not in ports:
                raise CheckError(f"the netlist of {name} has no port {pin}")
        stages.append(f"x{instance} {' '.join(connections[port] for port in ports)} {name}")

    # Write each wire's segments and node capacitances
    elements = []
    for wire in path_wires:
        for index, resistance in enumerate(wire.segments_ohm):
            elements.append(f"r{wire.net}_{index + 1} {wire.deck_nodes[index]} {wire.deck_nodes[index + 1]} "
                            f"{spice(resistance)}")
        for index, capacitance in enumerate(wire.nodes_ff):
            if capacitance > 0:
                elements.append(f"c{wire.net}_{index} {wire.deck_nodes[index]} 0 {spice(capacitance * 1e-15)}")

    # Ramp up, hold, ramp down and hold
    rise_ramp = ramp_time(library, slew, True, library.path) * 1e-9
    fall_ramp = ramp_time(library, slew, False, library.path) * 1e-9
    rise_start = INPUT_START_NS * 1e-9
    fall_start = rise_start + rise_ramp + HOLD_NS * 1e-9
    stop = fall_start + fall_ramp + HOLD_NS * 1e-9
    ramp = " ".join(spice(value) for value in (0, 0, rise_start, 0, rise_start + rise_ramp, vdd, fall_start, vdd,
                                               fall_start + fall_ramp, 0))
    after_rise = expected_edges(senses, True)[-1]
    after_fall = expected_edges(senses, False)[-1]

    def mid(kind, rising):
        return spice(library.levels[f"{kind}_threshold_pct_{'rise' if rising else 'fall'}"] * vdd)

    used = []
    for _, stage, _, _ in instances:
        if library.cell_name(stage.cell) not in used:
            used.append(library.cell_name(stage.cell))
    load = path_definition.load_ff
    fields = {
        "TITLE": f"timed path {path_definition.design} at {slew:g} ns, {library.name} {library.policy} "
                 f"{library.corner}",
        "MODELS": corner["models"],
        "SECTION": corner["section"],
        "TEMP": spice(corner["temp"]),
        "NETLISTS": "\n".join(netlists[name][0] for name in used),
        "VDD": spice(vdd),
        "INPUT": path_definition.input_port,
        "RAMP": ramp,
        "STAGES": "\n".join(stages),
        "WIRES": "\n".join(elements) or "* none",
        "OUTPUT": path_definition.output_port,
        "LOAD": f"cload {path_definition.output_port} 0 {spice(load * 1e-15)}" if load > 0 else "* none",
        "STEP": spice(min(rise_ramp, fall_ramp) / 50),
        "STOP": spice(stop),
        "MAX_STEP": spice(min(rise_ramp / 10, fall_ramp / 10, 5e-12)),
        "INPUT_MID_RISE": mid("input", True),
        "INPUT_MID_FALL": mid("input", False),
        "OUTPUT_MID_AFTER_RISE": mid("output", after_rise),
        "OUTPUT_MID_AFTER_FALL": mid("output", after_fall),
        "OUTPUT_EDGE_AFTER_RISE": "rise" if after_rise else "fall",
        "OUTPUT_EDGE_AFTER_FALL": "rise" if after_fall else "fall",
        "RISE_START": spice(rise_start),
        "FALL_START": spice(fall_start),
        "END": spice(stop - 10e-12),
    }
    return fill_template(template, fields)


def parse_spice_log(log, vdd, output_follows, where):
    """Both path delays in ns, after the log's own checks and the output's levels"""
    values = read_measurements(log, where, MEASUREMENTS)
    for name in MEASUREMENTS:
        if name not in values:
            raise CheckError(f"{where}: no {name} in the ngspice log")

    # Check that the output sat at its rail before each edge and at the end
    low, high = (0.0, vdd) if output_follows else (vdd, 0.0)
    for name, level in (("level_start", low), ("level_between", high), ("level_end", low)):
        if abs(values[name] - level) > 0.02 * vdd:
            raise CheckError(f"{where}: the output is at {values[name]:.4g} V for {name}, not at {level:g} V")
    for name in ("delay_rise", "delay_fall"):
        if not values[name] > 0:
            raise CheckError(f"{where}: {name} is {values[name]:.4g} s, not positive")
    return {"rise": values["delay_rise"] * 1e9, "fall": values["delay_fall"] * 1e9}


def run_spice(folder, deck, vdd, output_follows):
    for stale in ("path.sp", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "path.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        # Run in the kit's compatibility mode, as fsig and signoff do
        result = subprocess.run(["ngspice", "-n", "-D", "ngbehavior=hsa", "-b", "path.sp"],
                                cwd=folder, capture_output=True, text=True,
                                env=environment)
    except FileNotFoundError:
        raise CheckError("ngspice is not installed") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with status {result.returncode} (log in {folder})")
    return parse_spice_log(log, vdd, output_follows, f"ngspice in {folder}")


# OpenSTA

def sections(log, where):
    """Text between the begin and end markers of each report, every marker exactly once"""
    found = {}
    current = None
    for line in log.splitlines():
        marker = re.fullmatch(r"timed-path: (begin|end) (\S+)", line.strip())
        if marker:
            kind, name = marker.groups()
            if kind == "begin":
                if current is not None or name in found:
                    raise CheckError(f"{where}: the report section {name} opens twice or inside another")
                current = name
                found[name] = []
            else:
                if current != name:
                    raise CheckError(f"{where}: the report section {name} closes without opening")
                current = None
        elif current is not None:
            found[current].append(line)
    if current is not None:
        raise CheckError(f"{where}: the report section {current} is not closed")
    return found


def parse_path_report(lines, path_definition, senses, rising, where):
    """Arrival at the output in ns, after checking the pins and edges along the path"""
    text = "\n".join(lines)
    if not re.search(rf"^Startpoint: {re.escape(path_definition.input_port)} \(input port\)", text, re.M):
        raise CheckError(f"{where}: the path does not start at input port {path_definition.input_port}")
    if not re.search(rf"^Endpoint: {re.escape(path_definition.output_port)} \(output port\)", text, re.M):
        raise CheckError(f"{where}: the path does not end at output port {path_definition.output_port}")

    # Expect every pin of the path, in order, with the edge that the stage senses give
    inputs, outputs = stage_nets(path_definition)
    edges = expected_edges(senses, rising)
    expected = [(path_definition.input_port, rising)]
    for index, stage in enumerate(path_definition.stages):
        before = rising if index == 0 else edges[index - 1]
        expected += [(f"stage{index + 1}/{stage.input}", before), (f"stage{index + 1}/{stage.output}", edges[index])]
    expected.append((path_definition.output_port, edges[-1]))
    pins = []
    arrivals = []
    for line in lines:
        match = PIN_LINE.match(line)
        if match:
            pins.append((match.group(3), match.group(2) == "^"))
        match = ARRIVAL_LINE.match(line)
        if match:
            arrivals.append(float(match.group(1)))
    if pins != expected:
        def show(items):
            return " ".join(f"{pin}{'^' if edge else 'v'}" for pin, edge in items)
        raise CheckError(f"{where}: the path runs {show(pins) or 'through no pin'}, not {show(expected)}")
    if len(arrivals) != 1:
        raise CheckError(f"{where}: {len(arrivals)} data arrival time lines, not one")
    if not arrivals[0] > 0:
        raise CheckError(f"{where}: the arrival {arrivals[0]} ns is not positive")
    return arrivals[0]


def path_arcs(path_definition):
    """Kind, from pin and to pin of every wire and cell arc along the path, as report_annotated_delay names them"""
    stages = path_definition.stages
    arcs = [("primary input net", path_definition.input_port, f"stage1/{stages[0].input}")]
    for index, stage in enumerate(stages):
        output = f"stage{index + 1}/{stage.output}"
        arcs.append(("delay", f"stage{index + 1}/{stage.input}", output))
        if index + 1 < len(stages):
            arcs.append(("internal net", output, f"stage{index + 2}/{stages[index + 1].input}"))
        else:
            arcs.append(("primary output net", output, path_definition.output_port))
    return arcs


def parse_annotation(lines, path_definition, where):
    """Check OpenSTA's counts of annotated arcs against its two lists, then that the SDF annotates every arc
    of the path"""
    counts, total, listed, headers = {}, None, {}, set()
    current = None
    for line in lines:
        text = line.rstrip()
        if not text:
            continue

        # Take the arc lists, each after its title
        if text in ("Annotated Arcs", "Unannotated Arcs"):
            if text in listed or total is None:
                raise CheckError(f"{where}: the list {text} stands twice or ahead of the counts")
            current = text
            listed[current] = []
            continue
        if current is not None:
            match = ARC_LINE.match(text)
            if not match:
                raise CheckError(f"{where}: the arc line {text.strip()!r} cannot be read")
            listed[current].append((match.group(1), match.group(2), match.group(3), (match.group(4) or "").strip()))
            continue

        # Take the counts and the total below them
        match = COUNT_LINE.match(text)
        if match:
            if match.group(1) in counts or total is not None:
                raise CheckError(f"{where}: the count of {match.group(1)} stands twice or below the total")
            counts[match.group(1)] = tuple(int(value) for value in match.group(2, 3, 4))
            continue
        match = TOTAL_LINE.match(text)
        if match:
            if total is not None:
                raise CheckError(f"{where}: the annotation report gives two totals")
            total = tuple(int(value) for value in match.groups())
            continue
        header = next((index for index, pattern in enumerate(ANNOTATION_HEADER) if pattern.match(text)), None)
        if header is None:
            raise CheckError(f"{where}: the annotation line {text.strip()!r} cannot be read")
        headers.add(header)

    # Check that the lists hold exactly what the counts give
    if headers != set(range(len(ANNOTATION_HEADER))) or total is None:
        raise CheckError(f"{where}: the annotation report has no header or no total")
    for kind in ARC_KINDS:
        if kind not in counts:
            raise CheckError(f"{where}: the annotation report gives no count of {kind}")
    for name in ("Annotated Arcs", "Unannotated Arcs"):
        if name not in listed:
            raise CheckError(f"{where}: the annotation report has no list {name}")
    for kind, (count, annotated, unannotated) in counts.items():
        if annotated + unannotated != count:
            raise CheckError(f"{where}: {annotated} annotated and {unannotated} unannotated {kind} do not make "
                             f"{count}")
        for name, expected in (("Annotated Arcs", annotated), ("Unannotated Arcs", unannotated)):
            found = sum(arc[0] == ARC_KINDS[kind] for arc in listed[name])
            if found != expected:
                raise CheckError(f"{where}: {name} lists {found} {kind}, not the {expected} of the counts")
    if total != tuple(sum(values[index] for values in counts.values()) for index in range(3)):
        raise CheckError(f"{where}: the annotation total {total} is not the sum of the counts")

    # Require every arc of the path in the annotated list and none in the other
    unannotated = []
    for kind, source, sink in path_arcs(path_definition):
        label = f"{'cell' if kind == 'delay' else 'wire'} arc {source} -> {sink}"
        annotated = [arc for arc in listed["Annotated Arcs"] if arc[:3] == (kind, source, sink)]
        left = [arc for arc in listed["Unannotated Arcs"] if arc[:3] == (kind, source, sink)]
        if not annotated and not left:
            raise CheckError(f"{where}: the annotation report lists no {label}")
        unannotated += [label + (f" under {arc[3]}" if arc[3] else "") for arc in left]
    if unannotated:
        raise CheckError(f"{where}: the SDF read back leaves {len(unannotated)} arc"
                         f"{'s' if len(unannotated) > 1 else ''} of the path unannotated: {', '.join(unannotated)}")


def parse_sta_log(log, path_definition, senses, where):
    """Arrivals of both input edges in ns, from the parasitics and from the written SDF, once the SDF is found
    to annotate the whole path"""
    for line_number, line in enumerate(log.splitlines(), start=1):
        if ISSUE.search(line):
            raise CheckError(f"{where}: OpenSTA line {line_number}: {line.strip()}")
    found = sections(log, where)
    arrivals = {}
    for name in SECTIONS:
        if name not in found:
            raise CheckError(f"{where}: the report section {name} is missing")
        arrivals[name] = parse_path_report(found[name], path_definition, senses, name.endswith("rise"),
                                           f"{where}, section {name}")
    if "annotation" not in found:
        raise CheckError(f"{where}: the report section annotation is missing")
    parse_annotation(found["annotation"], path_definition, f"{where}, section annotation")
    if "timed-path: done" not in (line.strip() for line in log.splitlines()):
        raise CheckError(f"{where}: OpenSTA did not reach the end of the script")
    return arrivals


def run_opensta(folder, library, path_definition, slew, script, mode, log_name):
    """Log of one OpenSTA run of the script in the given mode. A path without wires has no SPEF, which the
    script reads from an empty TIMED_PATH_SPEF."""
    spef = str((folder / "path.spef").resolve()) if path_definition.segments_ohm else ""
    environment = dict(os.environ, TIMED_PATH_LIBERTY=str(Path(library.path).resolve()),
                       TIMED_PATH_VERILOG=str((folder / "path.v").resolve()), TIMED_PATH_SPEF=spef,
                       TIMED_PATH_SDF=str((folder / "path.sdf").resolve()),
                       TIMED_PATH_TOP=path_definition.design, TIMED_PATH_INPUT=path_definition.input_port,
                       TIMED_PATH_OUTPUT=path_definition.output_port,
                       TIMED_PATH_SLEW=repr(slew),
                       TIMED_PATH_LOAD=repr(path_definition.load_ff * 1e-3), TIMED_PATH_MODE=mode)
    (folder / log_name).unlink(missing_ok=True)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(Path(script).resolve())], cwd=folder,
                                capture_output=True, text=True, env=environment)
    except FileNotFoundError:
        raise CheckError("sta (OpenSTA) is not installed") from None
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise CheckError(f"OpenSTA exited with status {result.returncode} (log {folder / log_name})")
    return log


def run_sta(folder, library, path_definition, senses, script, slew):
    (folder / "path.sdf").unlink(missing_ok=True)
    log = run_opensta(folder, library, path_definition, slew, script, "nominal", "sta.log")
    return parse_sta_log(log, path_definition, senses, f"OpenSTA in {folder}")


# Path sigma

# Hold OpenSTA's sigma to the hand figure within 1% of it plus 2 fs. Both read the same six-digit tables and
# OpenSTA prints six decimals in ns, so a right figure agrees within 0.05% for any sigma above 1 ps. A factor
# of 2 misses by 50% or more, and early taken for late, or one edge's table for the other, misses wherever
# those tables differ by more than 1%. Every stage is compared as well as the path, because doubling a small
# stage can move the quadrature sum by less than 1%.
SIGMA_SHARE = 0.01
SIGMA_FLOOR_NS = 2e-6
POCV_SECTIONS = ("pocv-mean-rise", "pocv-mean-fall", "pocv-rise", "pocv-fall")
POCV_MODE_LINE = re.compile(r"^timed-path: pocv mode (\S+) quantile (\S+)$")
SIGMA_LINE = re.compile(r"^\s*(\S+)\s+sigma\s*$")
PIN_NUMBERS = re.compile(r"^\s*((?:-?\d+\.\d+\s+)+)[\^v]\s+(\S+)\s+\(\S+\)\s*$")


@dataclass
class StagePoint:
    slew: float
    load: float
    sigma: float


@dataclass
class PocvPath:
    arrival: float
    stages: list


@dataclass
class PathSigma:
    sigma: float
    mean_arrival: float
    quantile_arrival: float
    hand: float
    stages: list
    hand_stages: list
    uncovered: list = field(default_factory=list)


def axis_interval(axis, value):
    """First index of the interval that OpenSTA interpolates in, the end interval for a value outside the axis"""
    if len(axis) < 2 or value <= axis[0]:
        return 0
    if value >= axis[-1]:
        return len(axis) - 2
    return bisect.bisect_right(axis, value) - 1


def interpolate(table, slew, load):
    """Bilinear value of a slew by load table as OpenSTA finds it, extrapolated linearly outside the axes"""
    def place(axis, value):
        if len(axis) == 1:
            return 0, 0.0
        index = axis_interval(axis, value)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    row, along_slew = place(table.index_1, slew)
    column, along_load = place(table.index_2, load)
    last_row, last_column = len(table.index_1) - 1, len(table.index_2) - 1

    def entry(i, j):
        return table.values[min(i, last_row)][min(j, last_column)]

    return ((1 - along_slew) * (1 - along_load) * entry(row, column)
            + along_slew * (1 - along_load) * entry(row + 1, column)
            + along_slew * along_load * entry(row + 1, column + 1)
            + (1 - along_slew) * along_load * entry(row, column + 1))


def stage_timing(library, stage, sense, number):
    """The timing group that carries a stage's arc under its ties"""
    name = library.cell_name(stage.cell)
    wanted = "positive_unate" if sense else "negative_unate"
    levels = {pin: level == "VPWR" for pin, level in stage.ties.items()}
    groups = []
    for timing in library.cells[name].timings:
        if (timing.pin, timing.related_pin, timing.sense) != (stage.output, stage.input, wanted):
            continue
        if timing.when:
            try:
                if not parse_function(timing.when)(levels):
                    continue
            except KeyError as error:
                raise CheckError(f"stage {number}: the when {timing.when!r} of {name} names {error.args[0]}, "
                                 "which is not tied") from None
        groups.append(timing)
    if len(groups) != 1:
        raise CheckError(f"stage {number}: {len(groups)} timing groups of {name} from {stage.input} to "
                         f"{stage.output} are {wanted} under the ties, not one")
    return groups[0]


def sigma_table(timing, rising_output):
    """Delay sigma table of a max path in OpenSTA's normal POCV mode, which takes ocv_std_dev ahead of the late
    ocv_sigma, or None where the group has neither"""
    kind = "cell_rise" if rising_output else "cell_fall"
    return timing.sigma.get((kind, "std_dev")) or timing.sigma.get((kind, "late"))


def stage_sigma(timing, rising_output, slew, load):
    """Delay sigma of a max path, zero where the group has no table as in OpenSTA"""
    table = sigma_table(timing, rising_output)
    return 0.0 if table is None else interpolate(table, slew, load)


def uncovered_stages(library, path_definition, senses, rising):
    """Number and cell of every stage whose arc has no delay sigma table for its output edge"""
    edges = expected_edges(senses, rising)
    return [(number, stage.cell) for number, (stage, sense, edge)
            in enumerate(zip(path_definition.stages, senses, edges), start=1)
            if sigma_table(stage_timing(library, stage, sense, number), edge) is None]


def stage_list(stages):
    """Stages without LVF in words, for example stages 2 (inv_1) and 3 (nand2_1) carry no LVF"""
    names = [f"{number} ({cell})" for number, cell in stages]
    if len(names) == 1:
        return f"stage {names[0]} carries no LVF"
    return f"stages {words_list(names)} carry no LVF"


def hand_sigmas(library, path_definition, senses, rising, points):
    """Sigma of every stage from the library's own tables at OpenSTA's slews and loads"""
    edges = expected_edges(senses, rising)
    return [stage_sigma(stage_timing(library, stage, sense, number), edge, point.slew, point.load)
            for number, (stage, sense, edge, point)
            in enumerate(zip(path_definition.stages, senses, edges, points), start=1)]


def quadrature(values):
    return math.sqrt(sum(value * value for value in values))


def parse_pocv_report(lines, path_definition, senses, rising, where):
    """Arrival and, for every stage, the input slew, output load and sigma that OpenSTA printed"""
    arrival = parse_path_report(lines, path_definition, senses, rising, where)
    if not any(re.search(r"\bVariation\b", line) for line in lines):
        raise CheckError(f"{where}: the report has no Variation column")

    # Take the slew at each stage input, the sigma line after it and the load at the stage output
    inputs = {f"stage{number}/{stage.input}": number for number, stage in enumerate(path_definition.stages, 1)}
    outputs = {f"stage{number}/{stage.output}": number for number, stage in enumerate(path_definition.stages, 1)}
    slews, loads, sigmas = {}, {}, {}
    current = None
    for line in lines:
        match = SIGMA_LINE.match(line)
        if match:
            if current is None or current in sigmas:
                raise CheckError(f"{where}: a sigma line stands outside a stage or twice in one: {line.strip()}")
            try:
                sigmas[current] = float(match.group(1))
            except ValueError:
                raise CheckError(f"{where}: the sigma {match.group(1)!r} is not a number") from None
            if not math.isfinite(sigmas[current]) or sigmas[current] < 0:
                raise CheckError(f"{where}: the sigma {match.group(1)} of stage {current} is not a finite sigma")
            continue
        if "sigma" in line:
            raise CheckError(f"{where}: the sigma line {line.strip()!r} cannot be read")
        match = PIN_NUMBERS.match(line)
        if not match:
            continue
        values = [float(value) for value in match.group(1).split()]
        pin = match.group(2)
        if pin in inputs:
            if len(values) != 3:
                raise CheckError(f"{where}: {pin} has {len(values)} figures, not slew, delay and time")
            current = inputs[pin]
            slews[current] = values[0]
        elif pin in outputs:
            if len(values) != 4 or outputs[pin] != current:
                raise CheckError(f"{where}: {pin} does not give cap, slew, delay and time after its input")
            loads[current] = values[0]
            current = None
    count = len(path_definition.stages)
    for number in range(1, count + 1):
        if number not in sigmas:
            raise CheckError(f"{where}: stage {number} has no sigma line")
    return PocvPath(arrival, [StagePoint(slews[number], loads[number], sigmas[number])
                              for number in range(1, count + 1)])


def parse_pocv_log(log, path_definition, senses, where):
    """Quantile and, for each input edge, the path at the mean and at the quantile"""
    lines = log.splitlines()
    for line_number, line in enumerate(lines, start=1):
        if ISSUE.search(line):
            raise CheckError(f"{where}: OpenSTA line {line_number}: {line.strip()}")
    modes = [POCV_MODE_LINE.match(line.strip()) for line in lines]
    modes = [match for match in modes if match]
    if len(modes) != 1 or modes[0].group(1) != "normal":
        raise CheckError(f"{where}: the log does not say once that POCV runs in normal mode")
    try:
        quantile = float(modes[0].group(2))
    except ValueError:
        quantile = math.nan
    if not quantile > 0 or not math.isfinite(quantile):
        raise CheckError(f"{where}: the POCV quantile {modes[0].group(2)} is not a positive number")
    found = sections(log, where)
    paths = {}
    for name in POCV_SECTIONS:
        if name not in found:
            raise CheckError(f"{where}: the report section {name} is missing")
        paths[name] = parse_pocv_report(found[name], path_definition, senses, name.endswith("rise"),
                                        f"{where}, section {name}")
    if "timed-path: done" not in (line.strip() for line in lines):
        raise CheckError(f"{where}: OpenSTA did not reach the end of the script")
    result = {"quantile": quantile}
    for edge in ("rise", "fall"):
        mean, high = paths[f"pocv-mean-{edge}"], paths[f"pocv-{edge}"]
        for number, (low_point, high_point) in enumerate(zip(mean.stages, high.stages), start=1):
            if low_point.sigma != high_point.sigma:
                raise CheckError(f"{where}: the sigma of stage {number} ({edge}) changes with the quantile")
        if high.arrival < mean.arrival:
            raise CheckError(f"{where}: the {edge} arrival at the quantile lies before the mean")
        result[edge] = (mean, high)
    return result


def within(hand, reported):
    return abs(reported - hand) <= SIGMA_SHARE * abs(hand) + SIGMA_FLOOR_NS


def check_sigma(library, path_definition, senses, pocv):
    """OpenSTA's sigma of each stage and edge beside the hand calculation, and every miss between the two.
    The path sigma is kept and checked only where every stage has a sigma table for its edge."""
    figures, misses = {}, []
    for edge in ("rise", "fall"):
        mean, high = pocv[edge]
        uncovered = uncovered_stages(library, path_definition, senses, edge == "rise")
        hand_stages = hand_sigmas(library, path_definition, senses, edge == "rise", mean.stages)
        for number, (point, expected) in enumerate(zip(mean.stages, hand_stages), start=1):
            if not within(expected, point.sigma):
                misses.append(f"{edge} stage {number} sigma {point.sigma:.6f} ns against {expected:.6f} ns "
                              "from the hand calculation")

        # Leave out the path sigma where OpenSTA counts a stage without tables as zero
        if uncovered:
            figures[edge] = PathSigma(None, mean.arrival, None, None, [point.sigma for point in mean.stages],
                                      hand_stages, uncovered)
            continue
        sigma = (high.arrival - mean.arrival) / pocv["quantile"]
        hand = quadrature(hand_stages)
        figures[edge] = PathSigma(sigma, mean.arrival, high.arrival, hand, [point.sigma for point in mean.stages],
                                  hand_stages)
        if not within(hand, sigma):
            misses.append(f"{edge} path sigma {sigma:.6f} ns against {hand:.6f} ns from the hand calculation")
    return figures, misses


def run_pocv(folder, library, path_definition, senses, script, slew):
    """OpenSTA's POCV run of a library with LVF tables, parsed"""
    log = run_opensta(folder, library, path_definition, slew, script, "pocv", "pocv.log")
    return parse_pocv_log(log, path_definition, senses, f"OpenSTA POCV in {folder}")


# Judgement

def error_percent(sta, spice_delay):
    if not spice_delay > 0:
        raise CheckError(f"the ngspice delay {spice_delay} ns is not positive")
    return 100.0 * (sta - spice_delay) / spice_delay


def path_errors(sta, sdf, spice_delays):
    """Error of each judged arrival against ngspice, before and after the SDF"""
    errors = {edge: error_percent(sta[edge], spice_delays[edge]) for edge in ("rise", "fall")}
    errors.update({f"sdf-{edge}": error_percent(sdf[edge], spice_delays[edge]) for edge in ("rise", "fall")})
    return errors


def judge(errors):
    """Verdict of one path from the errors of every judged arrival, each within the bound"""
    return all(abs(error) <= BOUND_PERCENT for error in errors)


def worst(errors):
    """Error of largest magnitude, with its sign; the first of equal magnitudes"""
    if not errors:
        raise CheckError("no error to take the worst of")
    result = errors[0]
    for error in errors[1:]:
        if abs(error) > abs(result):
            result = error
    return result


# Run

@dataclass
class Result:
    library: str
    policy: str
    corner: str
    path: str = ""
    slew: float = None
    sta: dict = None
    sdf: dict = None
    spice: dict = None
    errors: dict = None
    reason: str = ""
    lvf: bool = None
    uncovered: dict = None
    sigma: dict = None
    sigma_reason: str = ""

    @property
    def passed(self):
        if self.errors is None:
            return False
        if set(self.errors) != set(JUDGED):
            raise CheckError(f"{self.library} {self.policy} {self.corner}: errors of {sorted(self.errors)} "
                             f"instead of {list(JUDGED)}")
        if self.lvf and (self.sigma is None or self.sigma_reason):
            return False
        return judge(list(self.errors.values()))

    @property
    def misses(self):
        """Judged arrivals beyond the bound, in words"""
        names = {"rise": "rise", "fall": "fall", "sdf-rise": "rise after the SDF", "sdf-fall": "fall after the SDF"}
        missed = [f"{names[edge]} {self.errors[edge]:+.2f}%" for edge in JUDGED
                  if edge in (self.errors or {}) and not judge([self.errors[edge]])]
        return f"{words_list(missed)} beyond the {BOUND_PERCENT:g}% bound" if missed else ""

    @property
    def reasons(self):
        return "; ".join(reason for reason in (self.reason, self.misses,
                                               self.sigma_reason and f"path sigma: {self.sigma_reason}") if reason)

    @property
    def sigma_note(self):
        """Which stages carry no LVF, on a row that prints no path sigma for them"""
        uncovered = self.uncovered or {}
        if uncovered.get("rise") == uncovered.get("fall"):
            return f"no path sigma: {stage_list(uncovered['rise'])}" if uncovered.get("rise") else ""
        return "; ".join(f"no {edge} path sigma: {stage_list(uncovered[edge])}" for edge in ("rise", "fall")
                         if uncovered.get(edge))


def prepare(library_path, path_definition, slew, arguments, template):
    """Library, run folder, senses and deck of one library at one input slew"""
    library = read_library(library_path)
    senses = stage_senses(path_definition, library)
    slews = library.cells[library.cell_name(path_definition.stages[0].cell)].slews
    if not slews or not min(slews) <= slew <= max(slews):
        raise CheckError(f"the input slew {slew} ns lies outside the slew axis of "
                         f"{library.cell_name(path_definition.stages[0].cell)}")
    corner = read_corner(arguments.cells, library.corner)
    netlists = {}
    for stage in path_definition.stages + [stage for _, stage, _, _ in branch_instances(path_definition)]:
        name = library.cell_name(stage.cell)
        if name not in netlists:
            path = Path(arguments.netlist.format(lib=library.name, policy=library.policy, cell=name))
            netlists[name] = read_netlist(path, name)
    folder = (Path(arguments.run_root) / path_definition.design / f"{slew:g}ns" / library.name / library.policy
              / library.corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(verilog_text(path_definition, library))
    (folder / "path.spef").unlink(missing_ok=True)
    if path_definition.segments_ohm:
        (folder / "path.spef").write_text(spef_text(path_definition, library))
    deck = render_deck(template, path_definition, library, netlists, corner, senses, slew)
    return library, senses, corner, folder, deck


def check_library(library_path, path_definition, slew, arguments, template, pool):
    try:
        key = library_key(library_path)
    except CheckError as error:
        return Result("?", "?", "?", path_definition.design, slew, reason=str(error))
    result = Result(*key, path_definition.design, slew)
    try:
        library, senses, corner, folder, deck = prepare(library_path, path_definition, slew, arguments, template)
        result.lvf = library.lvf
        follows = expected_edges(senses, True)[-1]
        spice_future = pool.submit(run_spice, folder, deck, corner["vdd"], follows)
        arrivals = run_sta(folder, library, path_definition, senses, arguments.script, slew)
        result.sta = {edge: arrivals[edge] for edge in ("rise", "fall")}
        result.sdf = {edge: arrivals[f"sdf-{edge}"] for edge in ("rise", "fall")}

        # Take the path sigma from a POCV run where the library carries LVF tables. The run is made even where
        # some stages carry none, to check the sigma of every stage.
        (folder / "pocv.log").unlink(missing_ok=True)
        if library.lvf:
            try:
                result.uncovered = {edge: uncovered_stages(library, path_definition, senses, edge == "rise")
                                    for edge in ("rise", "fall")}
                pocv = run_pocv(folder, library, path_definition, senses, arguments.script, slew)
                result.sigma, misses = check_sigma(library, path_definition, senses, pocv)
                result.sigma_reason = "; ".join(misses)
            except (CheckError, OSError) as error:
                result.sigma_reason = str(error)
        result.spice = spice_future.result()
        result.errors = path_errors(result.sta, result.sdf, result.spice)
    except (CheckError, OSError) as error:
        result.reason = str(error)
    return result


def figure(value, digits=4):
    return "" if value is None else f"{value:.{digits}f}"


def sigma_figures(result, edge):
    """Path sigma, mean and quantile arrival of the POCV run and hand sigma of one edge as printed, or no LVF.
    A path with stages that carry no LVF keeps only its mean arrival."""
    if result.lvf is False:
        return NO_LVF, "", "", ""
    sigma = (result.sigma or {}).get(edge)
    if sigma is None:
        return "", "", "", ""
    return (figure(sigma.sigma, 6), figure(sigma.mean_arrival, 6), figure(sigma.quantile_arrival, 6),
            figure(sigma.hand, 6))


def sigma_cell(result, edge):
    """Path sigma of one edge in ps for the Markdown table"""
    if result.lvf is False:
        return NO_LVF
    if (result.uncovered or {}).get(edge):
        return PARTIAL_LVF
    sigma = (result.sigma or {}).get(edge)
    return "" if sigma is None or sigma.sigma is None else f"{sigma.sigma * 1e3:.2f}"


def sigma_words(result, edge):
    """Path sigma of one edge with its unit, or the reason that there is none, for the progress lines"""
    cell = sigma_cell(result, edge)
    return f"{cell} ps" if re.fullmatch(r"-?\d+\.\d+", cell) else cell or "none"


def mean_difference(result, edge):
    """POCV mean arrival minus the judged OpenSTA arrival of one edge, in ns and in percent of the latter,
    or None without both"""
    sigma = (result.sigma or {}).get(edge)
    arrival = (result.sta or {}).get(edge)
    if sigma is None or arrival is None:
        return None
    difference = sigma.mean_arrival - arrival
    return difference, 100.0 * difference / arrival


def row_text(result):
    """Failure reasons and the note on stages without LVF, as the CSV and the verdict cell give them"""
    return "; ".join(text for text in (result.reasons, result.sigma_note) if text)


def replace_text(path, text, newline=None):
    """Write a whole file under a temporary name, then rename it"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with partial.open("w", newline=newline) as stream:
        stream.write(text)
    partial.replace(path)


def write_csv(path, results):
    stream = io.StringIO(newline="")
    writer = csv.writer(stream)
    writer.writerow(COLUMNS)
    for result in results:
        sta, spice_delays, errors, sdf = result.sta or {}, result.spice or {}, result.errors or {}, result.sdf or {}
        rise, fall = sigma_figures(result, "rise"), sigma_figures(result, "fall")
        differences = [mean_difference(result, edge) or (None, None) for edge in ("rise", "fall")]
        writer.writerow([result.path, slew_text(result.slew), result.library, result.policy, result.corner,
                         figure(sta.get("rise")),
                         figure(sta.get("fall")), rise[0], fall[0], figure(spice_delays.get("rise")),
                         figure(spice_delays.get("fall")), figure(errors.get("rise"), 2),
                         figure(errors.get("fall"), 2), figure(sdf.get("rise")), figure(sdf.get("fall")),
                         figure(errors.get("sdf-rise"), 2), figure(errors.get("sdf-fall"), 2), rise[1], fall[1],
                         rise[2], fall[2], rise[3], fall[3], figure(differences[0][0], 6),
                         figure(differences[1][0], 6), figure(differences[0][1], 2), figure(differences[1][1], 2),
                         "pass" if result.passed else "fail", row_text(result)])
    replace_text(path, stream.getvalue(), newline="")


def difference_cells(result, edge):
    """POCV mean arrival and its difference from the judged arrival of one edge as Markdown cells"""
    difference = mean_difference(result, edge)
    if difference is None:
        return ["", "", ""]
    return [f"{result.sigma[edge].mean_arrival * 1e3:.1f}", f"{difference[0] * 1e3:+.1f}", f"{difference[1]:+.2f}%"]


def slew_text(slew):
    return "" if slew is None else f"{slew:g}"


def words_list(items):
    """Items joined with commas and a last and"""
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def describe_path(definition):
    """One sentence on a path's stages, wires, load, branches and input slews"""
    count = len(definition.stages)
    stages = ", ".join(f"{stage.cell} {stage.input}" for stage in definition.stages)
    if definition.segments_ohm:
        wire = (f"a wire of {sum(definition.segments_ohm):g} ohm and {sum(definition.nodes_ff):g} fF on every stage "
                "output")
    else:
        wire = "no wire"
    load = f"{definition.load_ff:g} fF" if definition.load_ff > 0 else "no load"
    text = (f"`{definition.design}`: {count} stage{'s' if count > 1 else ''} ({stages}), {wire}, {load} on the "
            "output port")
    # Name the stages whose output nets the branches hang on, where that is not the output net alone
    if definition.branches:
        plural = "es" if len(definition.branches) > 1 else ""
        branches = [" into ".join(stage.cell for stage in stages) for stages in definition.branches]
        if all(numbers == [count] for numbers in definition.branch_stages):
            text += f", whose net also drives {len(branches)} branch{plural} off the path ({', '.join(branches)})"
        else:
            places = ["every stage" if numbers == list(range(1, count + 1)) else
                      f"stage{'s' if len(numbers) > 1 else ''} {words_list([str(value) for value in numbers])}"
                      for numbers in definition.branch_stages]
            text += (f", {len(branches)} branch{plural} off the path on stage outputs ("
                     f"{', '.join(f'{branch} on {place}' for branch, place in zip(branches, places))})")
    slews = words_list([f"{slew:g}" for slew in definition.input_slews_ns])
    return f"{text}, input slew{'s' if len(definition.input_slews_ns) > 1 else ''} {slews} ns."


def write_markdown(path, results, label, command, worst_error, definitions=()):
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# Timed paths", "", f"Run: {label}", "", f"Command: `{command}`", "", f"Date: {stamp}", ""]
    if definitions:
        lines += ["Paths:", ""] + [f"- {describe_path(definition)}" for definition in definitions] + [""]
    lines += ["Each row compares OpenSTA's arrival at the path's output with one ngspice run of the whole path, "
             "for a rising and a falling input edge, first with the delays that OpenSTA computes from the Liberty "
             "and again after OpenSTA reads back the SDF that it wrote (the SDF columns). An error is OpenSTA "
             f"minus ngspice in percent of ngspice, and a row passes when all four errors are within "
             f"{BOUND_PERCENT:g}%. The read-back must also annotate every cell arc and every wire of the path, "
             "because an arc that the SDF leaves out keeps its Liberty delay and would pass unseen.", "",
             "Where the library carries LVF tables, a second OpenSTA run in POCV mode gives the late sigma of each "
             "path (the sigma columns). The sigma is not judged against ngspice. Each stage's sigma and the path "
             "sigma must agree with a hand calculation from the library's own tables within "
             f"{SIGMA_SHARE * 100:g}%, or the row fails. OpenSTA counts a stage whose arc has no sigma table "
             "(ocv_sigma or ocv_std_dev) for its edge as zero, so a path sigma is given only where every stage "
             f"has one. Elsewhere the sigma column shows {PARTIAL_LVF}, the verdict names the stages without "
             f"tables, and the sigma of every stage is still checked. A library without LVF tables shows "
             f"{NO_LVF}.", "",
             "| Path | Input slew, ns | Library | Policy | Corner | OpenSTA rise, ps | Sigma rise, ps "
             "| ngspice rise, ps | Error rise | OpenSTA fall, ps | Sigma fall, ps | ngspice fall, ps | Error fall "
             "| SDF rise, ps | SDF error rise | SDF fall, ps | SDF error fall | Verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        key = f"| {result.path} | {slew_text(result.slew)} | {result.library} | {result.policy} | {result.corner} |"
        if result.errors is None:
            lines.append(f"{key} | | | | | | | | | | | | | fail: {row_text(result).replace('|', '/')} |")
            continue
        verdict = "pass" if result.passed else "fail"
        if not result.passed and result.reasons:
            verdict += f": {result.reasons.replace('|', '/')}"
        if result.sigma_note:
            verdict += f"; {result.sigma_note}"
        lines.append(f"{key} {result.sta['rise'] * 1e3:.1f} | "
                     f"{sigma_cell(result, 'rise')} | {result.spice['rise'] * 1e3:.1f} | "
                     f"{result.errors['rise']:+.2f}% | {result.sta['fall'] * 1e3:.1f} | {sigma_cell(result, 'fall')} | "
                     f"{result.spice['fall'] * 1e3:.1f} | {result.errors['fall']:+.2f}% | "
                     f"{result.sdf['rise'] * 1e3:.1f} | {result.errors['sdf-rise']:+.2f}% | "
                     f"{result.sdf['fall'] * 1e3:.1f} | {result.errors['sdf-fall']:+.2f}% | {verdict} |")
    lines += ["", f"Worst error: {'none judged' if worst_error is None else f'{worst_error:+.2f}%'}", ""]

    # Give the load difference of every POCV run
    pocv = [result for result in results if result.lvf]
    lines += ["## Loads of the POCV run", "",
              "The POCV run uses lumped loads (`set_delay_calculator lumped_cap`) in place of the SPEF wires and "
              "the default delay calculator of the judged arrivals, so each path sigma above belongs to other stage "
              "loads than the arrival beside it. The table gives the POCV mean arrival (at quantile 0) and its "
              "difference from the judged OpenSTA arrival, in ps and in percent of the judged arrival.", ""]
    if pocv:
        lines += ["| Path | Input slew, ns | Library | Policy | Corner | POCV mean rise, ps | Difference rise, ps "
                  "| Difference rise | POCV mean fall, ps | Difference fall, ps | Difference fall |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for result in pocv:
            cells = [result.path, slew_text(result.slew), result.library, result.policy, result.corner,
                     *difference_cells(result, "rise"),
                     *difference_cells(result, "fall")]
            lines.append(f"| {' | '.join(cells)} |")
    else:
        lines.append("No library of this run carries LVF tables, so no POCV run was made.")
    lines.append("")
    replace_text(path, "\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("libraries", nargs="+", help="written libraries, build/lib/LIB/POLICY/sky130_fd_sc_LIB__CORNER.lib")
    parser.add_argument("--path", action="append", dest="paths",
                        help=f"a path definition, once for each path (default: {', '.join(DEFAULT_PATHS)})")
    parser.add_argument("--cells", default="cells.toml", help="the twin table, for the corner and the models")
    parser.add_argument("--netlist", default="build/netlists/{lib}/{policy}/{cell}.spice",
                        help="the netlist of each cell, with {lib}, {policy} and {cell}")
    parser.add_argument("--deck", default=str(SOURCE / "decks/path.sp"), help="deck template")
    parser.add_argument("--script", default=str(SOURCE / "flow/timed_path.tcl"), help="OpenSTA script")
    parser.add_argument("--run-root", default="build/timed-paths", help="folder of the run folders")
    parser.add_argument("--csv", default="build/report/timed-paths.csv", help="CSV of every library")
    parser.add_argument("--markdown", default="build/report/timed-paths.md", help="Markdown table")
    parser.add_argument("--run", default="", help="label of the run for the Markdown table")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    arguments = parser.parse_intermixed_args()
    if not 1 <= arguments.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    if not arguments.run:
        parser.error("--run needs a label")
    command = " ".join(shlex.quote(word) for word in ["scripts/timed_path.py", *sys.argv[1:]])
    paths = arguments.paths or [str(SOURCE / path) for path in DEFAULT_PATHS]

    # Read the paths and the template once
    try:
        definitions = [read_path(path) for path in paths]
        if len({definition.design for definition in definitions}) != len(definitions):
            raise CheckError("two path definitions name one design")
        template = Path(arguments.deck).read_text()
        if not Path(arguments.script).is_file():
            raise CheckError(f"{arguments.script} does not exist")
    except (CheckError, OSError) as error:
        print(f"timed-path: FAIL: {error}", file=sys.stderr)
        return 1

    # Time every path at each of its input slews on every library, ngspice on the pool
    runs = [(definition, slew, library) for definition in definitions for slew in definition.input_slews_ns
            for library in arguments.libraries]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as checks:
            futures = [checks.submit(check_library, library, definition, slew, arguments, template, pool)
                       for definition, slew, library in runs]
            for (definition, slew, library), future in zip(runs, futures):
                print(f"timed-path: {definition.design} at {slew:g} ns on {library}: timing and simulating",
                      flush=True)
                result = future.result()
                results.append(result)
                name = (f"{result.path} at {slew_text(result.slew)} ns, {result.library} {result.policy} "
                        f"{result.corner}")
                if result.errors is None:
                    print(f"timed-path: {name}: FAIL: {result.reasons}", flush=True)
                    continue
                print(f"timed-path: {name}: rise OpenSTA {result.sta['rise'] * 1e3:.1f} ps, ngspice "
                      f"{result.spice['rise'] * 1e3:.1f} ps, error {result.errors['rise']:+.2f}%; fall OpenSTA "
                      f"{result.sta['fall'] * 1e3:.1f} ps, ngspice {result.spice['fall'] * 1e3:.1f} ps, error "
                      f"{result.errors['fall']:+.2f}%; after the SDF rise {result.sdf['rise'] * 1e3:.1f} ps, "
                      f"error {result.errors['sdf-rise']:+.2f}%, fall {result.sdf['fall'] * 1e3:.1f} ps, error "
                      f"{result.errors['sdf-fall']:+.2f}%; path sigma rise {sigma_words(result, 'rise')}, fall "
                      f"{sigma_words(result, 'fall')}: {'PASS' if result.passed else 'FAIL: ' + result.reasons}"
                      f"{f' ({result.sigma_note})' if result.sigma_note else ''}", flush=True)

    # Write the reports and the worst error over every judged edge
    judged = [error for result in results if result.errors for error in result.errors.values()]
    worst_error = worst(judged) if judged else None
    try:
        write_csv(arguments.csv, results)
        write_markdown(arguments.markdown, results, arguments.run, command, worst_error, definitions)
    except OSError as error:
        print(f"timed-path: FAIL: {error}", file=sys.stderr)
        return 1
    failed = sum(not result.passed for result in results)
    print(f"timed-path: {len(results) - failed} of {len(results)} paths pass, worst error "
          f"{'none judged' if worst_error is None else f'{worst_error:+.2f}%'}: {'FAIL' if failed else 'PASS'}",
          flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
