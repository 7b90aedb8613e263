#!/usr/bin/env python3
"""Make variables from cells.toml"""
import sys
import tomllib

# Read the twin table
with open(sys.argv[1] if len(sys.argv) > 1 else "cells.toml", "rb") as handle:
    table = tomllib.load(handle)

twins = {twin["function"]: twin for twin in table["twin"]}
corners = {corner["name"]: corner for corner in table["corner"]}
sample = table["ci"]

# Check the sample against the tables
for name in sample["twins"]:
    if name not in twins:
        sys.exit(f"cells.toml: CI twin {name} is not in the twin table")
for name in sample["corners"]:
    if name not in corners:
        sys.exit(f"cells.toml: CI corner {name} is not in the corner table")
for name in sample["policies"]:
    if name not in ("plain", "coupled", "grounded", "reduced"):
        sys.exit(f"cells.toml: CI policy {name} is not plain, coupled, grounded or reduced")

# Write one variable per list
print("# Generated from cells.toml by flow/cells.py")
for library in ("hd", "hdll"):
    cells = " ".join(twins[name][library] for name in sample["twins"])
    print(f"CELLS_{library} := {cells}")
    every = " ".join(twin[library] for twin in table["twin"])
    print(f"ALL_CELLS_{library} := {every}")
print(f"ALL_CORNERS := {' '.join(corners)}")
print(f"CORNERS := {' '.join(sample['corners'])}")
print(f"POLICIES := {' '.join(sample['policies'])}")
for key, value in table["kit"].items():
    value = value.replace('$PDK_ROOT', '$(PDK_ROOT)').replace('{corner}', '$(1)')
    print(f"KIT_{key} = {value}")
