"""Netlist xschem leaf cells into SPICE subcircuits for ngspice and signoff."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from tresdac import kit

XSCHEMRC = kit.sky130a() / "libs.tech/xschem/xschemrc"


def run_xschem(schematic: Path, out_dir: Path, tcl: str) -> Path:
    home = Path(os.environ.get("HOME") or tempfile.gettempdir())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(XSCHEMRC),
        "--tcl", f"set undo_type memory; {tcl}",
        "-o", str(out_dir), str(schematic),
    ]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    netlist = out_dir / (schematic.stem + ".spice")
    # xschem exits non-zero on unconnected pins of the one-instance parent, so the netlist itself is checked
    if not netlist.exists():
        sys.exit(f"xschem failed on {schematic}:\n{result.stdout}\n{result.stderr}")
    return netlist


def subckt_block(text: str, name: str) -> str:
    match = re.search(rf"^\.subckt {re.escape(name)}\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        sys.exit(f"no subcircuit {name} in the xschem netlist")
    return match.group(0)


def netlist_cell(schematic: Path) -> str:
    """Return the .subckt text of one leaf schematic.

    A cell with a symbol is netlisted through a one-instance parent, because only then does
    xschem write the symbol's template parameters on the .subckt line."""
    name = schematic.stem
    symbol = schematic.with_suffix(".sym")
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        if symbol.exists():
            parent = scratch / f"wrap_{name}.sch"
            parent.write_text(
                "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                f"C {{{symbol.resolve()}}} 0 0 0 0 {{name=x1}}\n")
            text = run_xschem(parent, scratch, "").read_text()
        else:
            text = run_xschem(schematic.resolve(), scratch, "set top_is_subckt 1").read_text()
    # continuation lines joined, so signoff and the tests read one device per line
    text = re.sub(r"\n\+", " ", text)
    return subckt_block(text, name) + "\n"


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematics", nargs="+", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args()

    blocks = [f"* netlisted from {s.as_posix()} by tresdac/netlist.py\n" + netlist_cell(s)
              for s in args.schematics]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(blocks))


if __name__ == "__main__":
    main()
