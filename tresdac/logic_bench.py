"""The decoder's Icarus testbenches: the self-checking bench around the model and the reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from tresdac import kit

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/logic"
GATES = ROOT / "build/decoder/decoder_gates.v"
TIMEOUT = 300

# the kit's cell models without timing checks, which Icarus does not run anyway
GATE_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#0.1")


class BenchError(Exception):
    pass


def read_figures(text: str, names: list) -> dict:
    """Each name's integer from exactly one 'name = N' line, or BenchError."""
    figures = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise BenchError(f"no '{name} = N' line")
        if len(lines) > 1:
            raise BenchError(f"{len(lines)} lines give {name}")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if not match:
            raise BenchError(f"unreadable figure line '{lines[0]}'")
        figures[name] = int(match.group(1))
    return figures


def reports(text: str) -> list:
    """The benches' own lines for each failing check."""
    return [line for line in text.splitlines() if line.startswith(("fail:", "unknown:"))]


def execute(command: list, log: Path, folder: Path) -> str:
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as expired:
        log.write_text("".join(text.decode(errors="replace") if isinstance(text, bytes) else text
                               for text in (expired.stdout, expired.stderr) if text))
        raise BenchError(f"{command[0]} ran past {TIMEOUT} s; see {log}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}; see {log}")
    return result.stdout


def simulate(name: str, sources: list, folder: Path, defines=()) -> str:
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{name}: no file {source}")
    binary = folder / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    execute(["iverilog", "-g2012", *defines, "-o", str(binary), *map(str, sources)],
            folder / f"{name}.compile.log", folder)
    return execute(["vvp", "-n", str(binary)], folder / f"{name}.log", folder)


def run(folder: Path) -> dict:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    if not GATES.is_file():
        raise BenchError(f"no gate netlist {GATES}; make decoder-gates builds it")
    cells = kit.sky130a() / "libs.ref/sky130_fd_sc_hd/verilog"
    folder.mkdir(parents=True, exist_ok=True)

    # the bench comes first, so the decoder takes its timescale
    decoder = ROOT / "rtl/decoder.sv"
    logic = simulate("logic", [BENCHES / "logic_tb.sv", decoder, ROOT / "model/dac_model.sv"], folder)
    rtl = simulate("reset_rtl", [BENCHES / "reset_tb.sv", decoder], folder)
    gates = simulate("reset_gates", [cells / "primitives.v", cells / "sky130_fd_sc_hd.v", GATES,
                                     BENCHES / "reset_tb.sv"], folder, GATE_DEFINES)

    figures = read_figures(logic, ["failures", "vectors"])
    for view, text in (("rtl", rtl), ("gates", gates)):
        reset = read_figures(text, ["reset_checks", "reset_unknowns"])
        if reset["reset_checks"] == 0:
            raise BenchError(f"the reset test on the {view} made no check")
        figures[f"reset_unknowns_{view}"] = reset["reset_unknowns"]
    figures["reset_unknowns"] = figures["reset_unknowns_rtl"] + figures["reset_unknowns_gates"]

    for view, text in (("logic", logic), ("reset rtl", rtl), ("reset gates", gates)):
        for line in reports(text):
            print(f"{view}: {line}")
    return figures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder, by default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        figures = run(Path(folder).resolve())
    except (BenchError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("failures", "vectors", "reset_unknowns", "reset_unknowns_rtl", "reset_unknowns_gates"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
