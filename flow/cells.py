#!/usr/bin/env python3
"""Make variables from cells.toml and signoff/pending"""
import re
import sys
import tomllib
from pathlib import Path

POLICIES = ("coupled", "plain", "grounded", "reduced")
LIBRARIES = ("hd", "hdll")

# A corner left out of a written library stands in the pending list as its present row
LEFT_OUT = re.compile(r"^(hd|hdll)-(" + "|".join(POLICIES) + r")\*?:liberty:([A-Za-z0-9_]+)/present\s")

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


ci_at = check_sample("CI", table["ci"])
full_at = check_sample("full", table["full"])
for corner, policies in ci_at.items():
    missing = set(policies) - set(full_at.get(corner, []))
    if missing or not set(table["ci"]["twins"]) <= set(table["full"]["twins"]):
        sys.exit(f"{cells_path}: the full sample must hold the CI sample")

# Read the corners that the pending list leaves out
left_out = []
if not pending_path.is_file():
    sys.exit(f"{pending_path} does not exist")
for line in pending_path.read_text().splitlines():
    found = LEFT_OUT.match(line)
    if found:
        library, policy, corner = found.groups()
        if corner not in corners:
            sys.exit(f"{pending_path}: {line.split()[0]} names {corner}, which is not in the corner table")
        left_out.append(f"{library}/{policy}/{corner}")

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
print(f"LEFT_OUT := {' '.join(left_out)}")
for key, value in table["kit"].items():
    value = value.replace('$PDK_ROOT', '$(PDK_ROOT)').replace('{corner}', '$(1)')
    print(f"KIT_{key} = {value}")
