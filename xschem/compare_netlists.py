#!/usr/bin/env python3
"""Compare netlists with their references, ignoring comments, line breaks and instance order."""

import sys
from pathlib import Path


def normal(path):
    """Statements without comments, continuation lines joined, instances sorted within each subcircuit."""
    statements = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)

    lines, instances = [], []
    for statement in statements:
        if statement.startswith("."):
            lines += sorted(instances)
            instances = []
            lines.append(statement)
        else:
            instances.append(statement)
    return lines + sorted(instances)


def compare(netlist, reference):
    if not reference.is_file():
        return f"no reference {reference}"
    if not netlist.is_file():
        return f"no netlist {netlist}"
    ours, theirs = normal(netlist), normal(reference)
    for number, (line, expected) in enumerate(zip(ours, theirs), 1):
        if line != expected:
            return f"{netlist} differs from {reference} at statement {number}:\n  got      {line}\n  expected {expected}"
    if len(ours) != len(theirs):
        extra = ours[len(theirs)] if len(ours) > len(theirs) else theirs[len(ours)]
        return f"{netlist} and {reference} differ in length, first unmatched statement:\n  {extra}"
    return None


def main(netlist_folder, reference_folder, cells):
    failed = False
    for cell in cells:
        netlist = Path(netlist_folder) / f"{cell}.spice"
        message = compare(netlist, Path(reference_folder) / f"{cell}.spice")
        if message:
            print(f"compare-netlists: {message}")
            failed = True
        else:
            print(f"compare-netlists: {netlist} matches its reference")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: compare_netlists.py NETLIST_FOLDER REFERENCE_FOLDER CELL...")
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
