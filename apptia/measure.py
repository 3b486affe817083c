"""Figures of merit from simulated waveforms and sweeps."""

import numpy as np

REFERENCE_HZ = 100e6
HALF_POWER_DB = 10.0 * np.log10(2.0)
NOISE_BAND_HZ = (1e3, 5e9)
SUPPLY_BAND_HZ = (1e6, 10e9)
COUPLING_BAND_HZ = (1e6, 10e9)
WHOLE_BAND_MIN_HZ = 20e9
PHASE_STEPS_PER_BIT = 64

# Band ends closer than this (relative) to the sweep ends are taken as the sweep ends,
# because wrdata rounds the scale to nine digits.
END_TOLERANCE = 1e-6


class MeasureError(ValueError):
    """A figure that cannot be measured from the data given."""


class NotStarted(MeasureError):
    """A bias that is still dead at the end of its run."""


# Input checks

def _vector(values, name, dtype):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} holds a value that is not a number") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _real_array(values, name):
    if np.iscomplexobj(values):
        raise MeasureError(f"{name} is complex, a real vector is needed")
    return _vector(values, name, float)


def _complex_array(values, name):
    return _vector(values, name, complex)


def _sweep(freq, traces, minimum_points=3):
    """Check a frequency sweep and its traces, and return them sorted by frequency."""
    freq = _real_array(freq, "frequency")
    if freq.size < minimum_points:
        raise MeasureError(f"{freq.size} frequency points, at least {minimum_points} needed")
    for name, trace in traces.items():
        if trace.shape != freq.shape:
            raise MeasureError(f"{name} has {trace.size} points, frequency has {freq.size}")
    if np.any(freq <= 0):
        raise MeasureError("frequency must be positive for a log-frequency sweep")

    order = np.argsort(freq, kind="stable")
    freq = freq[order]
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency points repeat")
    return freq, {name: trace[order] for name, trace in traces.items()}


def _check_inside(freq, target, what):
    low, high = freq[0], freq[-1]
    if target < low * (1 - END_TOLERANCE) or target > high * (1 + END_TOLERANCE):
        raise MeasureError(f"{what} at {target:g} Hz lies outside the sweep ({low:g} to {high:g} Hz)")
    return min(max(target, low), high)


def _interp_log(freq, values, target):
    return float(np.interp(np.log10(target), np.log10(freq), values))


def _crossing_log(f_a, f_b, level_a, level_b, threshold):
    """Frequency where a level interpolated linearly on log frequency meets the threshold."""
    fraction = (level_a - threshold) / (level_a - level_b)
    return float(10 ** (np.log10(f_a) + fraction * (np.log10(f_b) - np.log10(f_a))))


# Transimpedance

def _db_at_reference(freq, zt):
    _check_inside(freq, REFERENCE_HZ, "the reference frequency")
    level_db = 20 * np.log10(np.maximum(np.abs(zt), np.finfo(float).tiny))
    return level_db, _interp_log(freq, level_db, REFERENCE_HZ)


def _peak_above(freq, level_db, start):
    """Largest level above the start index, refined by a parabola on log frequency."""
    index = start + int(np.argmax(level_db[start:]))
    peak = level_db[index]
    if start < index < freq.size - 1:
        x = np.log10(freq[index - 1:index + 2])
        y = level_db[index - 1:index + 2]
        curvature, slope, offset = np.polyfit(x, y, 2)
        if curvature < 0:
            vertex = -slope / (2 * curvature)
            if x[0] < vertex < x[2]:
                peak = max(peak, offset - slope ** 2 / (4 * curvature))
    return float(peak)


def ac_figures(freq, zt):
    """zt_dbohm, bw_ghz, peak_db and f_low_mhz of a complex transimpedance in ohms."""
    freq, traces = _sweep(freq, {"zt": _complex_array(zt, "zt")})
    level_db, reference_db = _db_at_reference(freq, traces["zt"])
    threshold = reference_db - HALF_POWER_DB

    # outp rises with the photocurrent. |zt| alone would also pass a lane with its outputs
    # exchanged, so the sign is checked at the reference.
    at_reference = complex(_interp_log(freq, traces["zt"].real, REFERENCE_HZ),
                           _interp_log(freq, traces["zt"].imag, REFERENCE_HZ))
    if at_reference.real <= 0:
        raise MeasureError(f"zt lies at {np.degrees(np.angle(at_reference)):.0f} deg at 100 MHz, "
                           f"so outp falls as the photocurrent rises (outp and outn exchanged)")

    # Working copy with the reference point placed exactly
    above = freq > REFERENCE_HZ
    below = freq < REFERENCE_HZ
    up_freq = np.concatenate(([REFERENCE_HZ], freq[above]))
    up_db = np.concatenate(([reference_db], level_db[above]))
    down_freq = np.concatenate(([REFERENCE_HZ], freq[below][::-1]))
    down_db = np.concatenate(([reference_db], level_db[below][::-1]))

    def first_fall(walk_freq, walk_db, direction, end, edge):
        fallen = np.nonzero(walk_db <= threshold)[0]
        if fallen.size == 0:
            raise MeasureError(f"|zt| never falls {HALF_POWER_DB:.2f} dB below its 100 MHz value "
                               f"{direction} to {end:g} Hz, so there is no {edge} cutoff")
        i = fallen[0]
        return _crossing_log(walk_freq[i - 1], walk_freq[i], walk_db[i - 1], walk_db[i], threshold)

    f_high = first_fall(up_freq, up_db, "up", freq[-1], "upper")
    f_low = first_fall(down_freq, down_db, "down", freq[0], "lower")

    # Peaking anywhere in the passband: the upper edge and the bump the DC loop and the
    # low-frequency gain step can leave under 100 MHz both count.
    peak_high_db = max(0.0, _peak_above(up_freq, up_db, 0) - reference_db)
    peak_low_db = max(0.0, _peak_above(down_freq[::-1], down_db[::-1], 0) - reference_db)

    return {
        "zt_dbohm": reference_db,
        "bw_ghz": f_high / 1e9,
        "peak_db": max(peak_high_db, peak_low_db),
        "f_low_mhz": f_low / 1e6,
        "peak_low_db": peak_low_db,
    }


# Noise

def integrated_noise(freq, onoise_spectrum, f_start, f_stop):
    """Rms output noise in V from a density in V/sqrt(Hz), integrated from f_start to f_stop."""
    density = _real_array(onoise_spectrum, "onoise_spectrum")
    if np.any(density < 0):
        raise MeasureError("onoise_spectrum holds negative values, so it is no noise density")
    freq, traces = _sweep(freq, {"onoise_spectrum": density}, minimum_points=2)
    psd = traces["onoise_spectrum"] ** 2
    if not f_start < f_stop:
        raise MeasureError(f"noise band {f_start:g} to {f_stop:g} Hz is empty")
    f_start = _check_inside(freq, f_start, "the noise band start")
    f_stop = _check_inside(freq, f_stop, "the noise band end")

    inside = (freq > f_start) & (freq < f_stop)
    band_freq = np.concatenate(([f_start], freq[inside], [f_stop]))
    band_psd = np.concatenate(([_interp_log(freq, psd, f_start)], psd[inside],
                               [_interp_log(freq, psd, f_stop)]))
    power = np.sum(0.5 * (band_psd[1:] + band_psd[:-1]) * np.diff(band_freq))
    return float(np.sqrt(power))


def noise_figures(noise_freq, onoise_spectrum, ac_freq, zt):
    """in_rms_ua: the output noise over the noise band, referred to the input by |zt| at 100 MHz."""
    v_rms = integrated_noise(noise_freq, onoise_spectrum, *NOISE_BAND_HZ)
    ac_freq, traces = _sweep(ac_freq, {"zt": _complex_array(zt, "zt")})
    _, reference_db = _db_at_reference(ac_freq, traces["zt"])
    return {"in_rms_ua": v_rms / 10 ** (reference_db / 20) * 1e6}


def whole_band_noise(noise_freq, onoise_spectrum, ac_freq, zt):
    """in_whole_rms_ua: the output noise from 1 kHz to the end of a sweep that reaches at least
    20 GHz, referred to the input by |zt| at 100 MHz."""
    noise_freq = _real_array(noise_freq, "frequency")
    ac_freq = _real_array(ac_freq, "ac frequency")
    if noise_freq.size == 0 or noise_freq.max() < WHOLE_BAND_MIN_HZ * (1 - END_TOLERANCE):
        end = noise_freq.max() if noise_freq.size else 0.0
        raise MeasureError(f"the noise sweep ends at {end:g} Hz, short of the "
                           f"{WHOLE_BAND_MIN_HZ:g} Hz the whole band needs")
    f_stop = noise_freq.max()
    if ac_freq.size == 0 or ac_freq.max() < f_stop * (1 - END_TOLERANCE):
        raise MeasureError(f"the transimpedance sweep stops short of the noise sweep's end, {f_stop:g} Hz")
    v_rms = integrated_noise(noise_freq, onoise_spectrum, NOISE_BAND_HZ[0], f_stop)
    ac_freq, traces = _sweep(ac_freq, {"zt": _complex_array(zt, "zt")})
    _, reference_db = _db_at_reference(ac_freq, traces["zt"])
    return {"in_whole_rms_ua": v_rms / 10 ** (reference_db / 20) * 1e6}


def noise_contributions(totals, groups, ac_freq, zt):
    """Input-referred rms current of each group of devices, in uA.

    totals maps a device path to its integrated output noise in V rms (ngspice's
    per-device totals); a group sums the power of every device whose path starts
    with one of its prefixes. A group that matches no device is an error.
    """
    ac_freq, traces = _sweep(ac_freq, {"zt": _complex_array(zt, "zt")})
    _, reference_db = _db_at_reference(ac_freq, traces["zt"])
    gain = 10 ** (reference_db / 20)
    figures = {}
    for name, prefixes in groups.items():
        matched = [value for path, value in totals.items()
                   if any(path == prefix or path.startswith(prefix + ".") for prefix in prefixes)]
        if not matched:
            raise MeasureError(f"no noise source matches {name} ({', '.join(prefixes)})")
        values = np.asarray(matched, dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise MeasureError(f"noise total of {name} is not a finite positive number")
        figures[f"in_{name}_ua"] = float(np.sqrt(np.sum(values ** 2))) / gain * 1e6
    return figures


# Supply rejection

def _largest_in_band(freq, name, trace, band):
    """The largest |trace| over a band of a sweep, and its frequency."""
    freq, traces = _sweep(freq, {name: _complex_array(trace, name)})
    low, high = band
    _check_inside(freq, low, f"the {name} band start")
    _check_inside(freq, high, f"the {name} band end")
    inside = (freq >= low * (1 - END_TOLERANCE)) & (freq <= high * (1 + END_TOLERANCE))
    magnitude = np.abs(traces[name][inside])
    index = int(np.argmax(magnitude))
    return float(magnitude[index]), float(freq[inside][index])


def supply_figures(freq, vd):
    """psrr_max_vv and psrr_f_max_ghz: the largest |vd| per volt of supply over the supply band."""
    largest, at = _largest_in_band(freq, "supply", vd, SUPPLY_BAND_HZ)
    return {"psrr_max_vv": largest, "psrr_f_max_ghz": at / 1e9}


# Crosstalk

def coupling_figures(freq, coupling, own_freq, own_zt):
    """coupling_dbohm and coupling_ghz, the largest |coupling| in ohms over the coupling band
    and its frequency, and coupling_db, that peak over the victim's own |zt| at 100 MHz."""
    largest, at = _largest_in_band(freq, "coupling", coupling, COUPLING_BAND_HZ)
    if largest == 0:
        raise MeasureError("the coupling is zero over the whole band, so no aggressor was driven")
    peak_db = float(20 * np.log10(largest))

    own_freq, own = _sweep(own_freq, {"zt": _complex_array(own_zt, "zt")})
    _, reference_db = _db_at_reference(own_freq, own["zt"])
    return {
        "coupling_dbohm": peak_db,
        "coupling_ghz": at / 1e9,
        "coupling_db": peak_db - reference_db,
    }


# Loop stability

def tian_loop_gain(vx1, ip1, vx2, ip2):
    """Loop gain from the two probe runs, positive at DC for a negative-feedback loop."""
    vx1, ip1, vx2, ip2 = (np.asarray(v, dtype=complex) for v in (vx1, ip1, vx2, ip2))
    with np.errstate(divide="ignore", invalid="ignore"):
        return -1 / (1 - 1 / (2 * (ip1 * vx2 - vx1 * ip2) + vx1 + ip2))


def loop_margin(freq, vx1, ip1, vx2, ip2):
    """Phase margin in degrees and crossover frequency in Hz from Tian's probe readings.

    Vprobe has its positive terminal on the cut node x, ip is the current into that
    terminal, and Iprobe pushes its current from ground into x.
    """
    readings = {name: _complex_array(value, name)
                for name, value in (("vx1", vx1), ("ip1", ip1), ("vx2", vx2), ("ip2", ip2))}
    freq, readings = _sweep(freq, readings, minimum_points=2)
    gain = tian_loop_gain(readings["vx1"], readings["ip1"], readings["vx2"], readings["ip2"])
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the probe readings give an infinite loop gain at some frequency")

    magnitude = np.abs(gain)
    down = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if down.size == 0:
        raise MeasureError(f"|T| never falls through 1 between {freq[0]:g} and {freq[-1]:g} Hz, "
                           f"so the loop has no crossover (|T| runs from {magnitude.min():.3g} "
                           f"to {magnitude.max():.3g})")
    i = down[0]
    level_db = 20 * np.log10(np.maximum(magnitude[i:i + 2], np.finfo(float).tiny))
    f_cross = _crossing_log(freq[i], freq[i + 1], level_db[0], level_db[1], 0.0)

    fraction = level_db[0] / (level_db[0] - level_db[1])
    phase = np.degrees(np.angle(gain[i]) + fraction * np.angle(gain[i + 1] / gain[i]))

    # 180 + phase, wrapped to (-180, 180]
    margin = 180.0 - (-phase) % 360.0
    return {"pm_deg": float(margin), "f_cross_hz": f_cross}


def _waveform(t, value, name):
    """Time and one real trace of equal length, at least two points."""
    t = _real_array(t, "time")
    value = _real_array(value, name)
    if value.shape != t.shape:
        raise MeasureError(f"{name} has {value.size} points, time has {t.size}")
    if t.size < 2:
        raise MeasureError(f"{t.size} time points, at least 2 needed")
    return t, value


# Start-up

def rise_time(t, value, start, end, fraction=0.9, running=0.0):
    """Time from start until value last rises through fraction of its value at end.

    The value at end must reach running, because a bias that never started has no final
    value to settle to. A value that already stands above the level at start gives zero.
    """
    t, value = _waveform(t, value, "value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time steps backward")
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError(f"the span {start:g} to {end:g} s is not inside the waveform "
                           f"({t[0]:g} to {t[-1]:g} s)")

    final = float(np.interp(end, t, value))
    if final < running:
        raise NotStarted(f"the value ends at {final:g}, under the {running:g} of a running bias, "
                         f"so it never started")
    level = fraction * final

    # Working copy from start to end, with both ends placed exactly
    inside = (t > start) & (t < end)
    span_t = np.concatenate(([start], t[inside], [end]))
    span_value = np.concatenate(([np.interp(start, t, value)], value[inside], [final]))
    below = np.nonzero(span_value < level)[0]
    if below.size == 0:
        return 0.0
    i = below[-1]
    crossing = span_t[i] + (span_t[i + 1] - span_t[i]) * (level - span_value[i]) / \
        (span_value[i + 1] - span_value[i])
    return float(crossing - start)


# Eye

def _runs(values):
    """(value, first index, last index) of each run of equal values."""
    edges = np.nonzero(np.diff(values))[0]
    starts = np.concatenate(([0], edges + 1))
    ends = np.concatenate((edges, [values.size - 1]))
    return [(int(values[s]), int(s), int(e)) for s, e in zip(starts, ends)]


def _settled_level(samples, bits, first, value):
    """Mean sample of the judged bits of the given value whose neighbours both equal it.

    The last bit of a run is already pulled by the next edge at a late sampling phase,
    so only bits inside a run count.
    """
    index = np.arange(max(first, 1), bits.size - 1)
    inside = (bits[index - 1] == value) & (bits[index] == value) & (bits[index + 1] == value)
    if not inside.any():
        raise MeasureError(f"no judged {value} has a {value} on both sides, so the settled level "
                           f"of {value} is unknown")
    return float(np.mean(samples[index[inside] - first]))


def _widest_best(score):
    """Index at the middle of the widest plateau of best scores, the earliest on a tie."""
    best = score.max()
    tolerance = 1e-9 * max(np.max(np.abs(score)), np.finfo(float).tiny)
    tied = np.abs(score - best) <= tolerance
    plateaus = [(end - start + 1, start, end) for v, start, end in _runs(tied.astype(int)) if v]
    _, start, end = max(plateaus, key=lambda p: (p[0], -p[1]))
    return start + (end - start) // 2


def _zero_crossings(t, vd):
    high = vd >= 0
    edge = np.nonzero(high[:-1] != high[1:])[0]
    v0, v1 = vd[edge], vd[edge + 1]
    return t[edge] + (t[edge + 1] - t[edge]) * (-v0) / (v1 - v0)


def eye_figures(t, vd, bits, bit_time, first_bit_index, delay_range=(1.0, 2.0)):
    """bit_errors, open_pct, swing_mv, jitter_pp_ps and delay_ui of a differential NRZ output."""
    t, vd = _waveform(t, vd, "vd")
    order = np.argsort(t, kind="stable")
    t, vd = t[order], vd[order]

    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be a sequence of 0 and 1")
    bits = bits.astype(int)
    if not 0 <= first_bit_index < bits.size:
        raise MeasureError(f"first judged bit {first_bit_index} outside a pattern of {bits.size} bits")
    judged = bits[first_bit_index:]
    ones, zeros = judged == 1, judged == 0
    if not ones.any() or not zeros.any():
        raise MeasureError("the judged bits need both ones and zeros")
    if not (np.isfinite(bit_time) and bit_time > 0):
        raise MeasureError(f"bit time {bit_time:g} s is not a positive number")
    delay_min, delay_max = delay_range
    if delay_max < delay_min:
        raise MeasureError(f"delay range {delay_range} is reversed")

    # Sampling instants for every trial phase
    steps = int(round((delay_max + 1 - delay_min) * PHASE_STEPS_PER_BIT))
    taus = (delay_min + np.arange(steps) / PHASE_STEPS_PER_BIT) * bit_time
    index = np.arange(first_bit_index, bits.size)
    instants = index[:, None] * bit_time + taus[None, :]
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise MeasureError(f"sampling instants run from {instants.min():g} to {instants.max():g} s, "
                           f"beyond the waveform ({t[0]:g} to {t[-1]:g} s)")
    samples = np.interp(instants.ravel(), t, vd).reshape(instants.shape)

    # Phase and delay with the largest opening. A closed eye opens least badly at the crossing,
    # where every sample is near zero, so it is sampled instead where the mean one and the mean
    # zero lie furthest apart, whichever their sign.
    opening = samples[ones].min(axis=0) - samples[zeros].max(axis=0)
    if opening.max() > 0:
        best = _widest_best(opening)
    else:
        best = _widest_best(np.abs(samples[ones].mean(axis=0) - samples[zeros].mean(axis=0)))
    tau = taus[best]
    chosen = samples[:, best]

    bit_errors = int(np.count_nonzero(ones & (chosen <= 0)) + np.count_nonzero(zeros & (chosen >= 0)))
    high = _settled_level(chosen, bits, first_bit_index, 1)
    low = _settled_level(chosen, bits, first_bit_index, 0)
    swing = high - low
    if swing == 0:
        raise MeasureError("the settled swing is zero, so the opening has no scale")
    open_pct = 100 * opening[best] / abs(swing)

    # Threshold crossings between the first and last judged instants
    crossings = _zero_crossings(t, vd)
    span = (first_bit_index * bit_time + tau, (bits.size - 1) * bit_time + tau)
    crossings = crossings[(crossings >= span[0]) & (crossings <= span[1])]
    figures = {
        "bit_errors": bit_errors,
        "open_pct": float(open_pct),
        "swing_mv": float(swing * 1e3),
        "delay_ui": float(tau / bit_time),
    }
    # An output stuck on one side is a closed eye, not a broken measurement: its bit errors
    # stand, and the jitter, which has no crossings to measure, is left out.
    if crossings.size == 0:
        return figures
    phase = 2 * np.pi * np.mod(crossings, bit_time) / bit_time
    resultant = np.mean(np.exp(1j * phase))
    if abs(resultant) < 1e-6:
        raise MeasureError("zero crossings are spread evenly over the bit, so they have no centre")
    folded = np.angle(np.exp(1j * (phase - np.angle(resultant)))) * bit_time / (2 * np.pi)
    jitter = folded.max() - folded.min()
    figures["jitter_pp_ps"] = float(jitter * 1e12)
    return figures
