import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tresdac.waves import WaveformError, read_figures, read_wrdata

CASES = Path(__file__).parent / "cases"

RC_DECK = """\
rc step for wrdata
v1 a 0 pulse(0 1 1n 10p 10p 5n 20n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 10n
wrdata out.txt v(a) v(b)
.endc
.end
"""


# wrdata files

def test_wrdata_columns_and_repeated_time():
    waves = read_wrdata(CASES / "measure_wrdata_good.txt")
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["time"].size == 9
    assert waves["time"][0] == 1.99982e-7
    assert waves["v(a)"][3] == 9.999975e-1
    assert waves["v(b)"][-1] == 1.09678863e-1
    assert np.count_nonzero(np.diff(waves["time"]) == 0) == 3


def test_wrdata_from_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    (tmp_path / "rc.cir").write_text(RC_DECK)
    subprocess.run([ngspice, "-b", "rc.cir"], cwd=tmp_path, capture_output=True, check=True, timeout=60)

    waves = read_wrdata(tmp_path / "out.txt")
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["time"][0] == 0
    assert waves["time"][-1] == 1e-8

    # 1 ns time constant, charging from 1 ns
    charged = np.interp(3e-9, waves["time"], waves["v(b)"])
    assert abs(charged - (1 - np.exp(-2))) < 0.01


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_wrdata_empty():
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(CASES / "measure_wrdata_empty.txt")


def test_wrdata_no_header():
    with pytest.raises(WaveformError, match="no header"):
        read_wrdata(CASES / "measure_wrdata_no_header.txt")


def test_wrdata_short_row():
    with pytest.raises(WaveformError, match=r":5: 2 columns"):
        read_wrdata(CASES / "measure_wrdata_short_row.txt")


def test_wrdata_not_number():
    with pytest.raises(WaveformError, match=r":6: '1.0967928x-01' is not a number"):
        read_wrdata(CASES / "measure_wrdata_not_number.txt")


def test_wrdata_time_back():
    with pytest.raises(WaveformError, match=r":8: time decreases"):
        read_wrdata(CASES / "measure_wrdata_time_back.txt")


def test_wrdata_nan_and_scale(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-9 nan\n")
    with pytest.raises(WaveformError, match="'nan' is not a number"):
        read_wrdata(path)

    path.write_text(" time v(a)\n 0.0 1.0\n 1e-9 1e999\n")
    with pytest.raises(WaveformError, match=":3: a value overflows"):
        read_wrdata(path)

    path.write_text(" time v(a) time v(b)\n 0 1 0 2\n 1e-9 1 1e-9 2\n")
    with pytest.raises(WaveformError, match="repeats time"):
        read_wrdata(path)

    path.write_text(" v-sweep v(a)\n 0 1\n 1 2\n")
    with pytest.raises(WaveformError, match="not time"):
        read_wrdata(path)

    path.write_text(" time v(a)\n 0 1\n")
    with pytest.raises(WaveformError, match="at least 2"):
        read_wrdata(path)


# printed figures

def test_figures_from_printout():
    figures = read_figures((CASES / "measure_figures_good.txt").read_text())
    assert figures == {
        "rise_time": 2.195534e-09,
        "out_peak": 9.936635e-01,
        "settling_time": 3.41207e-09,
        "glitch_area": 4.1e-12,
        "cs_excursion": 0.21345,
        "v(outp)[3]": 0.0,
    }


def test_figures_value_not_number():
    with pytest.raises(WaveformError, match="line 5: figure glitch_area"):
        read_figures((CASES / "measure_figures_bad.txt").read_text())


def test_figures_garbled():
    with pytest.raises(WaveformError, match="figure inl"):
        read_figures("inl = 0.3.1\n")
    with pytest.raises(WaveformError, match="figure inl"):
        read_figures("inl = nan\n")
    with pytest.raises(WaveformError, match="figure inl"):
        read_figures("inl = 1e999\n")
    with pytest.raises(WaveformError, match="figure inl"):
        read_figures("inl = 0.31 lsb\n")
    with pytest.raises(WaveformError, match="printed again"):
        read_figures("inl = 0.31\ninl = 0.32\n")
    with pytest.raises(WaveformError, match="no figure"):
        read_figures("Circuit: inl bench\nNo. of Data Rows : 1\n")
