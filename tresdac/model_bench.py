"""Model bench: block runs at the corner, the real-number model fed from them, and its own transistor run."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tresdac import measure, post, stimulus
from tresdac.waves import WaveformError, read_figures, read_table, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
UNITS = [1, 2, 4, 8] + [16] * 15
HELD_VOLTAGES = (0.0, 0.3)
RECORD = 4096
CARRIER_BIN = 401
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_SOURCES = ["benches/model/model_tb.sv", "model/tresdac_model.sv", "model/dac_model.sv", "rtl/decoder.sv"]

# step deck: cell 11 joins OUTP at the edge of 50 ns and leaves at 110 ns
STEP_EDGES = {"join": 50e-9, "leave": 110e-9}
STEP_WINDOW = 18e-9
SOURCE_EDGE_HALF = 50e-12


class BenchError(RuntimeError):
    """A simulation failed or left no usable result."""


# decks

def inline(path, root, seen=()):
    """Deck text with every project include written out, so that $ROOT can be given its value."""
    lines = []
    for line in (root / path).read_text().splitlines():
        match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            name = match.group(1)
            if name in seen:
                raise BenchError(f"{path} includes {name} twice over")
            lines += inline(name, root, seen + (name,))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


class Run:
    """One deck after the corner's header and netlists, started at once and checked when awaited."""

    def __init__(self, name, deck, folder, includes, outputs):
        body = inline(deck, ROOT)
        text = [body[0]] + [f".include {include}" for include in includes] + body[1:]
        (folder / f"{name}.sp").write_text("\n".join(text) + "\n")
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        self.name, self.folder, self.outputs = name, folder, outputs
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=self.log,
                                        stderr=subprocess.STDOUT)

    def wait(self):
        """The printout, unless ngspice failed or left an output file unwritten."""
        code = self.process.wait()
        self.log.close()
        printout = (self.folder / f"{self.name}.log").read_text()
        errors = [line for line in printout.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
        if code != 0 or errors:
            raise BenchError(f"{self.name} run failed (exit {code}): {'; '.join(errors[:3])} (see {self.name}.log)")
        for output in self.outputs:
            if not (self.folder / output).is_file() or (self.folder / output).stat().st_size == 0:
                raise BenchError(f"{self.name} run wrote no {output} (see {self.name}.log)")
        return printout

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


def run_deck(name, deck, folder, includes, outputs):
    return Run(name, deck, folder, includes, outputs).wait()


# block runs

def cell_parameters(folder, includes):
    """Each cell's current at zero output voltage and its conductance, and the two loads."""
    printout = run_deck("cells", "benches/model/cells.sp", folder, includes, ["cells.txt"])
    figures = read_figures(printout)
    names = [f"cell{k}" for k in range(len(UNITS))]
    table = read_table(folder / "cells.txt", ["held"] + names, rows=len(HELD_VOLTAGES))
    if not np.allclose(table["held"], HELD_VOLTAGES):
        raise BenchError(f"cells.txt holds the cells at {table['held']} V, not at {HELD_VOLTAGES} V")
    low = np.array([table[name][0] for name in names])
    high = np.array([table[name][1] for name in names])
    if np.any(low <= 0) or np.any(high <= 0):
        raise BenchError("a cell gives no current into its OUTP")
    conductance = (low - high) / (HELD_VOLTAGES[1] - HELD_VOLTAGES[0])
    return {
        "cell_current": list(low + conductance * HELD_VOLTAGES[0]),
        "cell_conductance": list(conductance),
        "load_p": figures["load_p_ohm"],
        "load_n": figures["load_n_ohm"],
    }


def step_parameters(folder, includes, loads):
    """Driver delay, output time constant and the charge a 16-unit cell puts on each output."""
    run_deck("step", "benches/model/step.sp", folder, includes, ["step.txt"])
    waves = read_wrdata(folder / "step.txt")
    time = waves["time"]
    differential = waves["outp"] - waves["outn"]
    fits, charges = [], {"join": [], "leave": []}
    for direction, edge in STEP_EDGES.items():
        edge += SOURCE_EDGE_HALF
        before, after = edge - 1e-9, edge + STEP_WINDOW
        initial, final = measure.settled_values(time, differential, [before, after])
        fit = measure.step_fit(time, differential, edge, initial, final)
        fits.append(fit)
        joined, left = ("outp", "outn") if direction == "join" else ("outn", "outp")
        for role, output in (("join", joined), ("leave", left)):
            start, end = measure.settled_values(time, waves[output], [before, after])
            area = measure.excess_area(time, waves[output], edge, STEP_WINDOW, start, end, fit)
            charges[role].append(area / loads["load_p" if output == "outp" else "load_n"])
    return {
        "driver_delay": float(np.mean([fit.delay for fit in fits])),
        "output_tau": float(np.mean([fit.tau for fit in fits])),
        "join_charge": float(np.mean(charges["join"])),
        "leave_charge": float(np.mean(charges["leave"])),
    }


# agreement on one draw of the array

AGREEMENT_LIFT = 0.3
CELLS = len(UNITS)


def agreement_run(folder, includes):
    """Each cell's current and conductance, the loads, and the transistor INL at the segment codes,
    all from one instance of the array."""
    outputs = ["agreement_codes.txt", "agreement_lifted.txt"]
    run_deck("agreement", "benches/model/agreement.sp", folder, includes, outputs)
    steps = len(stimulus.SEGMENT_CODES)
    names = [f"cell{k}" for k in range(CELLS)]
    codes = read_table(folder / outputs[0], ["step", "outp", "outn", "load_p", "load_n", "current_p", "current_n"] + names,
                       rows=steps)
    lifted = read_table(folder / outputs[1], ["step", "outp"] + names, rows=1)
    if np.any(codes["step"] != np.arange(steps)) or lifted["step"][0] != steps - 1:
        raise BenchError("the agreement run did not step through its states in order")

    # every cell is on OUTP at full scale, the last step
    full = steps - 1
    current = np.array([codes[name][full] for name in names])
    lifted_current = np.array([lifted[name][0] for name in names])
    voltage, lifted_voltage = codes["outp"][full], lifted["outp"][0]
    if np.any(current <= 0) or np.any(lifted_current <= 0):
        raise BenchError("a cell gives no current at full scale in the agreement run")
    if lifted_voltage - voltage < 0.9 * AGREEMENT_LIFT:
        raise BenchError("the offset did not lift OUTP in the agreement run")
    conductance = (current - lifted_current) / (lifted_voltage - voltage)

    parameters = {
        "cell_current": list(current + conductance * voltage),
        "cell_conductance": list(conductance),
        "load_p": float(codes["load_p"][full] / codes["current_p"][full]),
        "load_n": float(codes["load_n"][0] / codes["current_n"][0]),
    }
    transistor = codes["outp"] - codes["outn"]
    return parameters, measure.lsb_and_inl(stimulus.SEGMENT_CODES, transistor)


def agreement(folder, includes):
    parameters, transistor = agreement_run(folder, includes)
    values, _ = run_model(folder, parameters, sine=False)
    model, _ = full_code(folder, values)
    segment = np.array(stimulus.SEGMENT_CODES)
    difference = np.abs(model.inl[segment] - transistor.inl)
    rows = ["code transistor_inl_lsb model_inl_lsb"]
    rows += [f"{code} {measured:.6f} {predicted:.6f}" for code, measured, predicted in zip(segment, transistor.inl, model.inl[segment])]
    (folder / "agreement_inl.txt").write_text("\n".join(rows) + "\n")
    return {"inl_agreement_lsb": float(difference.max()), "agreement_code": int(segment[int(np.argmax(difference))]),
            "transistor_inl_lsb": transistor.worst, "model_segment_inl_lsb": float(np.abs(model.inl[segment]).max()),
            "full_scale_ma": sum(parameters["cell_current"]) * 1e3}


# model

def write_parameters(path, parameters):
    lines = []
    for name, value in parameters.items():
        values = value if isinstance(value, list) else [value]
        lines += [f"{name} {index} {number:.12e}" for index, number in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameter file as write_parameters writes it, back into lists and numbers."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 3:
            raise BenchError(f"{path}:{number}: not a 'name index value' line")
        name, index, value = fields[0], int(fields[1]), float(fields[2])
        values = parameters.setdefault(name, [])
        if index != len(values) or not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {name} {index} out of order or not a number")
        values.append(value)
    return {name: values if len(values) > 1 else values[0] for name, values in parameters.items()}


def run_model(folder, parameters, sine=True):
    write_parameters(folder / "model_parameters.txt", parameters)
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *sources], cwd=folder,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"the model does not compile: {compiled.stderr.strip()}")
    arguments = ["vvp", "-n", "model.vvp", "+model_parameters=model_parameters.txt", "+codes=model_codes.txt"]
    if sine:
        arguments.append("+sine=sine.txt")
    with open(folder / "model.log", "w") as log:
        result = subprocess.run(arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    printout = (folder / "model.log").read_text()
    if result.returncode != 0 or re.search(r"FATAL|ERROR", printout):
        raise BenchError(f"the model run failed (see model.log): {printout.strip()[-300:]}")
    codes = read_table(folder / "model_codes.txt", ["code", "value_v"], rows=256)
    if np.any(codes["code"] != np.arange(256)):
        raise BenchError("model_codes.txt does not hold the 256 codes in order")
    record = None
    if sine:
        record = read_sine(folder / "sine.txt")
    return codes["value_v"], record


def read_sine(path):
    """The model's sine record: one mean differential output a clock period, in sample order."""
    table = read_table(path, ["sample", "value_v"], rows=RECORD)
    if np.any(table["sample"] != np.arange(RECORD)):
        raise BenchError(f"{path} does not hold its {RECORD} samples in order")
    return table["value_v"]


def full_code(folder, values):
    codes = np.arange(256)
    inl = measure.lsb_and_inl(codes, values)
    dnl = measure.dnl(codes, values)
    rows = ["code value_v inl_lsb dnl_lsb"]
    steps = np.concatenate(([0.0], dnl.dnl))
    rows += [f"{code} {value:.9e} {error:.6f} {step:.6f}" for code, value, error, step in zip(codes, values, inl.inl, steps)]
    (folder / "model_inl.txt").write_text("\n".join(rows) + "\n")
    return inl, dnl


# transistor run of the segment codes

def transistor_inl(run):
    run.wait()
    codes, values = post.segment_values(read_wrdata(run.folder / "segments.txt"))
    result = measure.lsb_and_inl(codes, values)
    rows = ["code value_v inl_lsb"]
    rows += [f"{code} {value:.9e} {error:.6f}" for code, value, error in zip(codes, values, result.inl)]
    (run.folder / "transistor_inl.txt").write_text("\n".join(rows) + "\n")
    return result


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistor-corners", default="",
                        help="comma-separated corners at which the whole macro also runs the segment codes")
    parser.add_argument("--dc-only", action="store_true",
                        help="cell currents and the model's full-code INL and DNL alone, for mismatch runs")
    parser.add_argument("--agreement", action="store_true",
                        help="the model against the transistor INL at the segment codes of one draw of the array")
    args = parser.parse_args()

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist, corner = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"))
        kit = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    except KeyError as missing:
        sys.exit(f"model bench: {missing} is not set")
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    includes = [header, netlist, str(kit)]

    # the transistor run is the longest, so it starts first and runs beside the block runs
    if args.agreement:
        try:
            figures = agreement(folder, includes)
        except (BenchError, WaveformError, measure.MeasurementError, ValueError, OSError) as error:
            sys.exit(f"model bench: {error}")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    transistor = None
    try:
        if corner in args.transistor_corners.split(","):
            transistor = Run("transistor", "benches/model/segments.sp", folder, includes, ["segments.txt"])
        parameters = cell_parameters(folder, includes)
        if not args.dc_only:
            parameters.update(step_parameters(folder, includes, parameters))
        values, record = run_model(folder, parameters, sine=not args.dc_only)
        inl, dnl = full_code(folder, values)
        segment = np.array(stimulus.SEGMENT_CODES)
        figures = {"inl_lsb": inl.worst, "inl_code": inl.worst_code, "dnl_lsb": dnl.worst, "dnl_code": dnl.worst_code,
                   "segment_inl_lsb": float(np.abs(inl.inl[segment]).max()),
                   "full_scale_ma": sum(parameters["cell_current"]) * 1e3}
        if not args.dc_only:
            figures["sfdr_dbc"] = measure.sfdr_dbc(record, CARRIER_BIN)
            figures.update({"driver_delay_ns": parameters["driver_delay"] * 1e9, "output_tau_ns": parameters["output_tau"] * 1e9,
                            "join_charge_fc": parameters["join_charge"] * 1e15,
                            "leave_charge_fc": parameters["leave_charge"] * 1e15})
        if transistor:
            transistor_result = transistor_inl(transistor)
            difference = np.abs(inl.inl[segment] - transistor_result.inl)
            figures["transistor_inl_lsb"] = transistor_result.worst
            figures["inl_agreement_lsb"] = float(difference.max())
            figures["agreement_code"] = int(segment[int(np.argmax(difference))])
        elif not args.dc_only:
            print(f"model bench at {corner}: the model alone, since the transistor run of the segment codes "
                  f"serves the agreement at {args.transistor_corners or 'no corner'} only")
    except (BenchError, WaveformError, measure.MeasurementError, ValueError, OSError) as error:
        if transistor:
            transistor.stop()
        sys.exit(f"model bench: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
