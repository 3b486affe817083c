from pathlib import Path

import numpy as np
import pytest

from apptia import spicedata
from apptia.measure import MeasureError
from apptia.spicedata import SpiceDataError

CASES = Path(__file__).parent / "cases"


def test_complex_and_real_vectors():
    freq, data = spicedata.read(CASES / "ac_zt.txt", "frequency", ["zt", "mag"])
    assert freq[0] == 1e3 and freq[-1] == 1e10 and freq.size == 6
    assert np.iscomplexobj(data["zt"]) and not np.iscomplexobj(data["mag"])
    assert data["zt"][3] == pytest.approx(9.99723956e02 - 1.65620659e01j)
    assert np.allclose(np.abs(data["zt"]), data["mag"], rtol=1e-7)


def test_transient_with_repeated_time_point():
    # wrdata rounds to nine digits, so two close time points can print alike
    t, data = spicedata.read(CASES / "tran_vd.txt", "time", ["vd"])
    assert t.size == 7 and data["vd"][-1] == -0.05


def test_error_is_a_value_error():
    assert issubclass(SpiceDataError, MeasureError)
    assert issubclass(SpiceDataError, ValueError)


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("no_header.txt", "wr_vecnames"),
    ("garbled_number.txt", "line 4: cannot read a number"),
    ("short_row.txt", "line 5: 3 values, the header names 4"),
    ("nan_value.txt", "line 6: NaN"),
    ("backward_scale.txt", "line 5: frequency steps backward"),
    ("tran_backward.txt", "line 7: time steps backward"),
    ("tran_text.txt", "line 6: cannot read a number"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(SpiceDataError, match=message):
        spicedata.read(CASES / name)


def test_missing_vector_fails():
    with pytest.raises(SpiceDataError, match="no vector onoise_spectrum"):
        spicedata.read(CASES / "ac_zt.txt", "frequency", ["onoise_spectrum"])


def test_wrong_scale_fails():
    with pytest.raises(SpiceDataError, match="scale is frequency, expected time"):
        spicedata.read(CASES / "ac_zt.txt", "time", ["zt"])


def test_repeated_name_apart_fails(tmp_path):
    path = tmp_path / "apart.txt"
    path.write_text(" frequency zt mag zt\n 1e3 1 2 3\n")
    with pytest.raises(SpiceDataError, match="appears twice"):
        spicedata.read(path)
