"""Wiring capacitance that the drawn switch row adds to each cell line, read from the netlist of the run."""

import os
import re
import sys
from pathlib import Path

UNARY = range(4, 19)
BINARY = range(0, 4)
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    unit = match.group(2).lower()
    if unit[:1] not in SUFFIXES:
        raise NetlistError(f"unknown unit in {text!r}")
    return float(match.group(1)) * SUFFIXES[unit[:1]]


def line_capacitance(netlist: str) -> dict[int, float]:
    """Sum every capacitor on CELL0 to CELL18 inside the switch_row subcircuit, in farads."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+switch_row\s", line, re.I)]
    if len(starts) != 1:
        raise NetlistError("no single switch_row subcircuit")
    totals = {cell: 0.0 for cell in range(19)}
    for line in lines[starts[0] + 1:]:
        if re.match(r"\.ends", line, re.I):
            return totals
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise NetlistError(f"short capacitor line {line!r}")
        for node in fields[1:3]:
            match = re.fullmatch(r"CELL(\d+)", node)
            if match and int(match.group(1)) in totals:
                totals[int(match.group(1))] += value(fields[3])
    raise NetlistError("switch_row subcircuit has no .ends")


def main() -> int:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        totals = line_capacitance((folder / "cells.spice").read_text())
    except (OSError, NetlistError) as error:
        print(f"switch_row_lines: {error}", file=sys.stderr)
        return 1
    if not any(totals.values()):
        print("note: the switch row carries no extracted wiring here, so it adds nothing to the cell lines")
        return 0
    unary = max(UNARY, key=totals.get)
    binary = max(BINARY, key=totals.get)
    print(f"unary_line_ff = {totals[unary] * 1e15:.3f}")
    print(f"unary_line_cell = {unary}")
    print(f"binary_line_ff = {totals[binary] * 1e15:.3f}")
    print(f"binary_line_cell = {binary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
