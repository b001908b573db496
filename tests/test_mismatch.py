import numpy as np
import pytest

from tresdac.mismatch import SampleError, corner_samples, sample_linearity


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
        corner_samples(tmp_path, "tt", 3)
