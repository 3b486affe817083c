import numpy as np
import pytest

from apptia import measure, prbs
from apptia.measure import MeasureError

# Bench-like sweeps, 20 points a decade
AC_FREQ = np.logspace(3, np.log10(40e9), 20 * 7 + 13)
NOISE_FREQ = np.logspace(3, 10, 20 * 7 + 1)

T = prbs.BIT_TIME
BITS = prbs.prbs7(prbs.PATTERN_BITS + prbs.EXTRA_BITS)
PATTERN = BITS[:prbs.PATTERN_BITS]
FIRST = prbs.FIRST_JUDGED_BIT


def jw(freq):
    return 2j * np.pi * freq


def high_pass(freq, f_low):
    return jw(freq) / (jw(freq) + 2 * np.pi * f_low)


def single_pole(freq, f_pole):
    return 1 / (1 + jw(freq) / (2 * np.pi * f_pole))


def second_order(freq, f_natural, damping):
    wn = 2 * np.pi * f_natural
    return wn ** 2 / (jw(freq) ** 2 + 2 * damping * wn * jw(freq) + wn ** 2)


def shuffled(*arrays):
    order = np.random.default_rng(7).permutation(len(arrays[0]))
    return [np.asarray(a)[order] for a in arrays]


# Transimpedance

def test_single_pole_bandwidth():
    f_pole = 6e9
    zt = 1000 * single_pole(AC_FREQ, f_pole) * high_pass(AC_FREQ, 1e4)
    figures = measure.ac_figures(AC_FREQ, zt)

    # Half power against the 100 MHz value, not against DC
    expected = f_pole * np.sqrt(1 + 2 * (100e6 / f_pole) ** 2)
    assert figures["bw_ghz"] == pytest.approx(expected / 1e9, rel=0.01)
    assert figures["zt_dbohm"] == pytest.approx(60.0, abs=0.01)
    # the flat band sits a hair above the 100 MHz value, already on the pole's slope
    assert figures["peak_db"] == pytest.approx(10 * np.log10(1 + (100e6 / f_pole) ** 2), abs=1e-3)


def test_second_order_peaking():
    for damping in (0.3, 0.4, 0.5):
        zt = 1000 * second_order(AC_FREQ, 5e9, damping) * high_pass(AC_FREQ, 1e5)
        reference = abs(second_order(np.array([100e6]), 5e9, damping)[0])
        peak = 1 / (2 * damping * np.sqrt(1 - damping ** 2))
        expected = 20 * np.log10(peak / reference)
        assert measure.ac_figures(AC_FREQ, zt)["peak_db"] == pytest.approx(expected, abs=0.05)


def test_band_pass_low_cutoff():
    f_corner = 300e3
    zt = 2000 * high_pass(AC_FREQ, f_corner) * single_pole(AC_FREQ, 7e9)
    figures = measure.ac_figures(AC_FREQ, zt)

    # |H|^2 = f^2 / (f^2 + fc^2) falls to half its 100 MHz value at fc / sqrt(1 + 2 (fc / 100 MHz)^2)
    expected = f_corner / np.sqrt(1 + 2 * (f_corner / 100e6) ** 2)
    assert figures["f_low_mhz"] == pytest.approx(expected / 1e6, rel=0.01)
    assert figures["zt_dbohm"] == pytest.approx(20 * np.log10(2000), abs=0.01)


def test_first_upper_fall_is_taken():
    # A notch near 2 GHz dips past -3 dB and the response recovers before the 8 GHz pole
    s, wz = jw(AC_FREQ), 2 * np.pi * 2e9
    notch = (s ** 2 + wz ** 2) / (s ** 2 + wz / 2 * s + wz ** 2)
    zt = 500 * notch * single_pole(AC_FREQ, 8e9) * high_pass(AC_FREQ, 1e5)
    figures = measure.ac_figures(AC_FREQ, zt)
    assert 1.0 < figures["bw_ghz"] < 2.0


def test_larger_peak_wins_in_either_order():
    fine = np.logspace(8, np.log10(40e9), 200000)
    for low, high in ((0.3, 0.5), (0.5, 0.3)):
        zt = 1000 * second_order(AC_FREQ, 2e9, low) * second_order(AC_FREQ, 15e9, high) * high_pass(AC_FREQ, 1e5)
        fine_response = np.abs(second_order(fine, 2e9, low) * second_order(fine, 15e9, high))
        expected = 20 * np.log10(fine_response.max() / fine_response[0])
        assert measure.ac_figures(AC_FREQ, zt)["peak_db"] == pytest.approx(expected, abs=0.05)


def test_ac_does_not_depend_on_point_order():
    zt = 1000 * second_order(AC_FREQ, 5e9, 0.4) * high_pass(AC_FREQ, 2e5)
    assert measure.ac_figures(*shuffled(AC_FREQ, zt)) == pytest.approx(measure.ac_figures(AC_FREQ, zt))


def test_missing_cutoffs_are_errors():
    with pytest.raises(MeasureError, match="no lower cutoff"):
        measure.ac_figures(AC_FREQ, 1000 * single_pole(AC_FREQ, 6e9))
    with pytest.raises(MeasureError, match="no upper cutoff"):
        measure.ac_figures(AC_FREQ, 1000 * high_pass(AC_FREQ, 1e5))


def test_reference_outside_sweep_is_an_error():
    freq = np.logspace(9, 10, 21)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.ac_figures(freq, 1000 * single_pole(freq, 6e9))


def test_bad_ac_input_is_an_error():
    zt = 1000 * single_pole(AC_FREQ, 6e9) * high_pass(AC_FREQ, 1e5)
    with pytest.raises(MeasureError, match="NaN"):
        measure.ac_figures(AC_FREQ, np.where(AC_FREQ > 1e9, np.nan, zt))
    with pytest.raises(MeasureError, match="at least"):
        measure.ac_figures(AC_FREQ[:2], zt[:2])
    with pytest.raises(MeasureError, match="points"):
        measure.ac_figures(AC_FREQ, zt[:-1])


def test_pole_pair_bandwidth():
    # |H|^2 = 1 / (1 + x^2)^2 halves its 100 MHz value at x^2 = sqrt(2) (1 + r^2) - 1, r = 100 MHz / f_pole
    f_pole = 10e9
    zt = 1000 * single_pole(AC_FREQ, f_pole) ** 2 * high_pass(AC_FREQ, 1e4)
    r = 100e6 / f_pole
    expected = f_pole * np.sqrt(np.sqrt(2) * (1 + r ** 2) - 1)
    assert measure.ac_figures(AC_FREQ, zt)["bw_ghz"] == pytest.approx(expected / 1e9, rel=0.005)

    # Butterworth pair, |H|^2 = 1 / (1 + x^4), halves its 100 MHz value at x^4 = 1 + 2 r^4
    f_natural = 6e9
    zt = 1000 * second_order(AC_FREQ, f_natural, 1 / np.sqrt(2)) * high_pass(AC_FREQ, 1e4)
    r = 100e6 / f_natural
    expected = f_natural * (1 + 2 * r ** 4) ** 0.25
    assert measure.ac_figures(AC_FREQ, zt)["bw_ghz"] == pytest.approx(expected / 1e9, rel=0.005)


def test_factor_of_two_moves_only_its_own_figure():
    zt = 1000 * single_pole(AC_FREQ, 10e9) ** 2 * high_pass(AC_FREQ, 1e5)
    base = measure.ac_figures(AC_FREQ, zt)

    doubled = measure.ac_figures(AC_FREQ, 2 * zt)
    assert doubled["zt_dbohm"] - base["zt_dbohm"] == pytest.approx(20 * np.log10(2), abs=1e-6)
    assert doubled["bw_ghz"] == pytest.approx(base["bw_ghz"], rel=1e-9)

    # The same response on a frequency scale twice as wide, with the reference still at 100 MHz
    stretched = 1000 * single_pole(AC_FREQ, 20e9) ** 2 * high_pass(AC_FREQ, 2e5)
    figures = measure.ac_figures(AC_FREQ, stretched)
    assert figures["bw_ghz"] == pytest.approx(2 * base["bw_ghz"], rel=0.005)
    assert figures["f_low_mhz"] == pytest.approx(2 * base["f_low_mhz"], rel=0.005)


def test_swapped_outputs_fail():
    zt = 1000 * single_pole(AC_FREQ, 10e9) ** 2 * high_pass(AC_FREQ, 1e5)
    with pytest.raises(MeasureError, match="outp falls"):
        measure.ac_figures(AC_FREQ, -zt)


def test_rising_response_has_no_bandwidth():
    # the pole written as a zero
    zt = 1000 * (1 + jw(AC_FREQ) / (2 * np.pi * 6e9)) * high_pass(AC_FREQ, 1e5)
    with pytest.raises(MeasureError, match="no upper cutoff"):
        measure.ac_figures(AC_FREQ, zt)


def test_larger_of_low_bump_and_high_peak_wins_in_either_order():
    s, w_low = jw(AC_FREQ), 2 * np.pi * 1e6

    def peak(damping):
        return 20 * np.log10(1 / (2 * damping * np.sqrt(1 - damping ** 2)))

    for low, high in ((0.3, 0.45), (0.45, 0.3)):
        bump = s ** 2 / (s ** 2 + 2 * low * w_low * s + w_low ** 2)
        zt = 1000 * bump * second_order(AC_FREQ, 8e9, high)
        figures = measure.ac_figures(AC_FREQ, zt)
        assert figures["peak_db"] == pytest.approx(max(peak(low), peak(high)), abs=0.05)
        assert figures["peak_low_db"] == pytest.approx(peak(low), abs=0.05)


def test_empty_and_garbled_sweeps_are_errors():
    zt = 1000 * single_pole(AC_FREQ, 6e9) * high_pass(AC_FREQ, 1e5)
    with pytest.raises(MeasureError, match="0 frequency points"):
        measure.ac_figures([], [])
    with pytest.raises(MeasureError, match="not a number"):
        measure.ac_figures(AC_FREQ, ["1000"] * 3 + ["overflow"] * (AC_FREQ.size - 3))
    with pytest.raises(MeasureError, match="repeat"):
        measure.ac_figures(np.append(AC_FREQ, AC_FREQ[40]), np.append(zt, zt[40]))
    with pytest.raises(MeasureError, match="positive"):
        measure.ac_figures(-AC_FREQ, zt)


# Noise

def test_white_noise_integral():
    density = np.full(NOISE_FREQ.size, 5e-9)
    v_rms = measure.integrated_noise(NOISE_FREQ, density, 1e3, 5e9)
    assert v_rms == pytest.approx(5e-9 * np.sqrt(5e9 - 1e3), rel=1e-9)


def test_rising_noise_integral_between_points():
    # Density rising as f gives a power of k^2 (f2^3 - f1^3) / 3
    slope = 1e-18
    f_start, f_stop = 1.5e3, 4.2e9
    v_rms = measure.integrated_noise(NOISE_FREQ, slope * NOISE_FREQ, f_start, f_stop)
    assert v_rms == pytest.approx(slope * np.sqrt((f_stop ** 3 - f_start ** 3) / 3), rel=0.01)


def test_input_referred_noise():
    density = np.full(NOISE_FREQ.size, 8e-9)
    zt = 1500 * single_pole(AC_FREQ, 20e9) * high_pass(AC_FREQ, 1e4)
    expected = 8e-9 * np.sqrt(5e9 - 1e3) / abs(zt[np.argmin(abs(AC_FREQ - 1e8))]) * 1e6
    in_rms = measure.noise_figures(NOISE_FREQ, density, AC_FREQ, zt)["in_rms_ua"]
    assert in_rms == pytest.approx(expected, rel=1e-3)


def test_noise_sweep_short_of_the_band_is_an_error():
    # ngspice stops a dec sweep at its last point below the stop frequency
    freq = NOISE_FREQ[NOISE_FREQ < 4.5e9]
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.integrated_noise(freq, np.full(freq.size, 1e-9), 1e3, 5e9)


def test_whole_band_noise_runs_to_the_sweep_end():
    freq = np.logspace(3, 10.6, 20 * 7 + 13)
    density = np.full(freq.size, 4e-9)
    zt = 2000 * single_pole(freq, 30e9) * high_pass(freq, 1e4)
    gain = abs(zt[np.argmin(abs(freq - 1e8))])
    whole = measure.whole_band_noise(freq, density, freq, zt)["in_whole_rms_ua"]
    assert whole == pytest.approx(4e-9 * np.sqrt(freq[-1] - 1e3) / gain * 1e6, rel=1e-3)

    # the 5 GHz figure of the same run keeps its band
    in_rms = measure.noise_figures(freq, density, freq, zt)["in_rms_ua"]
    assert in_rms == pytest.approx(4e-9 * np.sqrt(5e9 - 1e3) / gain * 1e6, rel=1e-3)


def test_whole_band_noise_needs_20_ghz_of_both_sweeps():
    freq = np.logspace(3, 10.6, 20 * 7 + 13)
    zt = 2000 * single_pole(freq, 30e9) * high_pass(freq, 1e4)
    short = freq[freq < 15e9]
    with pytest.raises(MeasureError, match="short of"):
        measure.whole_band_noise(short, np.full(short.size, 1e-9), freq, zt)
    with pytest.raises(MeasureError, match="transimpedance sweep stops short"):
        measure.whole_band_noise(freq, np.full(freq.size, 1e-9), short, zt[freq < 15e9])


# Supply rejection

SUPPLY_FREQ = np.logspace(6, 10, 201)


def test_supply_peak_and_its_frequency():
    s = jw(SUPPLY_FREQ)
    wn = 2 * np.pi * 1e9
    vd = 0.3 * wn ** 2 / (s ** 2 + 0.1 * wn * s + wn ** 2)
    figures = measure.supply_figures(SUPPLY_FREQ, vd)
    index = np.argmax(abs(vd))
    assert figures["psrr_max_vv"] == pytest.approx(abs(vd[index]), rel=1e-12)
    assert figures["psrr_max_vv"] == pytest.approx(3.0, rel=0.02)
    assert figures["psrr_f_max_ghz"] == pytest.approx(1.0, rel=0.03)


def band_pass(freq, f_centre, q):
    s, wn = jw(freq), 2 * np.pi * f_centre
    return wn / q * s / (s ** 2 + wn / q * s + wn ** 2)


def test_larger_supply_peak_wins_in_either_order():
    for low, high in ((0.2, 0.4), (0.4, 0.2)):
        vd = low * band_pass(SUPPLY_FREQ, 10e6, 10) + high * band_pass(SUPPLY_FREQ, 3e9, 10)
        figures = measure.supply_figures(*shuffled(SUPPLY_FREQ, vd))
        assert figures["psrr_f_max_ghz"] == pytest.approx(0.01 if low > high else 3.0, rel=0.01)
        assert figures["psrr_max_vv"] == pytest.approx(max(low, high), rel=0.02)


def test_supply_sweep_short_of_the_band_is_an_error():
    freq = SUPPLY_FREQ[SUPPLY_FREQ < 9e9]
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.supply_figures(freq, np.full(freq.size, 0.1 + 0j))
    with pytest.raises(MeasureError, match="NaN"):
        measure.supply_figures(SUPPLY_FREQ, np.where(SUPPLY_FREQ > 1e8, np.nan, 0.1))


# Start-up

def test_rise_time_of_an_exponential():
    tau = 20e-9
    t = np.linspace(0, 10e-6, 20001)
    current = 2.5 * (1 - np.exp(-t / tau))
    assert measure.rise_time(t, current, 0.0, 9e-6) == pytest.approx(tau * np.log(10), rel=0.01)

    # started 1 us late, the same rise counts from its own start
    late = 2.5 * (1 - np.exp(-np.maximum(t - 1e-6, 0) / tau))
    assert measure.rise_time(t, late, 1e-6, 9e-6) == pytest.approx(tau * np.log(10), rel=0.01)


def test_rise_time_is_zero_when_already_running():
    t = np.linspace(0, 10e-6, 1001)
    current = np.full(t.size, 2.4)
    current[:50] = 0.0
    assert measure.rise_time(t, current, 1e-6, 9e-6) == 0.0


def test_rise_time_takes_the_last_rise():
    # up within 0.1 us, back down to a third at 3 us, up again at 4 us
    t = np.linspace(0, 10e-6, 10001)
    current = np.interp(t, [0, 0.1e-6, 3e-6, 3.1e-6, 4e-6, 4.1e-6], [0, 2.5, 2.5, 0.8, 0.8, 2.5])
    level_time = 4e-6 + 0.1e-6 * (0.9 * 2.5 - 0.8) / (2.5 - 0.8)
    assert measure.rise_time(t, current, 0.0, 9e-6) == pytest.approx(level_time, rel=1e-3)


def test_slow_rise_is_measured_in_full():
    # a bias that creeps up over 30 us, as leakage alone would start it
    t = np.linspace(0, 100e-6, 20001)
    current = 2.5 * np.clip((t - 1e-6) / 30e-6, 0, 1)
    assert measure.rise_time(t, current, 1e-6, 99e-6) == pytest.approx(27e-6, rel=1e-3)


def test_dead_bias_and_bad_start_input_are_errors():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError, match="never started"):
        measure.rise_time(t, np.full(t.size, 1e-6), 0.0, 9e-6, running=1.0)
    with pytest.raises(MeasureError, match="not inside the waveform"):
        measure.rise_time(t, np.full(t.size, 2.0), 0.0, 20e-6)
    with pytest.raises(MeasureError, match="NaN"):
        measure.rise_time(t, np.where(t > 5e-6, np.nan, 2.0), 0.0, 9e-6)
    with pytest.raises(MeasureError, match="points"):
        measure.rise_time(t, np.full(t.size - 1, 2.0), 0.0, 9e-6)


# Loop stability
#
# Derivation of the probe readings. An amplifier with input impedance Zi (node a to
# ground) drives node b through Zo from a source -A va. The loop is cut between a and b,
# with Vprobe's positive terminal on x = a and Iprobe pushing Is into a. Then
#   KCL at a:  va / Zi + ip = Is
#   KCL at b:  ip = (vb + A va) / Zo
#   Vprobe:    va - vb = Vs
# so va (1 / Zi + (1 + A) / Zo) = Is + Vs / Zo. With D = Zo + (1 + A) Zi:
#   run 1 (Vs = 1, Is = 0):  vx1 = Zi / D,       ip1 = -1 / D
#   run 2 (Vs = 0, Is = 1):  vx2 = Zi Zo / D,    ip2 = (1 + A) Zi / D
# Then 2 (ip1 vx2 - vx1 ip2) + vx1 + ip2 = A Zi / D, and T = A Zi / (Zi + Zo).

def tian_readings(freq, gain, r_in, c_in, r_out):
    z_in = r_in / (1 + jw(freq) * r_in * c_in)
    z_out = np.full(freq.size, r_out, dtype=complex)
    d = z_out + (1 + gain) * z_in
    return z_in / d, -1 / d, z_in * z_out / d, (1 + gain) * z_in / d


def two_pole_loop(freq):
    a0, f1 = 20.0, 1e9
    r_in, c_in, r_out = 2000.0, 50e-15, 500.0
    gain = a0 / (1 + jw(freq) / (2 * np.pi * f1))
    readings = tian_readings(freq, gain, r_in, c_in, r_out)

    # T = K / ((1 + s/p1)(1 + s/p2)) with the divider's pole p2
    k = a0 * r_in / (r_in + r_out)
    p1, p2 = 2 * np.pi * f1, (r_in + r_out) / (r_in * r_out * c_in)
    b, c = 1 / p1 ** 2 + 1 / p2 ** 2, 1 - k ** 2
    a = 1 / (p1 * p2) ** 2
    w = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(w / p1) + np.arctan(w / p2))
    return readings, margin, w / (2 * np.pi)


def test_tian_readings_give_the_loop_gain():
    readings = tian_readings(AC_FREQ, 5.0 / (1 + jw(AC_FREQ) / 3e9), 300.0, 1e-12, 40.0)
    z_in = 300.0 / (1 + jw(AC_FREQ) * 300.0 * 1e-12)
    expected = 5.0 / (1 + jw(AC_FREQ) / 3e9) * z_in / (z_in + 40.0)
    assert np.allclose(measure.tian_loop_gain(*readings), expected, rtol=1e-9)


def test_known_phase_margin():
    readings, margin, f_cross = two_pole_loop(AC_FREQ)
    figures = measure.loop_margin(AC_FREQ, *readings)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["f_cross_hz"] == pytest.approx(f_cross, rel=0.01)
    assert 30 < margin < 70


def test_reversed_probe_current_does_not_pass():
    vx1, ip1, vx2, ip2 = two_pole_loop(AC_FREQ)[0]
    margin = two_pole_loop(AC_FREQ)[1]
    try:
        wrong = measure.loop_margin(AC_FREQ, vx1, -ip1, vx2, -ip2)["pm_deg"]
    except MeasureError:
        return
    assert abs(wrong - margin) > 10


def test_loop_does_not_depend_on_point_order():
    readings, _, _ = two_pole_loop(AC_FREQ)
    expected = measure.loop_margin(AC_FREQ, *readings)
    assert measure.loop_margin(*shuffled(AC_FREQ, *readings)) == pytest.approx(expected)


def test_first_crossover_is_taken():
    # A narrow resonance lifts |T| above 1 again near 12 GHz, after the crossover near 0.5 GHz
    freq = np.logspace(3, 10.6, 761)
    s, wn = jw(freq), 2 * np.pi * 12e9
    resonance = 300 * 0.04 * wn * s / (s ** 2 + 0.04 * wn * s + wn ** 2)
    loop_gain = 10 * (1 + resonance) / ((1 + s / (2 * np.pi * 50e6)) * (1 + s / (2 * np.pi * 2e9)))
    assert abs(loop_gain[np.argmin(abs(freq - 12e9))]) > 1

    z_in, z_out = 1000.0, 100.0
    readings = tian_readings(freq, loop_gain * (z_in + z_out) / z_in, z_in, 0.0, z_out)
    for sweep in ((freq, *readings), shuffled(freq, *readings)):
        assert 0.4e9 < measure.loop_margin(*sweep)["f_cross_hz"] < 0.7e9


def test_loop_without_crossover_is_an_error():
    s = jw(AC_FREQ)
    gain = 0.8 / (1 + s / (2 * np.pi * 1e9))
    with pytest.raises(MeasureError, match="no crossover"):
        measure.loop_margin(AC_FREQ, *tian_readings(AC_FREQ, gain, 1e3, 0.0, 1.0))


# Eye

def nrz(levels, delay_ui, edge, shifts=None, extra_points=400):
    """vd for per-bit levels, with linear edges centred at each delayed bit boundary."""
    shifts = shifts or {}
    times, values = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            centre = (k + delay_ui) * T + shifts.get(k, 0.0)
            times += [centre - edge / 2, centre + edge / 2]
            values += [levels[k - 1], levels[k]]
    times.append(len(levels) * T + 3 * T)
    values.append(levels[-1])

    # Samples between corners, as an uneven transient grid
    extra = np.sort(np.random.default_rng(3).uniform(0, times[-1], extra_points))
    t = np.union1d(times, extra)
    return t, np.interp(t, times, values)


def levels_of(bits, low=-0.05, high=0.05):
    return [high if bit else low for bit in bits]


def rc_filtered(t, v, tau, step=1e-12):
    grid = np.arange(0, t[-1], step)
    drive = np.interp(grid, t, v)
    out = np.empty_like(drive)
    out[0] = drive[0]
    decay = np.exp(-step / tau)
    for i in range(1, grid.size):
        out[i] = drive[i] + (out[i - 1] - drive[i]) * decay
    return grid, out


def judged_index(value, skip=()):
    return [k for k in range(FIRST, prbs.PATTERN_BITS) if PATTERN[k] == value and k not in skip]


def settled_bits():
    """Judged bits of each value with that value on both sides."""
    return {value: [k for k in range(FIRST, prbs.PATTERN_BITS - 1)
                    if PATTERN[k - 1] == PATTERN[k] == PATTERN[k + 1] == value]
            for value in (0, 1)}


def test_delayed_eye_is_found():
    t, vd = nrz(levels_of(BITS), 1.3, 30e-12)
    figures = measure.eye_figures(t, vd, PATTERN, T, FIRST)
    assert figures["bit_errors"] == 0
    assert figures["open_pct"] == pytest.approx(100, abs=0.01)
    assert figures["swing_mv"] == pytest.approx(100, abs=0.01)
    assert figures["jitter_pp_ps"] == pytest.approx(0, abs=0.01)
    assert 1.45 <= figures["delay_ui"] <= 2.15


def test_filtered_delayed_eye_is_found():
    t, vd = rc_filtered(*nrz(levels_of(BITS), 1.3, 30e-12), tau=25e-12)
    figures = measure.eye_figures(t, vd, PATTERN, T, FIRST)
    assert figures["bit_errors"] == 0
    assert 80 < figures["open_pct"] < 100
    assert 1.3 < figures["delay_ui"] < 2.3

    # Without the delay search the same waveform is misjudged
    assert measure.eye_figures(t, vd, PATTERN, T, FIRST, delay_range=(0.0, 0.0))["bit_errors"] > 0


def test_swing_is_taken_inside_the_runs():
    t, vd = rc_filtered(*nrz(levels_of(BITS), 1.3, 30e-12), tau=60e-12)
    figures = measure.eye_figures(t, vd, PATTERN, T, FIRST)
    settled = settled_bits()
    at = {value: np.mean(np.interp((np.array(settled[value]) + figures["delay_ui"]) * T, t, vd))
          for value in (0, 1)}
    assert figures["swing_mv"] == pytest.approx((at[1] - at[0]) * 1e3, rel=1e-6)
    assert figures["swing_mv"] < 100


def test_late_sample_does_not_shrink_the_swing():
    # Each sample carries 40 mV of its own bit, 5 mV of the bit before and 10 mV of the
    # bit after, as a sample taken late on the next edge would. Inside a run it reads
    # 55 mV, while the last bit of a run reads 35 mV. The worst one and zero sit at 25 mV.
    symbols = [1 if bit else -1 for bit in BITS] + [1]
    levels = [0.04 * symbols[k] + 0.005 * symbols[k - 1] + 0.01 * symbols[k + 1]
              for k in range(len(BITS))]
    levels[0] = 0.0
    t, vd = nrz(levels, 1.3, 30e-12)
    figures = measure.eye_figures(t, vd, PATTERN, T, FIRST)
    assert figures["bit_errors"] == 0
    assert figures["swing_mv"] == pytest.approx(110, abs=0.01)
    assert figures["open_pct"] == pytest.approx(100 * 50 / 110, abs=0.01)


def test_pattern_without_settled_bits_is_an_error():
    bits = [k % 2 for k in range(prbs.PATTERN_BITS)]
    t, vd = nrz(levels_of(bits + [0, 1, 0, 1]), 1.3, 30e-12)
    with pytest.raises(MeasureError, match="on both sides"):
        measure.eye_figures(t, vd, bits, T, FIRST)


def test_inverted_eye_fails():
    t, vd = nrz(levels_of(BITS), 1.3, 30e-12)
    figures = measure.eye_figures(t, -vd, PATTERN, T, FIRST)
    assert figures["bit_errors"] > 200
    assert figures["open_pct"] < 0
    assert figures["swing_mv"] < 0


def test_known_jitter_in_either_order():
    transitions = [k for k in range(FIRST + 2, prbs.PATTERN_BITS - 2) if PATTERN[k] != PATTERN[k - 1]]
    early, late = transitions[10], transitions[-10]

    # Crossings near the bit boundary check the circular fold
    for shifts in ({early: 7e-12, late: -5e-12}, {early: -5e-12, late: 7e-12}):
        t, vd = nrz(levels_of(BITS), 1.0, 30e-12, shifts)
        figures = measure.eye_figures(t, vd, PATTERN, T, FIRST)
        assert figures["jitter_pp_ps"] == pytest.approx(12, abs=0.01)
        assert figures["bit_errors"] == 0


def test_exchanged_outputs_keep_their_jitter():
    transitions = [k for k in range(FIRST + 2, prbs.PATTERN_BITS - 2) if PATTERN[k] != PATTERN[k - 1]]
    t, vd = nrz(levels_of(BITS), 1.0, 30e-12, {transitions[10]: 7e-12, transitions[-10]: -5e-12})
    figures = measure.eye_figures(t, -vd, PATTERN, T, FIRST)
    assert figures["jitter_pp_ps"] == pytest.approx(12, abs=0.01)
    assert figures["bit_errors"] == len(judged_index(0)) + len(judged_index(1))


def test_same_eye_at_half_the_rate_has_twice_the_jitter():
    transitions = [k for k in range(FIRST + 2, prbs.PATTERN_BITS - 2) if PATTERN[k] != PATTERN[k - 1]]
    t, vd = nrz(levels_of(BITS), 1.3, 30e-12, {transitions[10]: 7e-12, transitions[-10]: -5e-12})
    figures = measure.eye_figures(2 * t, vd, PATTERN, 2 * T, FIRST)
    assert figures["jitter_pp_ps"] == pytest.approx(24, abs=0.01)
    assert figures["open_pct"] == pytest.approx(100, abs=0.01)
    assert figures["bit_errors"] == 0


def test_jitter_outside_judged_bits_is_ignored():
    transitions = [k for k in range(1, FIRST) if PATTERN[k] != PATTERN[k - 1]]
    t, vd = nrz(levels_of(BITS), 1.3, 30e-12, {transitions[0]: 20e-12})
    assert measure.eye_figures(t, vd, PATTERN, T, FIRST)["jitter_pp_ps"] == pytest.approx(0, abs=0.01)


def test_offset_shows_as_jitter_at_zero():
    offset, half_swing, edge = 0.02, 0.05, 40e-12
    t, vd = nrz(levels_of(BITS, offset - half_swing, offset + half_swing), 1.3, edge)
    at_zero = measure.eye_figures(t, vd, PATTERN, T, FIRST)
    at_mid = measure.eye_figures(t, vd - offset, PATTERN, T, FIRST)

    # Rising edges cross zero offset / slope early, falling edges as much late
    slope = 2 * half_swing / edge
    assert at_mid["jitter_pp_ps"] == pytest.approx(0, abs=0.01)
    assert at_zero["jitter_pp_ps"] - at_mid["jitter_pp_ps"] == pytest.approx(2 * offset / slope * 1e12, abs=0.01)
    assert at_zero["bit_errors"] == 0


def test_worst_samples_in_either_order():
    settled = settled_bits()
    skip = set(settled[0] + settled[1])
    ones, zeros = judged_index(1, skip), judged_index(0, skip)
    for weak_one, strong_zero in ((ones[3], zeros[-3]), (ones[-3], zeros[3])):
        levels = levels_of(BITS)
        levels[weak_one] = 0.02
        levels[strong_zero] = -0.01
        t, vd = nrz(levels, 1.3, 30e-12)
        figures = measure.eye_figures(t, vd, PATTERN, T, FIRST)
        assert figures["open_pct"] == pytest.approx(30, abs=0.01)
        assert figures["bit_errors"] == 0


def test_wrong_bits_are_counted():
    ones = judged_index(1)
    levels = levels_of(BITS)
    for k in (ones[5], ones[-5]):
        levels[k] = -0.01
    t, vd = nrz(levels, 1.3, 30e-12)
    figures = measure.eye_figures(t, vd, PATTERN, T, FIRST)
    assert figures["bit_errors"] == 2
    assert figures["open_pct"] == pytest.approx(40, abs=0.01)


def swapped_pair(first_two, last_two, position):
    """Bits sent with one pair of the pattern exchanged, so that one edge goes the wrong way."""
    edges = [k for k in range(FIRST + 2, prbs.PATTERN_BITS - 2)
             if PATTERN[k - 2:k] == first_two and PATTERN[k:k + 2] == last_two]
    k = edges[position]
    sent = list(BITS)
    sent[k - 1], sent[k] = sent[k], sent[k - 1]
    return sent


def test_swapped_edge_is_a_bit_error_and_closes_the_eye():
    # 1 1 0 0 sent as 1 0 1 0 (a rising edge where the pattern falls), then 0 0 1 1 sent as
    # 0 1 0 1, early and late in the pattern
    for sent in (swapped_pair([1, 1], [0, 0], 1), swapped_pair([0, 0], [1, 1], -2)):
        t, vd = nrz(levels_of(sent), 1.3, 30e-12)
        figures = measure.eye_figures(t, vd, PATTERN, T, FIRST)
        assert figures["bit_errors"] == 2
        # a 1 at -50 mV and a 0 at +50 mV
        assert figures["open_pct"] == pytest.approx(-100, abs=0.01)
        assert figures["swing_mv"] == pytest.approx(100, abs=0.01)
        # every edge still crosses on a bit boundary
        assert figures["jitter_pp_ps"] == pytest.approx(0, abs=0.01)
        assert figures["delay_ui"] == pytest.approx(1.8, abs=0.35)


def test_swapped_edge_in_a_filtered_eye():
    t, vd = rc_filtered(*nrz(levels_of(swapped_pair([1, 1], [0, 0], 1)), 1.3, 30e-12), tau=25e-12)
    figures = measure.eye_figures(t, vd, PATTERN, T, FIRST)
    good = measure.eye_figures(*rc_filtered(*nrz(levels_of(BITS), 1.3, 30e-12), tau=25e-12),
                               PATTERN, T, FIRST)
    assert figures["bit_errors"] == 2
    assert figures["open_pct"] < -50
    assert figures["delay_ui"] == pytest.approx(good["delay_ui"], abs=0.1)


def test_factor_of_two_in_amplitude_or_bit_time():
    t, vd = nrz(levels_of(BITS), 1.3, 30e-12)
    doubled = measure.eye_figures(t, 2 * vd, PATTERN, T, FIRST)
    assert doubled["swing_mv"] == pytest.approx(200, abs=0.01)
    assert doubled["open_pct"] == pytest.approx(100, abs=0.01)

    # judged at twice the rate, or at half the rate past the waveform's end
    assert measure.eye_figures(t, vd, PATTERN, T / 2, FIRST)["bit_errors"] > 50
    with pytest.raises(MeasureError, match="beyond the waveform"):
        measure.eye_figures(t, vd, PATTERN, 2 * T, FIRST)


def test_eye_does_not_depend_on_point_order():
    t, vd = rc_filtered(*nrz(levels_of(BITS), 1.3, 30e-12), tau=25e-12)
    t, vd = t[::4], vd[::4]
    assert measure.eye_figures(*shuffled(t, vd), PATTERN, T, FIRST) == \
        pytest.approx(measure.eye_figures(t, vd, PATTERN, T, FIRST))


def test_bad_eye_input_is_an_error():
    t, vd = nrz(levels_of(BITS), 1.3, 30e-12)
    with pytest.raises(MeasureError, match="beyond the waveform"):
        measure.eye_figures(t[t < 250 * T], vd[t < 250 * T], PATTERN, T, FIRST)
    with pytest.raises(MeasureError, match="both ones and zeros"):
        measure.eye_figures(t, vd, [1] * len(PATTERN), T, FIRST)
    with pytest.raises(MeasureError, match="NaN"):
        measure.eye_figures(t, np.where(t > 1e-9, np.nan, vd), PATTERN, T, FIRST)
    with pytest.raises(MeasureError, match="at least 2"):
        measure.eye_figures(t[:1], vd[:1], PATTERN, T, FIRST)


def test_empty_and_garbled_eye_input_is_an_error():
    t, vd = nrz(levels_of(BITS), 1.3, 30e-12)
    with pytest.raises(MeasureError, match="0 time points"):
        measure.eye_figures([], [], PATTERN, T, FIRST)
    with pytest.raises(MeasureError, match="outside a pattern of 0 bits"):
        measure.eye_figures(t, vd, [], T, FIRST)
    with pytest.raises(MeasureError, match="not a number"):
        measure.eye_figures(t, ["0.05"] * (t.size - 1) + ["high"], PATTERN, T, FIRST)
    with pytest.raises(MeasureError, match="0 and 1"):
        measure.eye_figures(t, vd, PATTERN[:-1] + [2], T, FIRST)
    for bit_time in (float("nan"), float("inf"), -T, 0.0):
        with pytest.raises(MeasureError, match="bit time"):
            measure.eye_figures(t, vd, PATTERN, bit_time, FIRST)


def test_output_stuck_on_one_side_counts_errors_and_has_no_jitter():
    t, vd = nrz(levels_of(BITS), 1.3, 30e-12)
    stuck = vd + 0.2
    figures = measure.eye_figures(t, stuck, PATTERN, T, FIRST)
    zeros = len(judged_index(0))
    assert figures["bit_errors"] == zeros
    assert "jitter_pp_ps" not in figures
    assert figures["swing_mv"] == pytest.approx(100, abs=0.01)


def test_low_frequency_bump_counts_as_peaking():
    # an underdamped second-order high-pass near 1 MHz on a flat band
    s = 2j * np.pi * AC_FREQ
    w0, damping = 2 * np.pi * 1e6, 0.3
    zt = 1000 * s ** 2 / (s ** 2 + 2 * damping * w0 * s + w0 ** 2) / (1 + s / (2 * np.pi * 8e9))
    figures = measure.ac_figures(AC_FREQ, zt)
    expected = 20 * np.log10(1 / (2 * damping * np.sqrt(1 - damping ** 2)))
    assert figures["peak_db"] == pytest.approx(expected, abs=0.05)
    assert figures["peak_low_db"] == pytest.approx(expected, abs=0.05)
