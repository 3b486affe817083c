import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from apptia import aggressors, measure
from apptia.measure import MeasureError
from waveforms import eye_waveform

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.logspace(6, 10, 201)


def jw(freq):
    return 2j * np.pi * freq


def band_pass(freq, f_centre, q):
    s, wn = jw(freq), 2 * np.pi * f_centre
    return wn / q * s / (s ** 2 + wn / q * s + wn ** 2)


def flat(freq, ohms=1000.0):
    return np.full(freq.size, ohms + 0j)


def shuffled(*arrays):
    order = np.random.default_rng(11).permutation(len(arrays[0]))
    return [np.asarray(a)[order] for a in arrays]


# Coupling measurement

def test_known_coupling_peak():
    # 50 ohm at 2 GHz against a 1 kOhm victim: 33.98 dBOhm, 26.02 dB under it
    figures = measure.coupling_figures(FREQ, 50 * band_pass(FREQ, 2e9, 5), FREQ, flat(FREQ))
    assert figures["coupling_dbohm"] == pytest.approx(33.98, abs=0.02)
    assert figures["coupling_ghz"] == pytest.approx(2.0, rel=0.03)
    assert figures["coupling_db"] == pytest.approx(-26.02, abs=0.02)


def test_coupling_above_the_victim_is_positive():
    figures = measure.coupling_figures(FREQ, 2000 * band_pass(FREQ, 3e9, 5), FREQ, flat(FREQ))
    assert figures["coupling_db"] == pytest.approx(6.02, abs=0.02)


def test_victim_is_read_at_100_mhz():
    # the victim's own level at 1 GHz must not count
    own = 1000 / (1 + jw(FREQ) / (2 * np.pi * 1e9))
    figures = measure.coupling_figures(FREQ, 10 * band_pass(FREQ, 5e9, 5), FREQ, own)
    assert figures["coupling_db"] == pytest.approx(20 - 60 + 0.04, abs=0.02)


def test_larger_coupling_peak_wins_in_either_order():
    for low, high in ((20, 40), (40, 20)):
        coupling = low * band_pass(FREQ, 10e6, 10) + high * band_pass(FREQ, 4e9, 10)
        figures = measure.coupling_figures(*shuffled(FREQ, coupling), FREQ, flat(FREQ))
        assert figures["coupling_ghz"] == pytest.approx(0.01 if low > high else 4.0, rel=0.01)
        assert figures["coupling_dbohm"] == pytest.approx(20 * np.log10(max(low, high)), abs=0.1)


def test_peak_outside_the_band_is_left_out():
    freq = np.logspace(5, np.log10(40e9), 300)
    coupling = 10 * band_pass(freq, 1e9, 5) + 100 * band_pass(freq, 20e9, 5)
    figures = measure.coupling_figures(freq, coupling, freq, flat(freq))
    assert figures["coupling_ghz"] < 10.001
    assert figures["coupling_dbohm"] < 40


def test_bad_coupling_input_is_an_error():
    short = FREQ[FREQ < 9e9]
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.coupling_figures(short, flat(short, 1.0), FREQ, flat(FREQ))
    with pytest.raises(MeasureError, match="no aggressor was driven"):
        measure.coupling_figures(FREQ, flat(FREQ, 0.0), FREQ, flat(FREQ))
    with pytest.raises(MeasureError, match="NaN"):
        measure.coupling_figures(FREQ, np.where(FREQ > 1e8, np.nan, 1.0), FREQ, flat(FREQ))
    with pytest.raises(MeasureError, match="points"):
        measure.coupling_figures(FREQ, flat(FREQ)[:-1], FREQ, flat(FREQ))
    victim = np.logspace(9, 10, 21)
    with pytest.raises(MeasureError, match="reference frequency"):
        measure.coupling_figures(FREQ, flat(FREQ, 1.0), victim, flat(victim))


# Bench post

def write_wrdata(path, vector):
    lines = [" frequency        zt               zt              "]
    lines += [f" {f: .8e}  {v.real: .8e}  {v.imag: .8e} " for f, v in zip(FREQ, vector)]
    Path(path).write_text("\n".join(lines) + "\n")


# Tails of ngspice logs: an operating point found by source stepping, and one that fell back
# to the transient op.
CONVERGED_LOG = "Note: Starting source stepping\nNote: Source stepping completed\n"
FALLBACK_LOG = ("Note: Starting source stepping\nWarning: source stepping failed\n"
                "Note: Transient op started\nNote: Transient op finished successfully\n")


def write_run(folder, peaks, log=CONVERGED_LOG):
    (folder / "run.log").write_text(log)
    write_wrdata(folder / "own.txt", flat(FREQ))
    for lane, (ohms, f_centre) in peaks.items():
        write_wrdata(folder / f"coupling_lane{lane}.txt", ohms * band_pass(FREQ, f_centre, 5))


def post(folder, bench="crosstalk_ac"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "apptia.post", bench], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in printed.items()}


def test_every_lane_and_the_worst_are_printed(tmp_path):
    assert sorted(aggressors.LANES) == [0, 1, 3]
    for worst_lane in (0, 3):
        peaks = {0: (10, 1e9), 1: (20, 2e9), 3: (30, 3e9)}
        if worst_lane == 0:
            peaks = {0: (30, 3e9), 1: (20, 2e9), 3: (10, 1e9)}
        write_run(tmp_path, peaks)
        result, printed = post(tmp_path)
        assert result.returncode == 0, result.stderr
        for lane, (ohms, f_centre) in peaks.items():
            assert printed[f"coupling_lane{lane}_dbohm"] == pytest.approx(20 * np.log10(ohms), abs=0.05)
            assert printed[f"coupling_lane{lane}_ghz"] == pytest.approx(f_centre / 1e9, rel=0.03)
        assert printed["coupling_dbohm"] == pytest.approx(20 * np.log10(30), abs=0.05)
        assert printed["coupling_ghz"] == pytest.approx(3.0, rel=0.03)
        assert printed["coupling_db"] == pytest.approx(20 * np.log10(30) - 60, abs=0.05)
        assert printed["zt_dbohm"] == pytest.approx(60, abs=0.01)


def test_missing_aggressor_run_fails(tmp_path):
    write_run(tmp_path, {0: (10, 1e9), 3: (30, 3e9)})
    result, printed = post(tmp_path)
    assert result.returncode != 0
    assert not printed
    assert "coupling_lane1.txt: no such file" in result.stderr


def test_ac_from_a_transient_op_fails(tmp_path):
    write_run(tmp_path, {0: (10, 1e9), 1: (20, 2e9), 3: (30, 3e9)}, log=FALLBACK_LOG)
    result, printed = post(tmp_path)
    assert result.returncode != 0
    assert not printed
    assert "transient op" in result.stderr


def write_eye_run(folder, log=CONVERGED_LOG):
    """An eye delayed 1.2 bits with 30 ps edges and 100 mV of swing."""
    times, values = eye_waveform()
    lines = [" time            vd              "]
    lines += [f" {t: .8e}  {v: .8e} " for t, v in zip(times, values)]
    (folder / "eye.txt").write_text("\n".join(lines) + "\n")
    if log is not None:
        (folder / "run.log").write_text(log)


def test_eye_prints_the_lane_figures(tmp_path):
    write_eye_run(tmp_path)
    result, printed = post(tmp_path, "crosstalk_eye")
    assert result.returncode == 0, result.stderr
    assert list(printed) == ["bit_errors", "open_pct", "swing_mv", "delay_ui", "jitter_pp_ps"]
    assert printed["bit_errors"] == 0
    assert printed["open_pct"] == pytest.approx(100, abs=0.1)
    assert printed["swing_mv"] == pytest.approx(100, abs=0.01)
    assert printed["jitter_pp_ps"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("log, message", [
    (FALLBACK_LOG, "transient op"),
    (None, "run.log: no such file"),
])
def test_eye_without_a_real_operating_point_fails(tmp_path, log, message):
    write_eye_run(tmp_path, log)
    result, printed = post(tmp_path, "crosstalk_eye")
    assert result.returncode != 0
    assert not printed
    assert message in result.stderr
