import os
import subprocess

import numpy as np
import pytest

from apptia import measure, model, spicedata

FREQ = np.logspace(7, np.log10(40e9), 141)

CORE = {"gm1": 7e-3, "cgs1": 55e-15, "c1": 40e-15, "gm2": 6e-3, "a2": 4.0, "f2": 4e9, "a3": -1.5,
        "f3": 6e9, "cin": 250e-15, "r1": 320.0, "tz_vo": 13e-12, "t1_vo": 38e-12, "t2_vo": 23e-12}
LANE = CORE | {"gpa1": 1.8, "tz_pa1": 32e-12, "t1_pa1": 28e-12, "t2_pa1": 20e-12, "gpa2": 2.0,
               "tz_pa2": 10e-12, "t1_pa2": 33e-12, "t2_pa2": 0.0, "fsense": 2e6, "gm_ota": 2.8e-6,
               "go_ota": 5e-9, "cint": 17e-12, "gm_sink": 6.5e-3}


def core_block(params, freq=FREQ, photodiode_f=model.PHOTODIODE_F):
    """What the core deck would write for a core that follows the model exactly."""
    s = 1j * freq
    vin = 1 / (model.input_admittance(params, freq) + 2 * np.pi * s * photodiode_f)
    vx = params["a2"] / (1 + s / params["f2"]) * vin
    vy = params["a3"] / (1 + s / params["f3"]) * vx
    zout = model.pole_pair(params["r1"], params["tz_vo"], params["t1_vo"], params["t2_vo"], freq)
    vo = -(params["gm1"] + 2 * np.pi * s * params["c1"]) * (vy - vin) * zout
    return vin, vx, vy, vo, zout


# Pole fits

@pytest.mark.parametrize("gain, pole", [(3.0, 5e9), (-1.5, 7e9), (0.25, 2e9)])
def test_one_pole_is_fitted_exactly(gain, pole):
    fitted_gain, fitted_pole = model.fit_pole(FREQ, gain / (1 + 1j * FREQ / pole), 1e8, (1e9, 6e9), "h")
    # the 100 MHz value carries the pole's 1e8/fp of phase, a few 1e-4 of gain
    assert fitted_gain == pytest.approx(gain, rel=1e-3)
    assert fitted_pole == pytest.approx(pole, rel=1e-3)


@pytest.mark.parametrize("gain, tz, t1, t2", [(1.9, 32e-12, 28e-12, 20e-12), (-2.1, -8e-12, 30e-12, 18e-12),
                                              (320.0, 13e-12, 38e-12, 23e-12)])
def test_pole_pair_is_fitted_exactly(gain, tz, t1, t2):
    response = model.pole_pair(gain, tz, t1, t2, FREQ)
    got = model.fit_pole_pair(FREQ, response, 1e8, (1e9, 6e9), "h")
    assert got == pytest.approx((gain, tz, t1, t2), rel=1e-3)


def test_one_pole_with_a_zero_gets_no_square_term():
    response = model.pole_pair(2.0, 10e-12, 33e-12, 0.0, FREQ)
    got = model.fit_pole_pair(FREQ, response, 1e8, (1e9, 6e9), "h")
    assert got[:3] == pytest.approx((2.0, 10e-12, 33e-12), rel=1e-3)
    assert got[3] == 0.0


def test_pole_pair_of_an_unstable_response_is_an_error():
    response = model.pole_pair(2.0, 0.0, -30e-12, 20e-12, FREQ)
    with pytest.raises(model.ModelError, match="no stable pole"):
        model.fit_pole_pair(FREQ, response, 1e8, (1e9, 6e9), "h")


def test_rising_response_has_no_pole():
    with pytest.raises(model.ModelError, match="no pole"):
        model.fit_pole(FREQ, 2 * (1 + 1j * FREQ / 5e9), 1e8, (1e9, 6e9), "h")


def test_band_outside_the_sweep_is_an_error():
    with pytest.raises(model.ModelError, match="fewer than 3 points"):
        model.fit_pole(FREQ, 2 / (1 + 1j * FREQ / 5e9), 1e8, (50e9, 60e9), "h")


# Core parameters

def test_core_parameters_come_back():
    got = model.core_parameters(FREQ, *core_block(CORE))
    for key, value in CORE.items():
        assert got[key] == pytest.approx(value, rel=0.01), key


def test_booster_off_leaves_a_plain_common_gate_input():
    # with A3 = 0 the input is gm1 + gm2, so 1 A gives 1 / 13 mS = 76.9 Ohm at low frequency
    plain = CORE | {"a3": 0.0, "cgs1": 0.0}
    admittance = model.input_admittance(plain, np.array([1e6]))[0]
    assert admittance.real == pytest.approx(13e-3, rel=1e-6)
    assert 1 / abs(admittance) == pytest.approx(76.92, rel=1e-3)


def test_booster_lowers_the_input_by_one_plus_a2a3():
    boosted = model.input_admittance(CORE, np.array([1e6]))[0].real
    assert boosted == pytest.approx(7e-3 * (1 + 4.0 * 1.5) + 6e-3, rel=1e-4)


def test_photodiode_stays_out_of_cin():
    # the same core read with 100 fF more photodiode than was simulated gives 100 fF less Cin
    got = model.core_parameters(FREQ, *core_block(CORE), photodiode_f=model.PHOTODIODE_F + 100e-15)
    assert got["cin"] == pytest.approx(CORE["cin"] - 100e-15, rel=0.01)


def test_booster_of_the_wrong_sign_is_an_error():
    with pytest.raises(model.ModelError, match="booster must invert"):
        model.core_parameters(FREQ, *core_block(CORE | {"a3": 1.5}))


def test_garbled_core_result_is_an_error():
    vin, vx, vy, vo, zout = core_block(CORE)
    vx = vx.copy()
    vx[40] = np.nan
    with pytest.raises(measure.MeasureError, match="NaN"):
        model.core_parameters(FREQ, vin, vx, vy, vo, zout)


def test_short_core_result_is_an_error():
    vin, vx, vy, vo, zout = core_block(CORE)
    with pytest.raises(measure.MeasureError, match="points"):
        model.core_parameters(FREQ, vin, vx[:-1], vy, vo, zout)


# Post-amplifier and DC loop

def test_stage_gains_and_poles_come_back():
    o1 = model.pole_pair(-1.8, 32e-12, 28e-12, 20e-12, FREQ)
    o2 = o1 * model.pole_pair(2.1, 10e-12, 30e-12, 15e-12, FREQ)
    got = model.pa_parameters(FREQ, o1, o2)
    want = {"gpa1": -1.8, "tz_pa1": 32e-12, "t1_pa1": 28e-12, "t2_pa1": 20e-12,
            "gpa2": 2.1, "tz_pa2": 10e-12, "t1_pa2": 30e-12, "t2_pa2": 15e-12}
    for key, value in want.items():
        assert got[key] == pytest.approx(value, rel=1e-3), key


def test_dc_loop_parameters_come_back():
    freq = np.logspace(3, 9, 121)
    iota = 2.8e-6 / (1 + 1j * freq / 2e6)
    # currents into the holding sources: ctl takes -(go + sC), the sink's drain -gm
    ictl = -(5e-9 + 2j * np.pi * freq * 17e-12)
    isink = -6.5e-3 * np.ones_like(freq, dtype=complex)
    got = model.dcloop_parameters(freq, iota, freq, ictl, isink)
    assert got["gm_ota"] == pytest.approx(2.8e-6, rel=1e-3)
    assert got["fsense"] == pytest.approx(2e6, rel=0.01)
    assert got["cint"] == pytest.approx(17e-12, rel=1e-3)
    assert got["gm_sink"] == pytest.approx(6.5e-3, rel=1e-6)


def test_ota_of_the_wrong_sign_is_an_error():
    freq = np.logspace(3, 9, 121)
    with pytest.raises(model.ModelError, match="would not cancel"):
        model.dcloop_parameters(freq, -2.8e-6 / (1 + 1j * freq / 2e6), freq,
                                -(2j * np.pi * freq * 17e-12), -6.5e-3 * np.ones(freq.size))


# Agreement figure

@pytest.mark.parametrize("model_bw, lane_bw, error", [(5.5, 5.0, 10.0), (4.5, 5.0, 10.0),
                                                      (5.2, 5.0, 4.0), (5.0, 5.2, 3.846)])
def test_error_is_taken_over_the_lane(model_bw, lane_bw, error):
    assert model.agreement_pct(model_bw, lane_bw) == pytest.approx(error, rel=1e-3)


def test_missing_bandwidth_is_an_error():
    with pytest.raises(model.ModelError):
        model.agreement_pct(5.0, 0.0)
    with pytest.raises(model.ModelError):
        model.agreement_pct(float("nan"), 5.0)


def test_card_needs_every_parameter():
    partial = dict(LANE)
    del partial["cint"]
    with pytest.raises(model.ModelError, match="cint"):
        model.model_card(partial)


# Block results on disk

def test_missing_block_result_is_an_error(tmp_path):
    with pytest.raises(spicedata.SpiceDataError, match="no such file"):
        spicedata.read(tmp_path / "core_input.txt", "frequency", ("vin", "vx", "vy", "vo"))


def test_block_deck_that_printed_nothing_is_an_error():
    with pytest.raises(model.ModelError, match="printed no gate_v"):
        model._need({"in_v": 0.2}, ("in_v", "gate_v"), "core")


def test_deck_left_unfilled_is_an_error(tmp_path):
    with pytest.raises(model.ModelError, match="@HEADER@"):
        model.run_deck("core", tmp_path, {"ROOT": model.ROOT})


def _fake_ngspice(stdout_text, stderr_text, code=0):
    def run(command, cwd, stdout, stderr, env):
        stdout.write(stdout_text)
        stderr.write(stderr_text)
        return subprocess.CompletedProcess(command, code)
    return run


FILLED = {"HEADER": "* header", "NETLIST": "* netlist", "ROOT": model.ROOT, "PARAMS": ""}


def test_deck_echoes_read_apart_from_notes(tmp_path, monkeypatch):
    # ngspice's gmin note once landed inside "vo_v = 0.934151" when both streams shared a file
    monkeypatch.setattr(model.subprocess, "run", _fake_ngspice(
        "in_v = 0.308625\nvo_v = 0.934151\n", "Note: Starting dynamic gmin stepping\n"))
    values = model.run_deck("core", tmp_path, FILLED)
    assert values == {"in_v": 0.308625, "vo_v": 0.934151}


def test_deck_error_on_stderr_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.subprocess, "run", _fake_ngspice(
        "vo_v = 0.934151\n", "Error: timestep too small\n"))
    with pytest.raises(model.ModelError, match="core.sp failed"):
        model.run_deck("core", tmp_path, FILLED)


def test_bench_outside_signoff_stops(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 2


# The compiled model

def _model_ac(tmp_path, params, photodiode=True):
    osdi = model.compile_model(tmp_path)
    deck = tmp_path / "check.sp"
    load = "cpd in 0 320f\n" if photodiode else ""
    deck.write_text(
        "model check\n.control\npre_osdi " + str(osdi) + "\n.endc\n"
        "ipd 0 in dc 0 ac 1\n" + load + "nlane in outp outn apptia_lane\n" + model.model_card(params) + "\n"
        ".control\nset wr_singlescale\nset wr_vecnames\nac dec 20 1k 40g\n"
        "let zin = v(in)\nlet zt = v(outp) - v(outn)\nwrdata check.txt zin zt\n.endc\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    return spicedata.read(tmp_path / "check.txt", "frequency", ("zin", "zt"))


def test_compiled_model_without_booster_is_a_common_gate_stage(tmp_path):
    # no booster, no DC loop, no capacitance: Zin = 1 / (gm1 + gm2) = 76.9 Ohm and
    # Zt = gm1 / (gm1 + gm2) x R1 x 1.8 x 2.0 = 620.3 Ohm, both flat to 100 MHz
    flat = {"tz_vo": 0.0, "t1_vo": 1e-15, "t2_vo": 0.0, "tz_pa1": 0.0, "t1_pa1": 1e-15, "t2_pa1": 0.0,
            "tz_pa2": 0.0, "t1_pa2": 1e-15, "t2_pa2": 0.0}
    plain = LANE | flat | {"a3": 0.0, "cgs1": 0.0, "c1": 0.0, "cin": 0.0, "gm_sink": 0.0,
                           "f2": 1e12, "f3": 1e12}
    freq, data = _model_ac(tmp_path, plain, photodiode=False)
    index = int(np.argmin(np.abs(freq - 1e8)))
    assert abs(data["zin"][index]) == pytest.approx(1 / 13e-3, rel=1e-3)
    assert data["zt"][index].real == pytest.approx(7 / 13 * 320 * 1.8 * 2.0, rel=1e-3)


def test_compiled_model_matches_its_equations(tmp_path):
    freq, data = _model_ac(tmp_path, LANE)
    zt = model.lane_transimpedance(LANE, freq)
    assert np.allclose(data["zt"], zt, rtol=1e-3, atol=1e-3)
    figures = measure.ac_figures(freq, data["zt"])
    assert 0.1 < figures["f_low_mhz"] < 1.0


def test_compiled_model_in_transient_follows_its_ac(tmp_path):
    # a 1 uA sine at 1 GHz must come out at |Zt(1 GHz)| uV once the start has died away
    osdi = model.compile_model(tmp_path)
    deck = tmp_path / "tran.sp"
    deck.write_text(
        "model tran\n.control\npre_osdi " + str(osdi) + "\n.endc\n"
        "ipd 0 in dc 0.5m sin(0.5m 1u 1g)\ncpd in 0 320f\nnlane in outp outn apptia_lane\n"
        + model.model_card(LANE) + "\n"
        ".control\nset wr_singlescale\nset wr_vecnames\ntran 2p 12n 0 2p\n"
        "let vd = v(outp) - v(outn)\nwrdata tran.txt vd\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stdout + result.stderr
    t, data = spicedata.read(tmp_path / "tran.txt", "time", ("vd",))
    late = t > 10e-9
    amplitude = (data["vd"][late].max() - data["vd"][late].min()) / 2
    expected = abs(model.lane_transimpedance(LANE, np.array([1e9]))[0]) * 1e-6
    assert amplitude == pytest.approx(expected, rel=0.01)
