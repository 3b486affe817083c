"""Behavioural lane model: block parameters at one corner, the compiled model, its agreement."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from apptia import measure, spicedata
from apptia.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "apptia.va"

# photodiode and pad, kept in the bench and out of the model's Cin
DEPLETION_F = 220e-15
PAD_F = 100e-15
PHOTODIODE_F = DEPLETION_F + PAD_F

REFERENCE_HZ = 100e6
# Poles, zeros and capacitances are fitted over the band that sets the lane's bandwidth.
FIT_BAND_HZ = (1e9, 6e9)
OTA_REFERENCE_HZ = 1e3
SENSE_BAND_HZ = (1e5, 3e6)
CTL_HZ = 1e5

# model parameters in the order of the Verilog-A source
PARAMETERS = ("gm1", "cgs1", "c1", "gm2", "a2", "f2", "a3", "f3", "cin",
              "r1", "tz_vo", "t1_vo", "t2_vo",
              "gpa1", "tz_pa1", "t1_pa1", "t2_pa1", "gpa2", "tz_pa2", "t1_pa2", "t2_pa2",
              "fsense", "gm_ota", "go_ota", "cint", "gm_sink")

# printed as figures, in the units their names carry
PRINTED = (("gm1_ms", "gm1", 1e3), ("cgs1_ff", "cgs1", 1e15), ("c1_ff", "c1", 1e15),
           ("gm2_ms", "gm2", 1e3), ("a2", "a2", 1), ("f2_ghz", "f2", 1e-9), ("a3", "a3", 1),
           ("f3_ghz", "f3", 1e-9), ("cin_ff", "cin", 1e15), ("r1_ohm", "r1", 1),
           ("tz_vo_ps", "tz_vo", 1e12), ("t1_vo_ps", "t1_vo", 1e12), ("t2_vo_ps", "t2_vo", 1e12),
           ("gpa1", "gpa1", 1), ("tz_pa1_ps", "tz_pa1", 1e12), ("t1_pa1_ps", "t1_pa1", 1e12),
           ("t2_pa1_ps", "t2_pa1", 1e12), ("gpa2", "gpa2", 1), ("tz_pa2_ps", "tz_pa2", 1e12),
           ("t1_pa2_ps", "t1_pa2", 1e12), ("t2_pa2_ps", "t2_pa2", 1e12), ("fsense_mhz", "fsense", 1e-6),
           ("gm_ota_us", "gm_ota", 1e6), ("cint_pf", "cint", 1e12), ("gm_sink_ms", "gm_sink", 1e3))


class ModelError(MeasureError):
    """A block result or a simulation the model cannot be built from."""


# Fits

def _least_squares(columns, target):
    matrix = np.stack(columns, axis=1)
    solution, *_ = np.linalg.lstsq(np.concatenate([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    return solution


def _at(freq, values, target):
    """Complex value at a frequency, interpolated on log frequency."""
    measure._check_inside(freq, target, "the reference frequency")
    x = np.log10(freq)
    return complex(np.interp(np.log10(target), x, values.real), np.interp(np.log10(target), x, values.imag))


def _in_band(freq, band, what):
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"{what}: fewer than 3 points between {band[0]:g} and {band[1]:g} Hz")
    return inside


def fit_pole(freq, response, reference_hz, band, what):
    """Gain and pole frequency of H0 / (1 + j f / fp), fitted to a complex response.

    The response must be nearly real at the reference frequency. 1/fp is the least-squares
    slope of Im(H0 / H) against f over the band.
    """
    freq, traces = measure._sweep(freq, {what: measure._complex_array(response, what)})
    response = traces[what]
    h0 = _at(freq, response, reference_hz)
    if h0 == 0:
        raise ModelError(f"{what} is zero at {reference_hz:g} Hz")
    if abs(h0.imag) > 0.2 * abs(h0.real):
        raise ModelError(f"{what} is not real at {reference_hz:g} Hz ({h0:.4g})")
    if np.any(response == 0):
        raise ModelError(f"{what} falls to zero inside the sweep")

    inside = _in_band(freq, band, what)
    f = freq[inside]

    # the reference point already carries the pole's phase, so refine H0 with the fit
    gain = h0.real
    for _ in range(3):
        slope = np.sum(f * np.imag(gain / response[inside])) / np.sum(f * f)
        if slope <= 0:
            raise ModelError(f"{what} shows no pole between {band[0]:g} and {band[1]:g} Hz")
        gain = (h0 * (1 + 1j * reference_hz * slope)).real
    return gain, 1.0 / slope


def fit_pole_pair(freq, response, reference_hz, band, what):
    """Gain and time constants of H0 (1 + s tz) / (1 + s t1 + s^2 t2^2), fitted to a response.

    The fit is linear in the coefficients (H D = H0 N over the band, real and imaginary
    parts together). A response that needs no s^2 term gets t2 = 0, a single pole with
    its zero. The zero may lie in either half-plane, the poles must be stable.
    """
    freq, traces = measure._sweep(freq, {what: measure._complex_array(response, what)})
    response = traces[what]
    h0 = _at(freq, response, reference_hz)
    if h0 == 0 or abs(h0.imag) > 0.2 * abs(h0.real):
        raise ModelError(f"{what} is not real at {reference_hz:g} Hz ({h0:.4g})")
    inside = _in_band(freq, band, what)
    s = 2j * np.pi * freq[inside]
    h = response[inside]
    sr = 2j * np.pi * reference_hz

    gain = h0.real
    for _ in range(3):
        a1, a2, tz = _least_squares([h * s, h * s * s, -gain * s], gain - h)
        if a2 <= 0:
            a2 = 0.0
            a1, tz = _least_squares([h * s, -gain * s], gain - h)
        if a1 <= 0:
            raise ModelError(f"{what} shows no stable pole between {band[0]:g} and {band[1]:g} Hz")
        gain = (h0 * (1 + a1 * sr + a2 * sr * sr) / (1 + tz * sr)).real
    return float(gain), float(tz), float(a1), float(np.sqrt(a2))


def pole_pair(gain, tz, t1, t2, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return gain * (1 + s * tz) / (1 + s * t1 + (s * t2) ** 2)


def booster_product(params, freq):
    """A2(s) A3(s) with one pole each."""
    s = 1j * np.asarray(freq, dtype=float)
    return params["a2"] / (1 + s / params["f2"]) * params["a3"] / (1 + s / params["f3"])


def input_admittance(params, freq):
    """(gm1 + s Cgs1)(1 - A2 A3) + gm2 + s Cin, the core's input with the DC loop left out."""
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    return ((params["gm1"] + s * params["cgs1"]) * (1 - booster_product(params, freq))
            + params["gm2"] + s * params["cin"])


def _gain_from_input(params, freq):
    """o2 per volt at the input: M1's drive into vo and the two stages."""
    s = 2j * np.pi * freq
    drive = (params["gm1"] + s * params["c1"]) * (1 - booster_product(params, freq))
    return (drive * pole_pair(params["r1"], params["tz_vo"], params["t1_vo"], params["t2_vo"], freq)
            * pole_pair(params["gpa1"], params["tz_pa1"], params["t1_pa1"], params["t2_pa1"], freq)
            * pole_pair(params["gpa2"], params["tz_pa2"], params["t1_pa2"], params["t2_pa2"], freq))


def lane_transimpedance(params, freq, photodiode_f=PHOTODIODE_F):
    """outp - outn per ampere of photocurrent, with the DC loop closed around the lane."""
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    gain = _gain_from_input(params, freq)
    sink = (params["gm_sink"] * params["gm_ota"] / (params["go_ota"] + s * params["cint"])
            / (1 + s / (2 * np.pi * params["fsense"])))
    vin = 1 / (input_admittance(params, freq) + s * photodiode_f + sink * gain)
    return gain * vin


# Block parameters

def core_parameters(freq, vin, vx, vy, vo, zout, photodiode_f=PHOTODIODE_F):
    """Input side (gm1, Cgs1, gm2, A2 and A3 with their poles, Cin), M1's drive into vo
    (gm1 and C1) and the vo node (R1, its zero and pole pair).

    vin, vx, vy and vo answer 1 A into the input, zout answers 1 A into vo alone.
    """
    traces = {name: measure._complex_array(values, name)
              for name, values in (("vin", vin), ("vx", vx), ("vy", vy), ("vo", vo), ("zout", zout))}
    freq, traces = measure._sweep(freq, traces)
    if np.any(traces["vin"] == 0) or np.any(traces["vx"] == 0) or np.any(traces["zout"] == 0):
        raise ModelError("the input, x or the output impedance is zero inside the sweep")

    a2, f2 = fit_pole(freq, traces["vx"] / traces["vin"], REFERENCE_HZ, FIT_BAND_HZ, "A2")
    a3, f3 = fit_pole(freq, traces["vy"] / traces["vx"], REFERENCE_HZ, FIT_BAND_HZ, "A3")
    if a2 <= 0:
        raise ModelError(f"A2 is {a2:.3g}, the pass device must carry the input to x in phase")
    if a3 >= 0:
        raise ModelError(f"A3 is {a3:.3g}, the booster must invert")

    # M1's current leaves vo through the output impedance
    drive = traces["vy"] - traces["vin"]
    if np.any(drive == 0):
        raise ModelError("vy equals the input inside the sweep")
    transfer = -traces["vo"] / traces["zout"] / drive
    gm1 = _at(freq, transfer, REFERENCE_HZ).real
    if gm1 <= 0:
        raise ModelError(f"gm1 comes out {gm1:.3g} S")
    inside = _in_band(freq, FIT_BAND_HZ, "M1's drive")
    omega = 2 * np.pi * freq[inside]
    c1 = float(np.sum(transfer[inside].imag * omega) / np.sum(omega * omega))

    # The vo section is fitted to vo per unit of the modelled drive, not to the impedance
    # alone, so it takes up the part of M1's drain current that gm1 + s C1 leaves out. Fitted
    # to the impedance, the model peaked 0.72 dB over the lane at ff_cold.
    s = 2j * np.pi * freq
    per_drive = -traces["vo"] / ((gm1 + s * c1) * drive)
    r1, tz_vo, t1_vo, t2_vo = fit_pole_pair(freq, per_drive, REFERENCE_HZ, FIT_BAND_HZ, "vo per drive")

    # gm2 is the rest of the input conductance, with M4 and the sink's output conductance
    admittance = 1.0 / traces["vin"]
    params = {"gm1": gm1, "cgs1": 0.0, "c1": c1, "gm2": 0.0, "a2": a2, "f2": f2, "a3": a3, "f3": f3,
              "cin": 0.0, "r1": r1, "tz_vo": tz_vo, "t1_vo": t1_vo, "t2_vo": t2_vo}
    params["gm2"] = _at(freq, admittance - input_admittance(params, freq), REFERENCE_HZ).real
    if params["gm2"] < 0:
        raise ModelError(f"gm2 comes out {params['gm2']:.3g} S, below zero")

    # Cgs1 is lifted by the booster, Cin is the rest of the input's capacitance
    s = 2j * np.pi * freq[inside]
    booster = 1 - booster_product(params, freq[inside])
    rest = admittance[inside] - input_admittance(params, freq[inside])
    cgs1, cin = _least_squares([s * booster, s], rest)
    params["cgs1"] = float(cgs1)
    params["cin"] = float(cin) - photodiode_f
    if params["cgs1"] < 0 or params["cin"] < 0:
        raise ModelError(f"Cgs1 {cgs1 * 1e15:.1f} fF and Cin {params['cin'] * 1e15:.1f} fF "
                         "must not be below zero")
    return params


def pa_parameters(freq, o1, o2):
    """Gain, zero and pole pair of each post-amplifier stage; o1 and o2 answer 1 V on
    stage 1's input."""
    freq, traces = measure._sweep(freq, {"o1": measure._complex_array(o1, "o1"),
                                         "o2": measure._complex_array(o2, "o2")})
    if np.any(traces["o1"] == 0):
        raise ModelError("stage 1's output is zero inside the sweep")
    params = {}
    for stage, response in (("pa1", traces["o1"]), ("pa2", traces["o2"] / traces["o1"])):
        gain, tz, t1, t2 = fit_pole_pair(freq, response, REFERENCE_HZ, FIT_BAND_HZ, f"stage {stage[-1]}")
        params |= {f"g{stage}": gain, f"tz_{stage}": tz, f"t1_{stage}": t1, f"t2_{stage}": t2}
    return params


def dcloop_parameters(freq_ota, iota, freq_ctl, ictl, isink):
    """OTA Gm and sense pole, ctl's conductance and capacitance, and the sink's gm.

    iota is the current into a held ctl for 1 V across the sensed outputs. ictl and isink
    are the currents into the sources that hold ctl and the sink's drain, for 1 V on ctl.
    """
    gm_ota, fsense = fit_pole(freq_ota, iota, OTA_REFERENCE_HZ, SENSE_BAND_HZ, "OTA")
    if gm_ota <= 0:
        raise ModelError(f"the OTA's Gm is {gm_ota:.3g} S, the loop would not cancel")

    freq_ctl, traces = measure._sweep(freq_ctl, {"ictl": measure._complex_array(ictl, "ictl"),
                                                 "isink": measure._complex_array(isink, "isink")})
    admittance = -traces["ictl"]
    go_ota = _at(freq_ctl, admittance, OTA_REFERENCE_HZ).real
    cint = _at(freq_ctl, admittance, CTL_HZ).imag / (2 * np.pi * CTL_HZ)
    gm_sink = -_at(freq_ctl, traces["isink"], OTA_REFERENCE_HZ).real
    if cint <= 0 or gm_sink <= 0:
        raise ModelError(f"ctl capacitance {cint:.3g} F and sink gm {gm_sink:.3g} S must be positive")
    return {"fsense": fsense, "gm_ota": gm_ota, "go_ota": max(go_ota, 0.0), "cint": cint,
            "gm_sink": gm_sink}


def agreement_pct(model_value, lane_value):
    """Absolute model error as a share of the transistor lane's figure (bandwidth, low cutoff)."""
    if not lane_value > 0 or not model_value > 0:
        raise ModelError(f"figures must be positive (model {model_value}, lane {lane_value})")
    return 100.0 * abs(model_value - lane_value) / lane_value


def model_card(params, name="apptia_lane"):
    missing = [key for key in PARAMETERS if key not in params]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    values = " ".join(f"{key}={params[key]:.6g}" for key in PARAMETERS)
    return f".model {name} apptia_model {values}"


# Simulation

_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|measure.*failed", re.I | re.M)
_ECHO = re.compile(r"^(\w+) = (\S+)$", re.M)


def compile_model(folder):
    osdi = Path(folder) / "apptia.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise ModelError(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")
    return osdi


def run_deck(name, folder, substitutions, environment=None):
    """Fill in a deck from benches/model, run it in the folder, and return its echoed values."""
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z]+@", text)))
    if left:
        raise ModelError(f"{name}.sp: nothing given for {', '.join(left)}")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    # ngspice's notes on stderr can land inside an echoed line when both share one file, so
    # the echoes are read from stdout alone and both files are searched for errors.
    log = Path(folder) / f"{name}.log"
    err = Path(folder) / f"{name}.err"
    with log.open("w") as out_handle, err.open("w") as err_handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out_handle,
                                stderr=err_handle, env=environment)
    output = log.read_text()
    if result.returncode != 0 or _ERROR.search(output) or _ERROR.search(err.read_text()):
        raise ModelError(f"{name}.sp failed, see {log} and {err}")
    return {key: float(value) for key, value in _ECHO.findall(output)}


def _need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{deck}.sp printed no {', '.join(missing)}")
    return values


def extract(folder, header, netlist):
    """Every model parameter, from the block decks at the corner of the header."""
    common = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}

    core = _need(run_deck("core", folder, common | {"PARAMS": ""}),
                 ("out_offset_mv", "gate_v", "in_v", "vo_v", "ref_v", "out_cm_v"), "core")
    if abs(core["out_offset_mv"]) > 1:
        raise ModelError(f"the sink gate search left {core['out_offset_mv']:.2f} mV at the output")
    freq, data = spicedata.read(Path(folder) / "core_input.txt", "frequency", ("vin", "vx", "vy", "vo"))
    freq_out, out = spicedata.read(Path(folder) / "core_output.txt", "frequency", ("zout",))
    if not np.array_equal(freq, freq_out):
        raise ModelError("the core's two sweeps differ in frequency")
    params = core_parameters(freq, data["vin"], data["vx"], data["vy"], data["vo"], out["zout"])

    levels = (f".param vo_level={core['vo_v']:.6f}\n"
              f".param in_level={core['in_v']:.6f}\n.param out_level={core['out_cm_v']:.6f}\n"
              f".param gate_level={core['gate_v']:.6f}")
    run_deck("pa", folder, common | {"PARAMS": levels})
    freq, data = spicedata.read(Path(folder) / "pa.txt", "frequency", ("o1", "o2"))
    params.update(pa_parameters(freq, data["o1"], data["o2"]))

    run_deck("dcloop", folder, common | {"PARAMS": levels})
    freq_ota, ota = spicedata.read(Path(folder) / "dcloop_ota.txt", "frequency", ("iota",))
    freq_ctl, ctl = spicedata.read(Path(folder) / "dcloop_ctl.txt", "frequency", ("ictl", "isink"))
    params.update(dcloop_parameters(freq_ota, ota["iota"], freq_ctl, ctl["ictl"], ctl["isink"]))
    return params


def model_ac(folder, params, osdi, depletion_f=DEPLETION_F):
    run_deck("model_ac", folder, {"ROOT": ROOT, "OSDI": osdi, "MODEL": model_card(params),
                                  "CDEP": f"{depletion_f * 1e15:g}f"})
    freq, data = spicedata.read(Path(folder) / "model_ac.txt", "frequency", ("zt",))
    return measure.ac_figures(freq, data["zt"])


def lane_ac(folder, header, netlist, depletion_f=DEPLETION_F, environment=None):
    run_deck("lane", folder, {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT,
                              "CDEP": f"{depletion_f * 1e15:g}f"}, environment)
    freq, data = spicedata.read(Path(folder) / "lane_ac.txt", "frequency", ("zt",))
    return measure.ac_figures(freq, data["zt"])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"apptia.model: {missing.args[0]} is not set; run it as signoff's model bench",
              file=sys.stderr)
        return 2

    try:
        osdi = compile_model(folder)
        params = extract(folder, header, netlist)
        (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
        model = model_ac(folder, params, osdi)
        lane = lane_ac(folder, header, netlist)
        error = agreement_pct(model["bw_ghz"], lane["bw_ghz"])
    except MeasureError as error_text:
        print(f"apptia.model: {error_text}", file=sys.stderr)
        return 1

    for name, key, scale in PRINTED:
        print(f"{name} = {params[key] * scale:.6g}")
    print(f"lane_zt_dbohm = {lane['zt_dbohm']:.4f}")
    print(f"lane_bw_ghz = {lane['bw_ghz']:.4f}")
    print(f"lane_f_low_mhz = {lane['f_low_mhz']:.4f}")
    print(f"zt_dbohm = {model['zt_dbohm']:.4f}")
    print(f"bw_ghz = {model['bw_ghz']:.4f}")
    print(f"peak_db = {model['peak_db']:.4f}")
    print(f"f_low_mhz = {model['f_low_mhz']:.4f}")
    print(f"bw_error_pct = {error:.3f}")
    print(f"lane_peak_db = {lane['peak_db']:.4f}")
    print(f"peak_error_db = {model['peak_db'] - lane['peak_db']:.4f}")
    print(f"f_low_error_pct = {agreement_pct(model['f_low_mhz'], lane['f_low_mhz']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
