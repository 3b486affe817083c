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
PHOTODIODE_F = 320e-15

REFERENCE_HZ = 100e6
# Poles and Cin are fitted over the band that sets the lane's bandwidth. Up to 10 GHz the
# fits lean on the vo node's and stage 1's second-order fall and miss by up to 10 %.
FIT_BAND_HZ = (1e9, 6e9)
OTA_REFERENCE_HZ = 1e3
SENSE_BAND_HZ = (1e5, 3e6)
CTL_HZ = 1e5

# model parameters in the order of the Verilog-A source
PARAMETERS = ("gm1", "gm2", "a2", "f2", "a3", "f3", "cin", "r1", "co", "gpa1", "fpa1",
              "gpa2", "fpa2", "fsense", "gm_ota", "go_ota", "cint", "gm_sink")

# printed as figures, in the units their names carry
PRINTED = (("gm1_ms", "gm1", 1e3), ("gm2_ms", "gm2", 1e3), ("a2", "a2", 1), ("f2_ghz", "f2", 1e-9),
           ("a3", "a3", 1), ("f3_ghz", "f3", 1e-9), ("cin_ff", "cin", 1e15), ("r1_ohm", "r1", 1),
           ("co_ff", "co", 1e15), ("gpa1", "gpa1", 1), ("fpa1_ghz", "fpa1", 1e-9), ("gpa2", "gpa2", 1),
           ("fpa2_ghz", "fpa2", 1e-9), ("fsense_mhz", "fsense", 1e-6), ("gm_ota_us", "gm_ota", 1e6),
           ("cint_pf", "cint", 1e12), ("gm_sink_ms", "gm_sink", 1e3))


class ModelError(MeasureError):
    """A block result or a simulation the model cannot be built from."""


# Fits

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


def booster_product(params, freq):
    """A2(s) A3(s) with one pole each."""
    s = 1j * np.asarray(freq, dtype=float)
    return params["a2"] / (1 + s / params["f2"]) * params["a3"] / (1 + s / params["f3"])


def input_admittance(params, freq):
    """gm1 (1 - A2 A3) + gm2 + s Cin, the core's input with the DC loop left out."""
    freq = np.asarray(freq, dtype=float)
    return (params["gm1"] * (1 - booster_product(params, freq)) + params["gm2"]
            + 2j * np.pi * freq * params["cin"])


# Block parameters

def core_parameters(freq, vin, vx, vy, vo, zout, photodiode_f=PHOTODIODE_F):
    """gm1, gm2, A2 and A3 with their poles, Cin, R1 and the vo node's capacitance.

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
    r1, f_out = fit_pole(freq, traces["zout"], REFERENCE_HZ, FIT_BAND_HZ, "vo impedance")

    # M1's current leaves vo through the output impedance
    i1 = -_at(freq, traces["vo"], REFERENCE_HZ) / _at(freq, traces["zout"], REFERENCE_HZ)
    drive = _at(freq, traces["vy"] - traces["vin"], REFERENCE_HZ)
    gm1 = (i1 / drive).real
    if gm1 <= 0:
        raise ModelError(f"gm1 comes out {gm1:.3g} S")

    # gm2 is the rest of the input conductance, with M4 and the sink's output conductance
    admittance = 1.0 / traces["vin"]
    gm2 = _at(freq, admittance, REFERENCE_HZ).real - gm1 * (1 - a2 * a3)
    if gm2 < 0:
        raise ModelError(f"gm2 comes out {gm2:.3g} S, below zero")

    params = {"gm1": gm1, "gm2": gm2, "a2": a2, "f2": f2, "a3": a3, "f3": f3, "cin": 0.0,
              "r1": r1, "co": 1.0 / (2 * np.pi * r1 * f_out)}

    # Cin: what the input's susceptance holds beyond the booster, less the photodiode
    inside = _in_band(freq, FIT_BAND_HZ, "Cin")
    omega = 2 * np.pi * freq[inside]
    rest = np.imag(admittance[inside] - input_admittance(params, freq[inside]))
    params["cin"] = float(np.sum(rest * omega) / np.sum(omega * omega)) - photodiode_f
    if params["cin"] < 0:
        raise ModelError(f"Cin comes out {params['cin'] * 1e15:.1f} fF, below zero")
    return params


def pa_parameters(freq, o1, o2):
    """Gain and pole of each post-amplifier stage; o1 and o2 answer 1 V on stage 1's input."""
    freq, traces = measure._sweep(freq, {"o1": measure._complex_array(o1, "o1"),
                                         "o2": measure._complex_array(o2, "o2")})
    if np.any(traces["o1"] == 0):
        raise ModelError("stage 1's output is zero inside the sweep")
    gpa1, fpa1 = fit_pole(freq, traces["o1"], REFERENCE_HZ, FIT_BAND_HZ, "stage 1")
    gpa2, fpa2 = fit_pole(freq, traces["o2"] / traces["o1"], REFERENCE_HZ, FIT_BAND_HZ, "stage 2")
    return {"gpa1": gpa1, "fpa1": fpa1, "gpa2": gpa2, "fpa2": fpa2}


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


def agreement_pct(model_bw, lane_bw):
    """Model bandwidth error as a share of the transistor lane's."""
    if not lane_bw > 0 or not model_bw > 0:
        raise ModelError(f"bandwidths must be positive (model {model_bw}, lane {lane_bw})")
    return 100.0 * abs(model_bw - lane_bw) / lane_bw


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


def run_deck(name, folder, substitutions):
    """Fill in a deck from benches/model, run it in the folder, and return its echoed values."""
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z]+@", text)))
    if left:
        raise ModelError(f"{name}.sp: nothing given for {', '.join(left)}")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or _ERROR.search(output):
        raise ModelError(f"{name}.sp failed, see {log}")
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

    levels = (f".param vo_level={core['vo_v']:.6f}\n.param ref_level={core['ref_v']:.6f}\n"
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


def model_ac(folder, params, osdi):
    run_deck("model_ac", folder, {"ROOT": ROOT, "OSDI": osdi, "MODEL": model_card(params)})
    freq, data = spicedata.read(Path(folder) / "model_ac.txt", "frequency", ("zt",))
    return measure.ac_figures(freq, data["zt"])


def lane_ac(folder, header, netlist):
    run_deck("lane", folder, {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT})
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
