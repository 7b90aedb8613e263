#!/usr/bin/env python3
"""Make variables from cells.toml and signoff/pending"""
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from present_rows import LIBRARIES, POLICIES, RowError, core_cells, read_present_rows, short_name  # noqa: E402

# Read the twin table and the pending list
cells_path = Path(sys.argv[1] if len(sys.argv) > 1 else "cells.toml")
pending_path = Path(sys.argv[2] if len(sys.argv) > 2 else "signoff/pending")
with cells_path.open("rb") as handle:
    table = tomllib.load(handle)
twins = {twin["function"]: twin for twin in table["twin"]}
corners = {corner["name"]: corner for corner in table["corner"]}


def check_sample(name, sample):
    """Check one sample against the tables, and give its policies at each of its corners"""
    for twin in sample["twins"]:
        if twin not in twins:
            sys.exit(f"{cells_path}: {name} twin {twin} is not in the twin table")
    for corner in sample["corners"]:
        if corner not in corners:
            sys.exit(f"{cells_path}: {name} corner {corner} is not in the corner table")
    for policy in sample["policies"]:
        if policy not in POLICIES:
            sys.exit(f"{cells_path}: {name} policy {policy} is not plain, coupled, grounded or reduced")
    at = {corner: list(sample["policies"]) for corner in sample["corners"]}
    for corner, policies in sample.get("policies_at", {}).items():
        if corner not in at:
            sys.exit(f"{cells_path}: {name} policies_at names {corner}, which is not a {name} corner")
        for policy in policies:
            if policy not in sample["policies"]:
                sys.exit(f"{cells_path}: {name} policies_at {corner} has {policy}, which is not a {name} policy")
        at[corner] = list(policies)
    return at


def check_montecarlo(name, sample, at):
    """Give the LIB/POLICY/CELL/CORNER keys of a sample that carry sigma"""
    plan = sample.get("montecarlo", {"twins": [], "corners": [], "policies": []})
    for twin in plan["twins"]:
        if twin not in sample["twins"]:
            sys.exit(f"{cells_path}: {name} montecarlo twin {twin} is not a {name} twin")
    for corner in plan["corners"]:
        for policy in plan["policies"]:
            if policy not in at.get(corner, []):
                sys.exit(f"{cells_path}: {name} montecarlo has {policy} at {corner}, which the {name} sample "
                         "does not build")
    return [f"{library}/{policy}/{twins[name][library]}/{corner}" for corner in plan["corners"]
            for policy in plan["policies"] for library in LIBRARIES for name in plan["twins"]]


ci_at = check_sample("CI", table["ci"])
full_at = check_sample("full", table["full"])
montecarlo = {"CI": check_montecarlo("CI", table["ci"], ci_at),
              "full": check_montecarlo("full", table["full"], full_at)}
if not set(montecarlo["CI"]) <= set(montecarlo["full"]):
    sys.exit(f"{cells_path}: the full sample's montecarlo must hold the CI one")
for corner, policies in ci_at.items():
    missing = set(policies) - set(full_at.get(corner, []))
    if missing or not set(table["ci"]["twins"]) <= set(table["full"]["twins"]):
        sys.exit(f"{cells_path}: the full sample must hold the CI sample")

# Read the corners and cells that the pending list leaves out; a core cell leaves its corner out whole
left_out, left_out_cells = [], []
try:
    rows = read_present_rows(pending_path)
    core = core_cells(cells_path, cells_path.parent / "flow" / "timed_path.toml")
except RowError as error:
    sys.exit(str(error))
cells = {twin[library] for twin in table["twin"] for library in LIBRARIES}
for row in rows:
    name = f"{pending_path}:{row['line']}"
    if row["corner"] not in corners:
        sys.exit(f"{name}: {row['corner']} is not in the corner table")
    if row["cell"] is None:
        left_out.append(f"{row['library']}/{row['policy']}/{row['corner']}")
        continue
    if row["cell"] not in cells:
        sys.exit(f"{name}: {row['cell']} is not in the twin table")
    if short_name(row["cell"]) in core:
        sys.exit(f"{name}: {row['cell']} is a core cell, so it leaves its corner out whole "
                 f"({row['library']}-{row['policy']}:liberty:{row['corner']}/present)")
    left_out_cells.append(f"{row['library']}/{row['policy']}/{row['corner']}/{row['cell']}")

# Number every characterisation of each sample in the order in which make merges them
samples = {"CI": (ci_at, table["ci"]["twins"]), "full": (full_at, table["full"]["twins"])}
numbers = {}
for sample, (at, sample_twins) in samples.items():
    keys = [f"{library}/{policy}/{twins[name][library]}/{corner}" for corner, policies in at.items()
            for policy in policies for library in LIBRARIES for name in sample_twins]
    numbers[sample] = {key: number for number, key in enumerate(keys, start=1)}

# List the corners of each sample's libraries and policies that the sample does not build
unbuilt = {sample: [f"{library}/{policy}/{corner}" for corner in table[sample.lower()]["corners"]
                    for policy in table[sample.lower()]["policies"] if policy not in at[corner]
                    for library in LIBRARIES]
           for sample, (at, sample_twins) in samples.items()}
full_sets = {f"{library}/{policy}/{corner}" for corner, policies in full_at.items() for policy in policies
             for library in LIBRARIES}

# Name the pending row behind each corner and cell that a sample leaves out, does not build or lacks
pending_lines = pending_path.read_text().splitlines()
row_of, left_out_of = {}, {sample: [] for sample in samples}
unbuilt_rows = {sample: {key: [] for key in keys} for sample, keys in unbuilt.items()}
outside = {sample: [] for sample in samples}
for row in rows:
    key = f"{row['library']}/{row['policy']}/{row['corner']}" + (f"/{row['cell']}" if row["cell"] else "")
    row_of[key] = f"{pending_path}:{row['line']} {pending_lines[row['line'] - 1].split()[0]}"
    for sample, (at, sample_twins) in samples.items():
        sample_cells = {twins[name][row["library"]] for name in sample_twins}
        corner_key = f"{row['library']}/{row['policy']}/{row['corner']}"
        if row["policy"] in at.get(row["corner"], []) and (row["cell"] is None or row["cell"] in sample_cells):
            left_out_of[sample].append(key)
        elif corner_key in unbuilt_rows[sample]:
            unbuilt_rows[sample][corner_key].append(row_of[key])
        else:
            outside[sample].append(key)

# Write one variable per list
print("# Generated from cells.toml and signoff/pending by flow/cells.py")
for library in LIBRARIES:
    print(f"CELLS_{library} := {' '.join(twins[name][library] for name in table['ci']['twins'])}")
    print(f"FULL_CELLS_{library} := {' '.join(twins[name][library] for name in table['full']['twins'])}")
    print(f"ALL_CELLS_{library} := {' '.join(twin[library] for twin in table['twin'])}")
print(f"ALL_CORNERS := {' '.join(corners)}")
print(f"CORNERS := {' '.join(ci_at)}")
print(f"FULL_CORNERS := {' '.join(full_at)}")
print(f"POLICIES := {' '.join(table['ci']['policies'])}")
print(f"FULL_POLICIES := {' '.join(table['full']['policies'])}")
for corner in corners:
    print(f"POLICIES_AT_{corner} := {' '.join(ci_at.get(corner, []))}")
    print(f"FULL_POLICIES_AT_{corner} := {' '.join(full_at.get(corner, []))}")
print(f"SECTIONS := {' '.join(dict.fromkeys(section for corner in corners.values() for section in (corner['section'], corner['mismatch'])))}")
for sample, keys in montecarlo.items():
    print(f"MONTECARLO_{sample} := {' '.join(keys)}")
print(f"LEFT_OUT := {' '.join(left_out)}")
print(f"LEFT_OUT_CELLS := {' '.join(left_out_cells)}")
for sample in samples:
    print(f"COUNT_{sample} := {len(numbers[sample])}")
    for key, number in numbers[sample].items():
        print(f"NUMBER_{sample}/{key} := {number}")
    print(f"LEFT_OUT_IN_{sample} := {' '.join(left_out_of[sample])}")
    print(f"UNBUILT_IN_{sample} := {' '.join(unbuilt[sample])}")
    for key, found in unbuilt_rows[sample].items():
        print(f"UNBUILT_ROWS_{sample}/{key} := {', '.join(found)}")
    built_by_full = sample != "full" and unbuilt[sample] and set(unbuilt[sample]) <= full_sets
    print(f"UNBUILT_NOTE_{sample} := {', which make full builds' if built_by_full else ''}")
    print(f"OUTSIDE_{sample} := {' '.join(outside[sample])}")
for key, text in row_of.items():
    print(f"PENDING_ROW/{key} := {text}")
for key, value in table["kit"].items():
    value = value.replace('$PDK_ROOT', '$(PDK_ROOT)').replace('{corner}', '$(1)')
    print(f"KIT_{key} = {value}")
