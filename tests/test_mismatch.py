import numpy as np
import pytest

from tresdac import model_bench
from tresdac.mismatch import SampleError, dynamics, sample_folders, sample_linearity, sample_sfdr


def write_sample(folder, values):
    folder.mkdir(parents=True)
    rows = ["code value_v inl_lsb dnl_lsb"] + [f"{code} {value:.12e} 0 0" for code, value in enumerate(values)]
    (folder / "model_inl.txt").write_text("\n".join(rows) + "\n")


def bowed(peak, code_of_step=None, step=0.0):
    codes = np.arange(256)
    values = 2e-3 * codes + 2e-3 * peak * np.sin(np.pi * codes / 255)
    if code_of_step is not None:
        values[code_of_step:] += 2e-3 * step
        values[-1] -= 2e-3 * step
    return values


def test_known_bow(tmp_path):
    write_sample(tmp_path / "tt_sample_1", bowed(0.4))
    inl, dnl, segment = sample_linearity(tmp_path / "tt_sample_1")
    assert abs(inl - 0.4 * np.sin(np.pi * 127 / 255)) < 1e-9
    assert abs(segment - 0.4 * np.sin(np.pi * 128 / 255)) < 1e-9
    assert dnl < 0.01


def test_inl_sign_does_not_matter(tmp_path):
    write_sample(tmp_path / "a", bowed(0.3))
    write_sample(tmp_path / "b", bowed(-0.3))
    assert abs(sample_linearity(tmp_path / "a")[0] - sample_linearity(tmp_path / "b")[0]) < 1e-9


def test_missing_and_garbled_samples_fail(tmp_path):
    with pytest.raises(SampleError):
        sample_linearity(tmp_path / "none")
    write_sample(tmp_path / "short", bowed(0.1)[:200])
    with pytest.raises(SampleError, match="rows"):
        sample_linearity(tmp_path / "short")
    write_sample(tmp_path / "tt_sample_1", bowed(0.1))
    with pytest.raises(SampleError, match="2 of 3 samples have no run folder"):
        sample_folders(tmp_path, "tt", 3)


def write_parameters(folder, parameters):
    folder.mkdir(parents=True, exist_ok=True)
    model_bench.write_parameters(folder / "model_parameters.txt", parameters)


IDEAL_CELLS = {"cell_current": [4e-6 * units for units in model_bench.UNITS], "cell_conductance": [0.0] * 19,
               "load_p": 250.0, "load_n": 250.0}
SWITCHING = {"driver_delay": 0.8e-9, "output_tau": 0.25e-9, "join_charge": 0.0, "leave_charge": 0.0}


def test_parameters_read_back(tmp_path):
    write_parameters(tmp_path, {**IDEAL_CELLS, **SWITCHING})
    parameters = model_bench.read_parameters(tmp_path / "model_parameters.txt")
    assert parameters["cell_current"][18] == pytest.approx(64e-6)
    assert parameters["load_n"] == pytest.approx(250.0)
    assert dynamics(tmp_path.parent, tmp_path.name) == pytest.approx(SWITCHING)


def test_garbled_or_missing_dynamics_fail(tmp_path):
    with pytest.raises(SampleError, match="no dynamics"):
        dynamics(tmp_path, "tt")
    write_parameters(tmp_path / "tt", IDEAL_CELLS)
    with pytest.raises(SampleError, match="driver_delay"):
        dynamics(tmp_path, "tt")
    (tmp_path / "tt" / "model_parameters.txt").write_text("cell_current 1 4e-6\n")
    with pytest.raises(SampleError, match="out of order"):
        dynamics(tmp_path, "tt")


def test_sfdr_of_ideal_cells_is_the_code_floor(tmp_path):
    # the 8-bit codes of the sine alone give 67.5 dBc; a 5 % error on the top unary cell gives far less
    write_parameters(tmp_path / "ideal", IDEAL_CELLS)
    assert sample_sfdr(tmp_path / "ideal", SWITCHING) == pytest.approx(67.5, abs=0.2)
    skewed = dict(IDEAL_CELLS, cell_current=IDEAL_CELLS["cell_current"][:18] + [64e-6 * 1.05])
    write_parameters(tmp_path / "skewed", skewed)
    assert sample_sfdr(tmp_path / "skewed", SWITCHING) < 60
