import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tresdac import model_bench
from tresdac.measure import sfdr_dbc
from tresdac.model_bench import CARRIER_BIN, RECORD, BenchError, read_sine, write_parameters
from tresdac.waves import WaveformError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def write_record(path, values, order=None):
    order = np.arange(len(values)) if order is None else order
    rows = ["sample value_v"] + [f"{sample} {value:.12e}" for sample, value in zip(order, values)]
    path.write_text("\n".join(rows) + "\n")


def tone(spurs):
    index = np.arange(RECORD)
    record = 0.25 * np.sin(2 * np.pi * CARRIER_BIN * index / RECORD)
    for harmonic, dbc in spurs:
        record += 0.25 * 10 ** (-dbc / 20) * np.sin(2 * np.pi * (harmonic * CARRIER_BIN % RECORD) * index / RECORD + 0.3)
    return record


# sine record to SFDR

def test_sfdr_of_a_written_record(tmp_path):
    write_record(tmp_path / "sine.txt", tone([(3, 60)]))
    assert abs(sfdr_dbc(read_sine(tmp_path / "sine.txt"), CARRIER_BIN) - 60) < 0.05


def test_sfdr_of_a_written_record_takes_the_larger_spur_both_orders(tmp_path):
    for spurs in ([(2, 63), (3, 58)], [(2, 58), (3, 63)]):
        write_record(tmp_path / "sine.txt", tone(spurs))
        assert abs(sfdr_dbc(read_sine(tmp_path / "sine.txt"), CARRIER_BIN) - 58) < 0.05


@pytest.mark.parametrize("case", ["model_sine_garbled.txt", "model_sine_short.txt", "model_sine_no_header.txt",
                                  "model_sine_missing.txt"])
def test_bad_records_fail(case):
    with pytest.raises(WaveformError):
        read_sine(CASES / case)


def test_record_out_of_order_fails(tmp_path):
    order = np.arange(RECORD)
    order[[5, 6]] = order[[6, 5]]
    write_record(tmp_path / "sine.txt", tone([]), order)
    with pytest.raises(BenchError, match="in order"):
        read_sine(tmp_path / "sine.txt")


# the model against its own equations

def test_model_settles_to_its_equation(tmp_path):
    units = [1, 2, 4, 8] + [16] * 15
    currents = [4e-6 * count * (1 + 0.01 * (k % 3)) for k, count in enumerate(units)]
    conductances = [2e-8 * count for count in units]
    write_parameters(tmp_path / "parameters.txt", {
        "cell_current": currents, "cell_conductance": conductances, "load_p": 250.0, "load_n": 300.0})
    sources = [str(ROOT / source) for source in model_bench.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *sources], cwd=tmp_path, check=True, capture_output=True)
    subprocess.run(["vvp", "-n", "model.vvp", "+model_parameters=parameters.txt", "+codes=codes.txt"],
                   cwd=tmp_path, check=True, capture_output=True)
    values = np.loadtxt(tmp_path / "codes.txt", skiprows=1)[:, 1]

    def output(cells, load):
        current = sum(currents[k] for k in cells)
        conductance = sum(conductances[k] for k in cells)
        return load * current / (1 + load * conductance)

    for code in (0, 1, 8, 16, 127, 128, 200, 255):
        on = [k for k in range(4) if code >> k & 1] + [3 + j for j in range(1, 16) if code >> 4 >= j]
        off = [k for k in range(19) if k not in on]
        assert math.isclose(values[code], output(on, 250.0) - output(off, 300.0), rel_tol=0, abs_tol=1e-9)


def test_model_rejects_an_unknown_parameter(tmp_path):
    (tmp_path / "parameters.txt").write_text("cell_curent 0 4e-6\n")
    sources = [str(ROOT / source) for source in model_bench.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", *sources], cwd=tmp_path, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", "model.vvp", "+model_parameters=parameters.txt", "+codes=codes.txt"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0 and "unknown model parameter" in result.stdout + result.stderr
