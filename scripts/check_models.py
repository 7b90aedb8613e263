#!/usr/bin/env python3
"""Model subset identity check"""
import argparse
import concurrent.futures
import fnmatch
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

SOURCE = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(SOURCE / "scripts"))
from check_shift import CheckError, fill_template, read_toml  # noqa: E402
from timed_path import read_netlist  # noqa: E402

# Two transients of one input edge pair: ramps in seconds and loads in farads
RAMPS = (20e-12, 200e-12)
LOADS = (2e-15, 10e-15)
START = 50e-12
HOLD = 4e-9
QUANTITIES = ("first_low", "first_mid", "first_high", "second_low", "second_mid", "second_high", "charge",
              "level_between", "level_end")
SUPPLY_LEVELS = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}
ERROR_MARKERS = ("Error", "ERROR", "error:", "failed", "aborted", "Timestep too small", "singular matrix")
ECHO_LINE = re.compile(r"^fsig (\S+) (\w+) (\S+)\s*$")
MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*\S")
LOAD_LINE = re.compile(r"^Total elapsed time \(seconds\) = (\S+)")
SUBSET_HEADER = re.compile(r"^\* Subset of (.+) written by fsig models: sections (.+), devices (.+)$")


# Inputs

read_table = read_toml


def read_corners(table, path):
    """Every [[corner]] with its sections, supply and temperature"""
    corners = []
    for number, entry in enumerate(table.get("corner", []), start=1):
        try:
            corner = {"name": str(entry["name"]), "section": str(entry["section"]),
                      "mismatch": str(entry["mismatch"]), "vdd": float(entry["vdd"]), "temp": float(entry["temp"])}
        except (KeyError, TypeError, ValueError):
            raise CheckError(f"{path}: corner {number} needs name, section, mismatch, vdd and temp") from None
        if not corner["vdd"] > 0 or not math.isfinite(corner["vdd"]) or not math.isfinite(corner["temp"]):
            raise CheckError(f"{path}: corner {corner['name']} has a garbled vdd or temp")
        corners.append(corner)
    if not corners:
        raise CheckError(f"{path} holds no [[corner]]")
    return corners


def read_seed(table, path):
    seed = table.get("montecarlo", {}).get("seed")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise CheckError(f"{path}: [montecarlo] seed must be a positive whole number")
    return seed


def full_library(table, given):
    path = given or os.path.expandvars(table.get("kit", {}).get("models", ""))
    if not path or "$" in path or not Path(path).is_file():
        raise CheckError(f"the full model library {path or '(none in [kit])'} cannot be found; is PDK_ROOT set?")
    return Path(path)


def read_subset_header(subset, full):
    """Sections of a subset library, which must be written by fsig models from the full library"""
    subset = Path(subset)
    if not subset.is_file():
        raise CheckError(f"the subset library {subset} does not exist")
    if subset.resolve() == full.resolve():
        raise CheckError(f"the subset library {subset} is the full library")
    with subset.open() as stream:
        first = stream.readline().rstrip("\n")
    match = SUBSET_HEADER.match(first)
    if not match:
        raise CheckError(f"{subset}:1: not the header line of a subset written by fsig models")
    source = Path(match.group(1))
    if not source.is_file() or source.resolve() != full.resolve():
        raise CheckError(f"{subset} is a subset of {source}, not of the full library {full}")
    return {name.lower() for name in match.group(2).split()}


# Netlists

def count_of(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


@dataclass
class Target:
    """One netlist under test, with its cell, its text and ports, and the pins of its deck"""
    label: str
    cell: str
    text: str
    ports: list
    input: str
    output: str
    high: list


def netlist_labels(paths):
    """Run folder of each netlist: none for a single netlist, else its path below the folder that holds them all,
    without the suffix"""
    if len(paths) == 1:
        return [""]
    resolved = [path.resolve() for path in paths]
    common = Path(os.path.commonpath([str(path.parent) for path in resolved]))
    labels = [str(path.relative_to(common).with_suffix("")) for path in resolved]
    for index, label in enumerate(labels):
        if label in labels[:index]:
            raise CheckError(f"the netlists {paths[labels.index(label)]} and {paths[index]} share the run folder "
                             f"{label}")
    return labels


def read_holds(specs):
    """Held inputs as (cell pattern, pin); a pattern of None holds the pin in every cell"""
    holds = []
    for spec in specs:
        pattern, colon, pin = spec.rpartition(":")
        if not pin or (colon and not pattern):
            raise CheckError(f"--high {spec!r} is neither PIN nor CELL:PIN")
        holds.append((pattern if colon else None, pin))
    return holds


def read_targets(netlists, cells, input_pin, output_pin, high):
    """Every netlist with its cell, by default the file's name, and the pins of its deck"""
    if cells and len(cells) != len(netlists):
        raise CheckError(f"--cell is given {len(cells)} times for {count_of(len(netlists), 'netlist')}; give it once "
                         "per netlist or not at all")
    paths = [Path(netlist) for netlist in netlists]
    for index, path in enumerate(paths):
        if path.resolve() in [earlier.resolve() for earlier in paths[:index]]:
            raise CheckError(f"the netlist {path} is given twice")
    labels = netlist_labels(paths)
    holds = read_holds(high)

    # Read each netlist and hold the inputs that apply to its cell
    targets, used = [], set()
    for index, path in enumerate(paths):
        cell = cells[index] if cells else path.stem
        text, ports = read_netlist(path, cell)
        held = []
        for number, (pattern, pin) in enumerate(holds):
            if pattern is None or fnmatch.fnmatchcase(cell, pattern):
                held.append(pin)
                used.add(number)
        for pin in (input_pin, output_pin, *held):
            if pin not in ports:
                raise CheckError(f"{path}: {pin} is not a port of {cell}")
        if input_pin in held or output_pin in held:
            raise CheckError(f"{path}: the input {input_pin} or output {output_pin} of {cell} is also held")
        targets.append(Target(labels[index], cell, text, ports, input_pin, output_pin, held))
    unused = [spec for number, spec in enumerate(high) if number not in used]
    if unused:
        raise CheckError(f"--high {unused[0]} matches the cell of no netlist")
    return targets


# Deck

def spice(value):
    return f"{value:.9g}"


def render_deck(template, target, corner, models, section, seed):
    vdd = corner["vdd"]
    supplies = []
    for port in target.ports:
        if port in SUPPLY_LEVELS:
            supplies.append(f"v{port} {port} 0 {spice(vdd) if SUPPLY_LEVELS[port] else 0}")
        elif port not in (target.input, target.output):
            supplies.append(f"v{port} {port} 0 {spice(vdd) if port in target.high else 0}")
    kind = "nominal" if seed is None else f"mismatch seed {seed}"
    fields = {
        "TITLE": f"model identity {target.cell} {corner['name']} {section} {kind}",
        "MODELS": str(models),
        "SECTION": section,
        "SEED": "" if seed is None else f".option seed={seed}",
        "TEMP": spice(corner["temp"]),
        "NETLIST": target.text.rstrip(),
        "PORTS": " ".join(target.ports),
        "CELL": target.cell,
        "SUPPLIES": "\n".join(supplies),
        "INPUT": target.input,
        "OUTPUT": target.output,
        "VDD": spice(vdd),
        "START": spice(START),
        "HOLD": spice(HOLD),
        "RAMPS": " ".join(spice(value) for value in RAMPS),
        "LOADS": " ".join(spice(value) for value in LOADS),
        "COUNT": str(len(RAMPS)),
        "LOW": spice(0.2 * vdd),
        "MID": spice(0.5 * vdd),
        "HIGH": spice(0.8 * vdd),
    }
    return fill_template(template, fields)


# Runs

@dataclass
class Outcome:
    load_seconds: float
    lines: list
    values: dict


def parse_log(log, where):
    """Load time, measurement lines and values of one run; an error line, a missing or extra value fails"""
    load = None
    lines = []
    values = {}
    for number, line in enumerate(log.splitlines(), start=1):
        if any(marker in line for marker in ERROR_MARKERS):
            raise CheckError(f"{where}: ngspice line {number}: {line.strip()}")
        text = line.strip()
        match = LOAD_LINE.match(text)
        if match and load is None:
            try:
                load = float(match.group(1))
            except ValueError:
                raise CheckError(f"{where}: ngspice line {number}: the elapsed time is not a number") from None
            continue
        match = ECHO_LINE.match(text)
        if text.startswith("fsig") and not match:
            raise CheckError(f"{where}: ngspice line {number}: unreadable value line: {text}")
        if match:
            point, name, value = match.groups()
            if name not in QUANTITIES:
                raise CheckError(f"{where}: ngspice line {number}: unknown quantity {name}")
            if (point, name) in values:
                raise CheckError(f"{where}: ngspice line {number}: {name} of transient {point} is printed twice")
            try:
                values[(point, name)] = float(value)
            except ValueError:
                raise CheckError(f"{where}: ngspice line {number}: {name} is {value!r}, not a number") from None
            if not math.isfinite(values[(point, name)]):
                raise CheckError(f"{where}: ngspice line {number}: {name} is not finite")
            lines.append(text)
            continue
        match = MEASURE_LINE.match(text)
        if match and match.group(1) in QUANTITIES:
            lines.append(text)
    if load is None:
        raise CheckError(f"{where}: no load time in the ngspice log")
    points = sorted({point for point, _ in values})
    if len(points) != len(RAMPS):
        raise CheckError(f"{where}: {len(points)} transients printed values, not {len(RAMPS)}")
    for point in points:
        for name in QUANTITIES:
            if (point, name) not in values:
                raise CheckError(f"{where}: no {name} of transient {point} in the ngspice log")
    if len(lines) != 2 * len(values):
        raise CheckError(f"{where}: {len(lines) - len(values)} measurement result lines for {len(values)} values")
    return Outcome(load, lines, values)


def run_deck(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("deck.sp", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-n", "-D", "ngbehavior=hsa", "-b", "deck.sp"], cwd=folder,
                                capture_output=True, text=True, env=environment, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise CheckError("ngspice is not installed") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    where = f"ngspice in {folder}"
    if result.returncode != 0:
        raise CheckError(f"{where}: exited with status {result.returncode}")
    return parse_log(log, where)


# Judgement

def first_difference(full, subset):
    """Text naming the first differing measurement line, or nothing when both lists are equal"""
    for index, (left, right) in enumerate(zip(full.lines, subset.lines), start=1):
        if left != right:
            return f"line {index} differs: full '{left}', subset '{right}'"
    if len(full.lines) != len(subset.lines):
        return f"full prints {len(full.lines)} lines, subset {len(subset.lines)}"
    return ""


@dataclass
class CornerResult:
    corner: dict
    target: Target
    outcomes: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    identical: dict = field(default_factory=dict)
    seed_acts: bool = None

    @property
    def name(self):
        """Corner, after the netlist's label when there are several netlists"""
        return f"{self.target.label} {self.corner['name']}" if self.target.label else self.corner["name"]


def judge_corner(result):
    """Full and subset alike at both runs, and the mismatch run unlike the nominal one"""
    name = result.name
    for run in ("nominal", "mismatch"):
        full, subset = result.outcomes.get(("full", run)), result.outcomes.get(("subset", run))
        if full is None or subset is None:
            continue
        difference = first_difference(full, subset)
        result.identical[run] = not difference
        if difference:
            result.failures.append(f"{name} {run}: the subset differs from the full library, {difference}")
    for library in ("full", "subset"):
        nominal, mismatch = result.outcomes.get((library, "nominal")), result.outcomes.get((library, "mismatch"))
        if nominal is None or mismatch is None:
            continue
        acts = nominal.values != mismatch.values
        result.seed_acts = acts if result.seed_acts is None else result.seed_acts and acts
        if not acts:
            result.failures.append(f"{name} {library}: the mismatch run equals the nominal run, so the seed "
                                   f"changed nothing")
    return result


def sections_of(corner):
    return {"nominal": corner["section"], "mismatch": corner["mismatch"]}


def run_cells(result):
    """Full and subset load times and the verdict of each run of one corner"""
    rows = []
    for run, section in sections_of(result.corner).items():
        cells = []
        for library in ("full", "subset"):
            outcome = result.outcomes.get((library, run))
            cells.append("" if outcome is None else f"{outcome.load_seconds:.2f}")
        identical = result.identical.get(run)
        verdict = "not run" if identical is None else ("yes" if identical else "no")
        rows.append((run, section, cells[0], cells[1], verdict))
    return rows


SEED_TEXT = {None: "not run", True: "yes", False: "no"}


def write_markdown(path, results, targets, seed):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    subject = targets[0].cell if len(targets) == 1 else f"each of {len(targets)} netlists"
    pins = f"on {targets[0].input}" if len({target.input for target in targets}) == 1 else "on its input"
    lines = ["# Model subset identity", "",
             f"Each corner runs one deck of {subject} ({len(RAMPS)} transients of one edge pair {pins}) on the full "
             "model library and on the subset, at the nominal section and at the mismatch section with seed "
             f"{seed}. A row is identical when every printed measurement line of the two runs is the same string. "
             "The load time is ngspice's elapsed time before the first transient.", ""]

    # Give each corner its own table for one netlist, and one table of every netlist and corner for several
    if len(targets) == 1:
        for result in results:
            lines += [f"## {result.corner['name']}", "",
                      "| Run | Section | Full load, s | Subset load, s | Identical |", "|---|---|---|---|---|"]
            lines += [f"| {' | '.join(row)} |" for row in run_cells(result)]
            lines += ["", f"Mismatch differs from nominal: {SEED_TEXT[result.seed_acts]}", ""]
            lines += [f"Failure: {failure.replace('|', '/')}" for failure in result.failures]
            if result.failures:
                lines.append("")
    else:
        lines += ["| Netlist | Corner | Run | Section | Full load, s | Subset load, s | Identical | "
                  "Mismatch differs |", "|---|---|---|---|---|---|---|---|"]
        for result in results:
            for row in run_cells(result):
                lines.append(f"| {result.target.label} | {result.corner['name']} | {' | '.join(row)} | "
                             f"{SEED_TEXT[result.seed_acts]} |")
        lines.append("")
        failures = [failure for result in results for failure in result.failures]
        lines += [f"Failure: {failure.replace('|', '/')}" for failure in failures]
        if failures:
            lines.append("")
    lines += [verdict_text(results, targets), ""]
    temporary = path.with_name(path.name + f".tmp{os.getpid()}")
    temporary.write_text("\n".join(lines))
    temporary.replace(path)


def failed_labels(results):
    """Labels of the netlists with a failure at any corner, in their order"""
    labels = []
    for result in results:
        if result.failures and result.target.label not in labels:
            labels.append(result.target.label)
    return labels


def verdict_text(results, targets):
    if len(targets) == 1:
        failed = sum(bool(result.failures) for result in results)
        return f"Verdict: {'FAIL' if failed else 'PASS'}, {len(results) - failed} of {len(results)} corners identical"
    failed = len(failed_labels(results))
    corners = len(results) // len(targets)
    return (f"Verdict: {'FAIL' if failed else 'PASS'}, {len(targets) - failed} of {len(targets)} netlists identical "
            f"at {corners} corners")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default="cells.toml", help="the twin table, for the corners and the seed")
    parser.add_argument("--full", default="", help="full model library (default: [kit] models of --cells)")
    parser.add_argument("--subset", required=True, help="subset library written by fsig models")
    parser.add_argument("--netlist", action="append", default=[],
                        help="cell netlist, repeated for more (default: the hd coupled xnor2_1 of build/netlists)")
    parser.add_argument("--cell", action="append", default=[],
                        help="cell of each netlist in turn (default: each netlist file's name without its suffix)")
    parser.add_argument("--input", default="A", help="input pin that switches")
    parser.add_argument("--output", default="Y", help="output pin")
    parser.add_argument("--high", action="append", default=[],
                        help="input held at the supply (others at 0), as PIN for every cell or CELL:PIN, where CELL "
                             "may hold * and ?")
    parser.add_argument("--deck", default=str(SOURCE / "decks/model_identity.sp"), help="deck template")
    parser.add_argument("--run-root", default="build/check-models",
                        help="folder of the run folders, which holds one folder per netlist below the netlists' "
                             "common folder when there are several")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--markdown", default="", help="Markdown table of the load times and verdicts")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    netlists = arguments.netlist or ["build/netlists/hd/coupled/sky130_fd_sc_hd__xnor2_1.spice"]

    # Read the corners, the libraries, the netlists and the template
    try:
        table = read_table(arguments.cells)
        corners = read_corners(table, arguments.cells)
        seed = read_seed(table, arguments.cells)
        full = full_library(table, arguments.full)
        subset_sections = read_subset_header(arguments.subset, full)
        for corner in corners:
            for section in sections_of(corner).values():
                if section.lower() not in subset_sections:
                    raise CheckError(f"the subset {arguments.subset} holds no section {section} "
                                     f"(corner {corner['name']})")
        targets = read_targets(netlists, arguments.cell, arguments.input, arguments.output, arguments.high)
        template = Path(arguments.deck).read_text()
    except (CheckError, OSError) as error:
        print(f"check-models: FAIL: {error}", file=sys.stderr)
        return 1
    if len(targets) > 1:
        print(f"check-models: {len(targets)} netlists at {len(corners)} corners, "
              f"{4 * len(targets) * len(corners)} ngspice runs", flush=True)

    # Render every deck, then run them on the pool
    runs = {}
    results = [CornerResult(corner, target) for target in targets for corner in corners]
    for result in results:
        corner = result.corner
        for run, section in sections_of(corner).items():
            for library, models in (("full", full), ("subset", Path(arguments.subset))):
                folder = Path(arguments.run_root) / result.target.label / corner["name"] / f"{library}-{run}"
                try:
                    deck = render_deck(template, result.target, corner, models.resolve(), section,
                                       None if run == "nominal" else seed)
                except CheckError as error:
                    print(f"check-models: FAIL: {error}", file=sys.stderr)
                    return 1
                runs[(result.name, library, run)] = (result, folder, deck)
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {key: pool.submit(run_deck, folder, deck) for key, (_, folder, deck) in runs.items()}
        for key, future in futures.items():
            name, library, run = key
            result = runs[key][0]
            section = sections_of(result.corner)[run]
            try:
                outcome = future.result()
            except (CheckError, OSError) as error:
                result.failures.append(f"{name} {library} {run}: {error}")
                print(f"check-models: {name}: {library} {section}: FAIL: {error}", flush=True)
                continue
            result.outcomes[(library, run)] = outcome
            print(f"check-models: {name}: {library} {section}: loaded in {outcome.load_seconds:.2f} s, "
                  f"{len(outcome.values)} values", flush=True)

    # Judge each corner and report
    for result in results:
        judge_corner(result)
        for failure in result.failures:
            print(f"check-models: FAIL: {failure}", file=sys.stderr)
        if not result.failures:
            print(f"check-models: {result.name}: full and subset identical at {result.corner['section']} and "
                  f"{result.corner['mismatch']} seed {seed}, and the seed changes the values", flush=True)
    if arguments.markdown:
        try:
            write_markdown(arguments.markdown, results, targets, seed)
        except OSError as error:
            print(f"check-models: FAIL: {error}", file=sys.stderr)
            return 1
    failed = sum(bool(result.failures) for result in results)
    if len(targets) == 1:
        print(f"check-models: {len(results) - failed} of {len(results)} corners identical: "
              f"{'FAIL' if failed else 'PASS'}", flush=True)
    else:
        labels = failed_labels(results)
        if labels:
            print(f"check-models: FAIL: {count_of(len(labels), 'netlist')} failed: {', '.join(labels)}",
                  file=sys.stderr)
        print(f"check-models: {len(targets) - len(labels)} of {len(targets)} netlists identical at {len(corners)} "
              f"corners: {'FAIL' if failed else 'PASS'}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
