#!/usr/bin/env python3
"""Yosys mapping check of written libraries"""
import argparse
import gzip
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from check_shift import CheckError, parse_liberty, read_toml

SOURCE = Path(__file__).resolve().parents[1]
DESIGN = SOURCE / "tests/cases/mapping/compare_vote.v"
TOP = "compare_vote"
MAP_SCRIPT = SOURCE / "flow/map_design.tcl"
TIME_SCRIPT = SOURCE / "flow/time_design.tcl"
PROOF_SCRIPT = SOURCE / "flow/prove_design.tcl"
CELLS_TABLE = SOURCE / "cells.toml"
SECTION_BEGIN = "fsig-mapping: begin"
SECTION_END = "fsig-mapping: end"
PROOF_BEGIN = "fsig-proof: begin"
PROOF_END = "fsig-proof: end"
PROOF_MARK = "fsig-proof: "
PROVED = "SAT proof finished - no model found: SUCCESS!"
DISPROVED = "SAT proof finished - model found: FAIL!"

# Warnings and errors as Yosys, the ABC inside it and OpenSTA spell them
YOSYS_PROBLEM = re.compile(r"^(?:ABC:\s*)?(?:warnings?|errors?)\b|^yosys-abc:", re.IGNORECASE)
STA_PROBLEM = re.compile(r"^(?:warning|error)(?:\s+\d+)?:", re.IGNORECASE)

# ABC prints this notice for every library without a buffer cell, as the libraries of the CI sample are.
# Only this exact line is let through, and every other ABC warning fails.
YOSYS_NOTICES = {"ABC: Warnings: genlib library reader cannot detect the buffer gate."}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
DECLARATIONS = {"input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "tri"}


# Library and logs

@dataclass
class Library:
    name: str
    cells: set


def read_library(path):
    """Name and cell names of a Liberty file"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    library = parse_liberty(path.read_text(), path)
    cells = {group["args"][0] for group in library["groups"] if group["type"] == "cell" and group["args"]}
    if not cells:
        raise CheckError(f"{path} holds no cell")
    return Library(library["args"][0] if library["args"] else "", cells)


def first_problem(lines, pattern, notices=frozenset()):
    """The first warning or error line of a log, or None"""
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if pattern.search(text) and text not in notices:
            return number, text
    return None


# Reference functions

def kit_liberty(name, table=CELLS_TABLE):
    """The kit's Liberty of a written library, found by its library name through the [kit] table"""
    found = re.fullmatch(r"sky130_fd_sc_([a-z]+)__(\w+)", name)
    if not found:
        raise CheckError(f"the library name {name!r} is not sky130_fd_sc_LIB__CORNER, so its kit Liberty is unknown; "
                         f"give --reference")
    key = f"{found.group(1)}_liberty"
    pattern = read_toml(table).get("kit", {}).get(key)
    if not isinstance(pattern, str):
        raise CheckError(f"{table} has no [kit] {key}")
    path = os.path.expandvars(pattern.replace("{corner}", found.group(2)))
    if "$" in path or not Path(path).is_file():
        raise CheckError(f"the kit's Liberty {path} of {name} cannot be found; is PDK_ROOT set?")
    return Path(path)


def liberty_text(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt", errors="replace") as stream:
                return stream.read()
        return path.read_text(errors="replace")
    except (OSError, EOFError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None


def group_end(text, start, path, cell):
    """Index just past the brace that closes the group opened at start"""
    depth = 0
    position = start
    while position < len(text):
        if text.startswith("/*", position):
            close = text.find("*/", position + 2)
            if close < 0:
                break
            position = close + 2
            continue
        character = text[position]
        if character == '"':
            close = text.find('"', position + 1)
            if close < 0:
                break
            position = close + 1
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position + 1
        position += 1
    raise CheckError(f"{path}: the group of cell {cell} does not end")


def cell_groups(path, names):
    """Text of each named cell group of a Liberty file, as written there"""
    text = liberty_text(path)
    groups = []
    for name in names:
        heads = list(re.finditer(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text))
        if len(heads) != 1:
            raise CheckError(f"{path} holds {len(heads)} cells named {name}, not one")
        groups.append(text[heads[0].start():group_end(text, heads[0].end() - 1, path, name)])
    return groups


def write_reference(path, source, names):
    """A Liberty file of the named cells of source, for Yosys to read as logic"""
    path = Path(path)
    body = "\n".join(cell_groups(source, names))
    text = (f"/* Generated by check_mapping.py of fringe-sigma: cells {', '.join(names)} of {source} */\n"
            f'library ("reference") {{\n{body}\n}}\n')
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)
    return path


# Mapped netlist

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def bare(name):
    return name[1:] if name.startswith("\\") else name


def read_netlist(path, top):
    """Instance count of each cell type in a flat structural netlist"""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    text = strip_comments(path.read_text())
    modules = list(re.finditer(rf"\bmodule\s+({IDENTIFIER})\s*(?:\(.*?\))?\s*;(.*?)\bendmodule\b", text, re.S))
    if len(modules) != 1:
        raise CheckError(f"{path} holds {len(modules)} modules, not one flat module")
    module = modules[0]
    if text[:module.start()].strip() or text[module.end():].strip():
        raise CheckError(f"{path} has text outside its module")
    if bare(module.group(1)) != top:
        raise CheckError(f"{path}: the module is {bare(module.group(1))}, not {top}")

    cells = Counter()
    instance = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
    for statement in module.group(2).split(";"):
        statement = statement.strip()
        if not statement or statement.split()[0] in DECLARATIONS:
            continue
        match = instance.match(statement)
        if not match:
            raise CheckError(f"{path}: cannot read the statement {' '.join(statement.split())[:80]!r}")
        connections = [part.strip() for part in match.group(3).split(",") if part.strip()]
        if not connections or not all(re.fullmatch(r"\.\w+\s*\(.*\)", part, re.S) for part in connections):
            raise CheckError(f"{path}: instance {bare(match.group(2))} is not connected by pin name")
        cells[bare(match.group(1))] += 1
    return cells


def judge_netlist(cells, library, path):
    internal = sorted(name for name in cells if name.startswith("$"))
    if internal:
        raise CheckError(f"{path} holds leftover internal Yosys gates: {', '.join(internal)}")
    foreign = sorted(name for name in cells if name not in library)
    if foreign:
        raise CheckError(f"{path} holds cells that are not in the library: {', '.join(foreign)}")
    if not cells:
        raise CheckError(f"{path} uses no cell of the library")


# Timing report

@dataclass
class Report:
    startpoint: str
    endpoint: str
    arrival: float


def read_report(lines):
    """Worst path of the report section"""
    try:
        begin = lines.index(SECTION_BEGIN)
        end = lines.index(SECTION_END, begin)
    except ValueError:
        raise CheckError("the OpenSTA log has no complete report section") from None
    section = lines[begin + 1:end]

    points = {}
    for key in ("Startpoint", "Endpoint"):
        found = [line.split(":", 1)[1].split()[0] for line in section if line.startswith(f"{key}: ")
                 and line.split(":", 1)[1].split()]
        if len(found) != 1:
            raise CheckError(f"the report section holds {len(found)} {key} lines, not one")
        points[key] = found[0]

    # Read the arrival of the data path and its negation in the slack sum
    arrivals = []
    for line in section:
        if line.rstrip().endswith("data arrival time"):
            text = line.split()[0]
            try:
                arrivals.append(float(text))
            except ValueError:
                raise CheckError(f"the arrival {text!r} of the report section is not a number") from None
    if len(arrivals) != 2 or not all(math.isfinite(value) for value in arrivals) or arrivals[1] != -arrivals[0]:
        raise CheckError(f"the report section's arrival lines {arrivals} are not one arrival and its negation")
    if arrivals[0] <= 0:
        raise CheckError(f"the worst arrival {arrivals[0]:g} ns is not positive, so no cell was timed")
    if not any(re.fullmatch(r"\s*\S+\s+slack \((MET|VIOLATED)\)\s*", line) for line in section):
        raise CheckError("the report section has no slack line")
    return Report(points["Startpoint"], points["Endpoint"], arrivals[0])


# Proof log

@dataclass
class Proof:
    cells: list
    outputs: list
    reference: str

    def summary(self):
        return (f"SAT proof: {len(self.cells)} used cells equal to {self.reference}, outputs "
                f"{', '.join(self.outputs)} equal to the design")


def proof_blocks(lines):
    """Lines of each proof of the proof section, by the name of the proof"""
    try:
        begin = lines.index(PROOF_BEGIN)
        end = lines.index(PROOF_END, begin)
    except ValueError:
        raise CheckError("the Yosys proof log has no complete proof section") from None
    blocks = {}
    current = None
    for line in lines[begin + 1:end]:
        if line.startswith(PROOF_MARK):
            current = line[len(PROOF_MARK):].strip()
            if current in blocks:
                raise CheckError(f"the proof section holds the proof {current!r} twice")
            blocks[current] = []
        elif current is not None:
            blocks[current].append(line)
    return blocks


def read_proof(lines, cells, reference):
    """Outcome of every proof of the proof section"""
    blocks = proof_blocks(lines)
    expected = [f"cell {cell}" for cell in cells] + ["design"]
    if list(blocks) != expected:
        raise CheckError(f"the proof section holds the proofs {list(blocks)}, not {expected}")
    for name, block in blocks.items():
        verdicts = [line.strip() for line in block if line.strip().startswith("SAT ")]
        if verdicts != [PROVED]:
            raise CheckError(f"the proof of the {name} is undecided: {'; '.join(verdicts) or 'no SAT verdict'}")
    outputs = [line.split("\\gold_", 1)[1].strip() for line in blocks["design"]
               if line.startswith("Import show expression: \\gold_")]
    if not outputs:
        raise CheckError("the proof of the design names no output")
    return Proof(list(cells), sorted(outputs), reference)


def counterexample(lines, reference):
    """What a failed proof of the log found, or None"""
    marks = [index for index, line in enumerate(lines) if line.startswith(PROOF_MARK)]
    failures = [index for index, line in enumerate(lines) if line.strip() == DISPROVED]
    if not failures or not marks or marks[0] > failures[0]:
        return None
    name = lines[max(index for index in marks if index < failures[0])][len(PROOF_MARK):].strip()

    # Read the model table that follows the verdict
    values = {}
    for line in lines[failures[0] + 1:]:
        row = re.fullmatch(r"\s*\\(\S+)\s+\S+\s+\S+\s+([01xz]+)\s*", line)
        if row:
            values[row.group(1)] = row.group(2)
        elif values and line.strip() and not line.startswith("ERROR:"):
            break
    inputs = " ".join(f"{key[3:]}={value}" for key, value in sorted(values.items()) if key.startswith("in_"))
    outputs = sorted(key[5:] for key in values if key.startswith("gold_") and "gate_" + key[5:] in values
                     and values[key] != values["gate_" + key[5:]])
    if name.startswith("cell "):
        cell = name[5:]
        differences = [f"{output} is {values['gold_' + output]} in {reference} and {values['gate_' + output]} in "
                       f"the library" for output in outputs]
        return f"the function of {cell} differs from {reference}: " + \
            (", ".join(differences) or "some output differs") + (f" at {inputs}" if inputs else "")
    differences = [f"{output} is {values['gold_' + output]} in the design and {values['gate_' + output]} in the "
                   f"mapped netlist" for output in outputs]
    return "the mapped netlist is not equivalent to the design: " + \
        (", ".join(differences) or "some output differs") + (f" at {inputs}" if inputs else "")


# Runs

@dataclass
class Result:
    cells: Counter
    report: Report
    proof: Proof


def run_folder(library, root):
    """Run folder of a library: LIB/POLICY/NAME for a written library, else its name alone"""
    library = Path(library)
    found = re.match(r"^sky130_fd_sc_([a-z]+)__", library.name)
    if found and library.parent.parent.name == found.group(1):
        return Path(root) / found.group(1) / library.parent.name / library.stem
    return Path(root) / library.stem


def run_tool(name, command, folder, environment, log_name=None, explain=None):
    """Run a tool into its log and return the log's lines, or fail on a non-zero exit"""
    settings = [f"{key}={shlex.quote(value)}" for key, value in sorted(environment.items())
                if key.startswith("FSIG_") or key == "TMPDIR"]
    print(f"check-mapping:   cd {folder} && {' '.join(settings + [str(part) for part in command])}", flush=True)
    log = folder / f"{log_name or name}.log"
    with log.open("w") as stream:
        status = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    lines = log.read_text(errors="replace").splitlines()
    if status != 0:
        reason = explain(lines) if explain else None
        if reason is None:
            pattern = YOSYS_PROBLEM if name == "yosys" else STA_PROBLEM
            problems = [line.strip() for line in lines if pattern.search(line.strip())]
            errors = [line for line in problems if "error" in line.lower()]
            reason = (errors or problems or [""])[0]
        raise CheckError(f"{name} exited with status {status}" + (f": {reason}" if reason else ""))
    return lines


def prove_netlist(library, reference, netlist, cells, folder, design=DESIGN, top=TOP, environment=None, label=None):
    """Prove each used cell against the reference and the mapped netlist against the design, in Yosys"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ if environment is None else environment)
    written = write_reference(folder / "reference.lib", Path(reference), sorted(cells))
    environment.update(FSIG_LIBERTY=str(Path(library).resolve()), FSIG_REFERENCE=str(written.resolve()),
                       FSIG_CELLS=" ".join(sorted(cells)), FSIG_DESIGN=str(Path(design).resolve()), FSIG_TOP=top,
                       FSIG_NETLIST=str(Path(netlist).resolve()))
    source = label or Path(reference).name
    lines = run_tool("yosys", ["yosys", "-c", PROOF_SCRIPT], folder, environment, "proof",
                     lambda lines: counterexample(lines, source))
    found = counterexample(lines, source)
    if found:
        raise CheckError(found)
    problem = first_problem(lines, YOSYS_PROBLEM)
    if problem:
        raise CheckError(f"proof.log:{problem[0]}: {problem[1]}")
    return read_proof(lines, sorted(cells), source)


def check_library(library, folder, design=DESIGN, top=TOP, environment=None, reference=None, table=CELLS_TABLE):
    """Map the design onto one library with Yosys, time it in OpenSTA, prove the mapping and judge all three"""
    library = Path(library).resolve()
    written = read_library(library)
    cells = written.cells
    label = Path(reference).name if reference else "the kit"
    reference = Path(reference) if reference else kit_liberty(written.name, table)
    if not Path(design).is_file():
        raise CheckError(f"{design} does not exist")
    environment = dict(os.environ if environment is None else environment)
    for tool in ("yosys", "sta"):
        if shutil.which(tool, path=environment.get("PATH")) is None:
            raise CheckError(f"{tool} is not on PATH")

    # Start from an empty run folder with a temporary folder of its own, so no cached SCL of another run is read.
    # The temporary folder lies directly under /tmp, because yosys-abc hangs when TMPDIR is long and TERM is unset.
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    temporary = Path(tempfile.mkdtemp(prefix="fsig-map-", dir="/tmp"))
    try:
        return map_time_prove(library, cells, reference, label, folder, temporary, design, top, environment)
    finally:
        shutil.rmtree(temporary, ignore_errors=True)


def map_time_prove(library, cells, reference, label, folder, temporary, design, top, environment):
    """Map, time and prove one library in its run folder"""
    netlist = folder / "mapped.v"
    environment.update(FSIG_LIBERTY=str(library), FSIG_DESIGN=str(Path(design).resolve()), FSIG_TOP=top,
                       FSIG_NETLIST=str(netlist), TMPDIR=str(temporary))

    # Map and judge the netlist
    lines = run_tool("yosys", ["yosys", "-c", MAP_SCRIPT], folder, environment)
    problem = first_problem(lines, YOSYS_PROBLEM, YOSYS_NOTICES)
    if problem:
        raise CheckError(f"yosys.log:{problem[0]}: {problem[1]}")
    used = read_netlist(netlist, top)
    judge_netlist(used, cells, netlist)

    # Time and read the report
    lines = run_tool("sta", ["sta", "-no_init", "-no_splash", "-exit", TIME_SCRIPT], folder, environment)
    problem = first_problem(lines, STA_PROBLEM)
    if problem:
        raise CheckError(f"sta.log:{problem[0]}: {problem[1]}")
    report = read_report(lines)

    # Prove the mapped netlist
    proof = prove_netlist(library, reference, netlist, set(used), folder, design, top, environment, label)
    return Result(used, report, proof)


# Report

def cell_list(cells):
    return ", ".join(f"{name} x{count}" for name, count in sorted(cells.items()))


def write_markdown(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["| Library | Cells used | Proof | Worst arrival (ns) | Endpoint | Result |", "|---|---|---|---|---|---|"]
    for library, result, reason in rows:
        if result is None:
            lines.append(f"| {library} | | | | | FAIL: {reason} |")
        else:
            lines.append(f"| {library} | {cell_list(result.cells)} | {result.proof.summary()} | "
                         f"{result.report.arrival:.4f} | {result.report.endpoint} | PASS |")
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Map a small design onto each library with Yosys, prove the "
                                                 "mapping in Yosys and time it in OpenSTA")
    parser.add_argument("libraries", nargs="+", type=Path, help="written Liberty files")
    parser.add_argument("--run-root", type=Path, default=SOURCE / "build/mapping", help="run folders")
    parser.add_argument("--design", type=Path, default=DESIGN, help="Verilog design to map")
    parser.add_argument("--top", default=TOP, help="top module of the design")
    parser.add_argument("--markdown", type=Path, help="write a table of the results here")
    parser.add_argument("--reference", type=Path,
                        help="Liberty file whose cell functions the used cells must have (default: the kit's "
                             "Liberty of each library, from the [kit] table)")
    parser.add_argument("--cells", type=Path, default=CELLS_TABLE, help="twin table with the [kit] table")
    arguments = parser.parse_args(argv)

    # Refuse two libraries that would share a run folder
    folders = [run_folder(library, arguments.run_root) for library in arguments.libraries]
    for index, folder in enumerate(folders):
        if folders.index(folder) != index:
            print(f"check-mapping: {arguments.libraries[index]} would share the run folder {folder}: FAIL")
            return 1

    rows = []
    for library, folder in zip(arguments.libraries, folders):
        print(f"check-mapping: {library} in {folder}", flush=True)
        try:
            result = check_library(library, folder, arguments.design, arguments.top, reference=arguments.reference,
                                   table=arguments.cells)
        except CheckError as error:
            print(f"check-mapping: {library}: {error}: FAIL", flush=True)
            rows.append((library, None, str(error)))
            continue
        print(f"check-mapping: {library}: {cell_list(result.cells)}; {result.proof.summary()}; worst arrival "
              f"{result.report.arrival:.4f} ns from {result.report.startpoint} to {result.report.endpoint}: PASS",
              flush=True)
        rows.append((library, result, ""))

    if arguments.markdown:
        write_markdown(arguments.markdown, rows)
    failed = sum(result is None for _, result, _ in rows)
    print(f"check-mapping: {len(rows) - failed} of {len(rows)} libraries pass", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
