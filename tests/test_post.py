import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from apptia import measure, prbs
from waveforms import eye_waveform, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
AC_FREQ = np.logspace(3, np.log10(40e9), 154)


def post(bench, folder):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "apptia.post", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), result.stdout
    return {FIGURE.match(line)[1]: float(FIGURE.match(line)[2]) for line in lines}


def assert_fails(result, message):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert message in result.stderr


def transimpedance(freq, f_pole=6e9, f_low=2e5):
    s = 2j * np.pi * freq
    return 1000 / (1 + s / (2 * np.pi * f_pole)) * s / (s + 2 * np.pi * f_low)


def probe(freq, gain_dc, f_pole):
    # Readings of a loop with Zi = 1 kOhm and Zo = 100 Ohm (see the loop tests of measure)
    gain = gain_dc / (1 + 2j * np.pi * freq / (2 * np.pi * f_pole)) ** 2 * 1.1
    d = 100 + (1 + gain) * 1000
    return {"vx1": 1000 / d, "ip1": -1 / d, "vx2": 1e5 / d, "ip2": (1 + gain) * 1000 / d}


def test_ac(tmp_path):
    write_wrdata(tmp_path / "ac.txt", "frequency", AC_FREQ, {"zt": transimpedance(AC_FREQ)})
    printed = figures(post("ac", tmp_path))
    assert list(printed) == ["zt_dbohm", "bw_ghz", "peak_db", "f_low_mhz", "peak_low_db"]
    assert printed["zt_dbohm"] == pytest.approx(60, abs=0.01)
    assert printed["bw_ghz"] == pytest.approx(6, rel=0.01)
    assert printed["f_low_mhz"] == pytest.approx(0.2, rel=0.01)


def noise_totals_text(skip=()):
    """Lines as ngspice's print all gives them for the noise2 plot, one device each group."""
    devices = {
        "xcore.xm1": ("nsg13_lv_nmos", 1e-5), "xcore.xm2": ("nsg13_lv_nmos", 2e-5),
        "xcore.xm3": ("nsg13_lv_nmos", 3e-5), "xcore.xm4": ("nsg13_lv_nmos", 1e-4),
        "xcore.xmp2": ("nsg13_lv_pmos", 4e-5), "xcore.xr1a": ("nr1", 3e-5),
        "xcore.xr1b": ("nr1", 3e-5), "xcore.xr1c": ("nr1", 3e-5), "xcore.xr1d": ("nr1", 3e-5),
        "xcore.xr2": ("nr1", 7e-6), "xcore.xr3a": ("nr1", 8e-6), "xcore.xr3b": ("nr1", 8e-6),
        "xcore.xr3c": ("nr1", 8e-6), "xcore.xr3d": ("nr1", 8e-6),
        "xdcl.xmsink": ("nsg13_lv_nmos", 9e-5), "xrep.xq.xm1": ("nsg13_lv_nmos", 1e-6),
        "xpa1.xm1": ("nsg13_lv_nmos", 3e-5), "xpa2.xm1": ("nsg13_lv_nmos", 4e-5),
    }
    lines = ["onoise_total = 2.0e-04"]
    for path, (model, value) in devices.items():
        if path in skip:
            continue
        lines.append(f"onoise_total_n.xdut.xlane.{path}.{model} = {value:e}")
        # partial sources of the same device, which must not be counted again
        lines.append(f"onoise_total_n.xdut.xlane.{path}.{model}_flicker = {value / 2:e}")
        lines.append(f"onoise_total_n.xdut.xlane.{path}.{model}_body thermal noise = {value:e}")
    return "\n".join(lines) + "\n"


def write_noise_run(folder, skip=(), noise_freq=AC_FREQ):
    write_wrdata(folder / "noise.txt", "frequency", noise_freq,
                 {"onoise_spectrum": np.full(noise_freq.size, 2e-9)})
    write_wrdata(folder / "ac.txt", "frequency", AC_FREQ, {"zt": transimpedance(AC_FREQ)})
    (folder / "noise_totals.txt").write_text(noise_totals_text(skip))


def test_noise(tmp_path):
    write_noise_run(tmp_path)
    printed = figures(post("noise", tmp_path))
    assert list(printed)[0] == "in_rms_ua"
    assert printed["in_rms_ua"] == pytest.approx(2e-9 * np.sqrt(5e9) / 1000 * 1e6, rel=1e-3)
    assert printed["in_whole_rms_ua"] == pytest.approx(2e-9 * np.sqrt(AC_FREQ[-1]) / 1000 * 1e6, rel=1e-3)

    # each block total over the 1 kOhm transimpedance, in uA; devices add in power
    core = [1e-5, 2e-5, 3e-5, 1e-4, 4e-5] + [3e-5] * 4 + [7e-6] + [8e-6] * 4
    assert printed["in_core_ua"] == pytest.approx(np.sqrt(np.sum(np.square(core))) * 1e3, rel=1e-3)
    assert printed["in_sink_ua"] == pytest.approx(0.09, rel=1e-3)
    assert printed["in_replica_ua"] == pytest.approx(0.001, rel=1e-3)
    assert printed["in_post_amplifier_ua"] == pytest.approx(0.05, rel=1e-3)


def test_noise_sweep_short_of_the_whole_band_fails(tmp_path):
    write_noise_run(tmp_path, noise_freq=np.logspace(3, 10, 141))
    assert_fails(post("noise", tmp_path), "short of")


def test_noise_without_totals_fails(tmp_path):
    write_noise_run(tmp_path)
    (tmp_path / "noise_totals.txt").unlink()
    assert_fails(post("noise", tmp_path), "noise_totals.txt: no such file")


def test_noise_with_a_missing_device_fails(tmp_path):
    write_noise_run(tmp_path, skip=("xdcl.xmsink",))
    assert_fails(post("noise", tmp_path), "no noise source matches sink")


def test_loop(tmp_path):
    write_wrdata(tmp_path / "loop_main.txt", "frequency", AC_FREQ, probe(AC_FREQ, 2.0, 8e9))
    write_wrdata(tmp_path / "loop_replica.txt", "frequency", AC_FREQ, probe(AC_FREQ, 3.0, 8e9))
    printed = figures(post("loop", tmp_path))
    assert list(printed) == ["pm_deg", "pm_replica_deg", "f_cross_ghz", "f_cross_replica_ghz"]
    assert printed["pm_deg"] > printed["pm_replica_deg"] > 0
    assert printed["f_cross_ghz"] < printed["f_cross_replica_ghz"]


def test_dcloop(tmp_path):
    write_wrdata(tmp_path / "dcloop.txt", "frequency", AC_FREQ, probe(AC_FREQ, 1e4, 20e3))
    printed = figures(post("dcloop", tmp_path))
    assert list(printed) == ["pm_deg", "f_cross_mhz"]
    assert 0.5 < printed["f_cross_mhz"] < 5


def test_eye(tmp_path):
    t, vd = eye_waveform()
    write_wrdata(tmp_path / "eye.txt", "time", t, {"vd": vd})
    printed = figures(post("eye", tmp_path))
    assert list(printed) == ["bit_errors", "open_pct", "swing_mv", "delay_ui", "jitter_pp_ps"]
    assert printed["bit_errors"] == 0
    assert printed["swing_mv"] == pytest.approx(100, abs=0.01)


def test_swapped_edge_prints_its_errors(tmp_path):
    # bits 20 and 21 of the pattern fall from 1 to 0, and are sent as 0 then 1
    bits = prbs.prbs7(prbs.PATTERN_BITS + prbs.EXTRA_BITS)
    assert bits[19:23] == [1, 1, 0, 0]
    bits[20], bits[21] = 0, 1
    t, vd = eye_waveform(bits)
    write_wrdata(tmp_path / "eye.txt", "time", t, {"vd": vd})
    printed = figures(post("eye", tmp_path))
    assert printed["bit_errors"] == 2
    assert printed["open_pct"] == pytest.approx(-100, abs=0.01)
    assert printed["jitter_pp_ps"] == pytest.approx(0, abs=0.01)


def test_stuck_eye_prints_its_errors_but_no_jitter(tmp_path):
    t, vd = eye_waveform()
    write_wrdata(tmp_path / "eye.txt", "time", t, {"vd": vd - 0.08})
    printed = figures(post("eye", tmp_path))
    assert "jitter_pp_ps" not in printed
    assert printed["bit_errors"] > 100


def supply_response(freq):
    s, wn = 2j * np.pi * freq, 2 * np.pi * 2e9
    return 0.8 * wn / 4 * s / (s ** 2 + wn / 4 * s + wn ** 2)


def test_psrr(tmp_path):
    freq = np.logspace(6, 10, 201)
    write_wrdata(tmp_path / "psrr.txt", "frequency", freq, {"vd": supply_response(freq)})
    printed = figures(post("psrr", tmp_path))
    assert list(printed) == ["psrr_max_vv", "psrr_f_max_ghz"]
    assert printed["psrr_max_vv"] == pytest.approx(0.8, rel=0.01)
    assert printed["psrr_f_max_ghz"] == pytest.approx(2, rel=0.02)


STARTUP_TIME = np.linspace(0, 100.003e-6, 40001)


def write_startup_run(folder, ramp_tau=30e-9, held_tau=20e-9, held_final=2.4):
    # the ramp run rises from the end of the ramp at 1 us, the held run from 0
    ramp = 2.4 * (1 - np.exp(-np.maximum(STARTUP_TIME - 1e-6, 0) / ramp_tau))
    held = held_final * (1 - np.exp(-STARTUP_TIME / held_tau))
    write_wrdata(folder / "startup_ramp.txt", "time", STARTUP_TIME, {"iref": ramp})
    write_wrdata(folder / "startup_held.txt", "time", STARTUP_TIME, {"iref": held})


def test_startup_prints_both_runs(tmp_path):
    write_startup_run(tmp_path)
    result = post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [FIGURE.match(line)[1] for line in lines] == ["startup_time_us", "startup_time_us"]
    values = [float(FIGURE.match(line)[2]) for line in lines]
    assert values == pytest.approx([0.030 * np.log(10), 0.020 * np.log(10)], rel=0.02)


def test_dead_bias_counts_the_whole_run(tmp_path):
    write_startup_run(tmp_path, held_final=1e-4)
    result = post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "startup_held.txt: the value ends at" in result.stderr
    values = [float(FIGURE.match(line)[2]) for line in result.stdout.splitlines()]
    assert values == pytest.approx([0.030 * np.log(10), 99.999], rel=0.02)


# Runs that must print nothing

@pytest.mark.parametrize("bench, message", [
    ("ac", "ac.txt: no such file"),
    ("noise", "noise.txt: no such file"),
    ("loop", "loop_main.txt: no such file"),
    ("dcloop", "dcloop.txt: no such file"),
    ("eye", "eye.txt: no such file"),
    ("psrr", "psrr.txt: no such file"),
    ("startup", "startup_ramp.txt: no such file"),
])
def test_missing_file(tmp_path, bench, message):
    assert_fails(post(bench, tmp_path), message)


def test_missing_replica_file_prints_no_main_figure(tmp_path):
    write_wrdata(tmp_path / "loop_main.txt", "frequency", AC_FREQ, probe(AC_FREQ, 2.0, 8e9))
    assert_fails(post("loop", tmp_path), "loop_replica.txt: no such file")


@pytest.mark.parametrize("case, message", [
    ("garbled_number.txt", "cannot read a number"),
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("nan_value.txt", "NaN"),
    ("backward_scale.txt", "frequency steps backward"),
])
def test_bad_file(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "ac.txt")
    assert_fails(post("ac", tmp_path), message)


@pytest.mark.parametrize("case, message", [
    ("tran_text.txt", "cannot read a number"),
    ("tran_backward.txt", "time steps backward"),
    ("ac_zt.txt", "scale is frequency, expected time"),
])
def test_bad_eye_file(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "eye.txt")
    assert_fails(post("eye", tmp_path), message)


def test_missing_column(tmp_path):
    write_wrdata(tmp_path / "ac.txt", "frequency", AC_FREQ, {"v(outp)": transimpedance(AC_FREQ)})
    assert_fails(post("ac", tmp_path), "no vector zt")


def test_missing_eye_column(tmp_path):
    t, vd = eye_waveform()
    write_wrdata(tmp_path / "eye.txt", "time", t, {"v(outp)": vd})
    assert_fails(post("eye", tmp_path), "no vector vd")


def test_exchanged_outputs_fail(tmp_path):
    write_wrdata(tmp_path / "ac.txt", "frequency", AC_FREQ, {"zt": -transimpedance(AC_FREQ)})
    assert_fails(post("ac", tmp_path), "outp falls")


def test_figure_not_found(tmp_path):
    write_wrdata(tmp_path / "ac.txt", "frequency", AC_FREQ, {"zt": transimpedance(AC_FREQ, f_low=1e2)})
    assert_fails(post("ac", tmp_path), "no lower cutoff")


def test_short_transient(tmp_path):
    t, vd = eye_waveform()
    keep = t < 200 * prbs.BIT_TIME
    write_wrdata(tmp_path / "eye.txt", "time", t[keep], {"vd": vd[keep]})
    assert_fails(post("eye", tmp_path), "beyond the waveform")


def test_no_run_folder():
    assert_fails(post("ac", None), "SIGNOFF_DIR")


def test_unknown_bench(tmp_path):
    assert_fails(post("bandwidth", tmp_path), "usage")


def test_post_matches_measure(tmp_path):
    zt = transimpedance(AC_FREQ, 7e9, 5e5)
    write_wrdata(tmp_path / "ac.txt", "frequency", AC_FREQ, {"zt": zt})
    expected = measure.ac_figures(AC_FREQ, zt)
    assert figures(post("ac", tmp_path)) == pytest.approx(expected, rel=1e-5)
