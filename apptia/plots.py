"""Datasheet plots from the bench runs and the model runs."""

import argparse
import csv
import functools
import math
import re
import sys
from pathlib import Path

import numpy as np

from apptia import measure, prbs, spicedata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SIM = Path("build/signoff")
LANE = "signoff/apptia.toml"
LEVELS = "signoff/apptia_levels.toml"
PD_SWEEP = Path("build/model_runs/pd_sweep.csv")
BENCH_CPD_FF = 220
PD_SWEEP_COLUMNS = ("corner", "cpd_ff", "zt_dbohm", "bw_ghz", "peak_db", "open_pct", "jitter_pp_ps")
DRAWN = "cgff_core and pa_stage1 extracted, the rest schematic"
DPI = 90
PALETTE_COLOURS = 64
PLOTS = ("transimpedance", "eye_worst", "noise", "pd_sweep", "power")

# bar labels, in the order of the lane from input to output
POWER_BLOCKS = {
    "core": "core",
    "replica": "replica",
    "pa1": "post-amp\nstage 1",
    "pa2": "post-amp\nstage 2",
    "dcloop": "DC loop",
    "bias": "bias",
}

# The blocks' supply currents must add up to the supply's own. A larger gap means that some
# device draws from vdd outside the split.
POWER_SUM_TOLERANCE = 1e-3

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(measure.MeasureError):
    """An input of a plot that is missing or cannot be read."""


# Inputs

def run_folder(config, bench, corner):
    """Folder of one corner's run of `signoff sim CONFIG BENCH`."""
    return SIM / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / corner


def read_figures(path, names):
    """{name: value} for each name printed once as 'name = number' in a run's log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise PlotError(f"{path}: {match[1]} is printed more than once")
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{path}: {match[1]} is '{match[2]}', not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: {match[1]} is {value}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no figure {', '.join(missing)}")
    return found


def check_operating_point(log):
    """Fail on a run whose .op converged only through ngspice's transient fallback."""
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    if re.search(r"transient op", text, re.IGNORECASE):
        raise PlotError(f"{log}: the operating point came from a transient, so its currents "
                        f"are not a DC solution")


def worst_corner(openings):
    """The corner with the lowest eye opening, the first listed on a tie."""
    if not openings:
        raise PlotError("no eye opening to choose a corner from")
    return min(openings, key=openings.get)


def input_noise_density(noise_freq, onoise, ac_freq, zt):
    """Input-referred noise current density in A/sqrt(Hz): the output density over |Zt| at
    each frequency, with |Zt| interpolated on log frequency onto the noise sweep."""
    noise_freq = np.asarray(noise_freq, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    ac_freq = np.asarray(ac_freq, dtype=float)
    magnitude = np.abs(np.asarray(zt, dtype=complex))
    if noise_freq.shape != onoise.shape or ac_freq.shape != magnitude.shape:
        raise PlotError("each sweep needs as many values as frequencies")
    if noise_freq.size < 2 or ac_freq.size < 2:
        raise PlotError("each sweep needs at least two points")
    if np.any(onoise < 0):
        raise PlotError("the output noise density holds negative values")
    if np.any(np.diff(ac_freq) <= 0) or ac_freq[0] <= 0:
        raise PlotError("the transimpedance sweep must rise in frequency from above 0 Hz")
    low, high = ac_freq[0] * (1 - measure.END_TOLERANCE), ac_freq[-1] * (1 + measure.END_TOLERANCE)
    if noise_freq.min() < low or noise_freq.max() > high:
        raise PlotError(f"the noise sweep ({noise_freq.min():g} to {noise_freq.max():g} Hz) runs "
                        f"outside the transimpedance sweep ({ac_freq[0]:g} to {ac_freq[-1]:g} Hz)")
    if np.any(magnitude <= 0):
        raise PlotError("|Zt| is zero at some frequency")
    zt_at_noise = 10 ** np.interp(np.log10(noise_freq), np.log10(ac_freq), np.log10(magnitude))
    return onoise / zt_at_noise


def read_pd_sweep(path):
    """{corner: {column: values sorted by cpd_ff}} from the model's photodiode sweep."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file (it is written by make model-runs)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [column for column in PD_SWEEP_COLUMNS if column not in header]
        if missing:
            raise PlotError(f"{path}: no column {', '.join(missing)} "
                            f"(the header is '{','.join(header)}')")
        rows = list(reader)

    sweep = {}
    for number, row in enumerate(rows, start=2):
        values = {}
        for column in PD_SWEEP_COLUMNS[1:]:
            try:
                values[column] = float(row[column])
            except (TypeError, ValueError):
                raise PlotError(f"{path}, line {number}: {column} is '{row[column]}', "
                                f"not a number") from None
            if not math.isfinite(values[column]):
                raise PlotError(f"{path}, line {number}: {column} is {row[column]}")
        sweep.setdefault(row["corner"], []).append(values)

    missing = [corner for corner in CORNERS if corner not in sweep]
    if missing:
        raise PlotError(f"{path}: no rows for {', '.join(missing)}")
    tables = {}
    for corner in CORNERS:
        points = sorted(sweep[corner], key=lambda values: values["cpd_ff"])
        capacitances = [values["cpd_ff"] for values in points]
        if len(points) < 2 or len(set(capacitances)) != len(capacitances):
            raise PlotError(f"{path}: {corner} needs two or more distinct capacitances")
        tables[corner] = {column: np.array([values[column] for values in points])
                          for column in PD_SWEEP_COLUMNS[1:]}
    return tables


def _save(figure, out):
    import io

    import matplotlib.pyplot as plt
    from PIL import Image

    # Quantize to a small palette to keep the committed PNGs to a few tens of kB. The eye's
    # antialiased traces take 70 kB in full colour.
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(PALETTE_COLOURS).save(out, optimize=True)


# Plots

def plot_transimpedance(out):
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        folder = run_folder(LANE, "ac", corner)
        freq, data = spicedata.read(folder / "ac.txt", "frequency", ["zt"])
        bandwidth = read_figures(folder / "post.log", ["bw_ghz"])["bw_ghz"]
        axis.semilogx(freq, 20 * np.log10(np.abs(data["zt"])),
                      label=f"{corner}, {bandwidth:.2f} GHz")
    axis.set_xlim(1e3, 40e9)
    axis.set_ylim(30, 66)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| (dBOhm)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower center")
    axis.set_title(f"Differential transimpedance at 0.5 mA\n"
                   f"signoff sim {LANE} ac, every corner\n{DRAWN}", fontsize=8)
    _save(figure, out)


def plot_eye(out):
    import matplotlib.pyplot as plt

    openings = {}
    for corner in CORNERS:
        openings[corner] = read_figures(run_folder(LANE, "eye", corner) / "post.log",
                                        ["open_pct"])["open_pct"]
    corner = worst_corner(openings)
    folder = run_folder(LANE, "eye", corner)
    figures = read_figures(folder / "post.log", ["open_pct", "jitter_pp_ps", "delay_ui"])
    t, data = spicedata.read(folder / "eye.txt", "time", ["vd"])
    vd = data["vd"] * 1e3

    # Each trace spans one bit either side of a sampling instant, so the eye centre sits at 0.
    bit = prbs.BIT_TIME
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for index in range(prbs.FIRST_JUDGED_BIT, prbs.PATTERN_BITS):
        centre = (index + figures["delay_ui"]) * bit
        keep = (t >= centre - bit) & (t <= centre + bit)
        axis.plot((t[keep] - centre) * 1e12, vd[keep], color="C0", linewidth=0.6)
    axis.axvline(0, color="k", linewidth=0.6, linestyle=":")
    axis.set_xlim(-bit * 1e12, bit * 1e12)
    axis.set_xlabel("time from the sampling instant (ps)")
    axis.set_ylabel("outp - outn (mV)")
    axis.grid(True, alpha=0.3)
    axis.set_title(f"PRBS7 eye at {corner}, the lowest opening: {figures['open_pct']:.1f} %, "
                   f"jitter {figures['jitter_pp_ps']:.1f} ps\n"
                   f"signoff sim {LANE} eye, {corner}\n{DRAWN}", fontsize=8)
    _save(figure, out)
    return corner


def plot_noise(out):
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        folder = run_folder(LANE, "noise", corner)
        noise_freq, noise = spicedata.read(folder / "noise.txt", "frequency", ["onoise_spectrum"])
        ac_freq, ac = spicedata.read(folder / "ac.txt", "frequency", ["zt"])
        density = input_noise_density(noise_freq, noise["onoise_spectrum"], ac_freq, ac["zt"])
        axis.loglog(noise_freq, density * 1e12, label=corner)
    axis.set_xlim(1e3, 40e9)
    axis.set_ylim(10, 1e3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/sqrt(Hz))")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"Input-referred noise current density at 0.5 mA\n"
                   f"signoff sim {LANE} noise, every corner\n{DRAWN}", fontsize=8)
    _save(figure, out)


def plot_pd_sweep(path, out):
    import matplotlib.pyplot as plt

    tables = read_pd_sweep(path)
    figure, (bandwidth, opening) = plt.subplots(1, 2, figsize=(7, 3.2))
    for corner in CORNERS:
        table = tables[corner]
        bandwidth.plot(table["cpd_ff"], table["bw_ghz"], marker="o", markersize=3, label=corner)
        opening.plot(table["cpd_ff"], table["open_pct"], marker="o", markersize=3, label=corner)
    bandwidth.set_ylabel("-3 dB bandwidth (GHz)")
    opening.set_ylabel("eye opening (%)")
    for axis in (bandwidth, opening):
        axis.axvline(BENCH_CPD_FF, color="k", linewidth=0.6, linestyle=":", label="benches")
        axis.set_xlabel("photodiode capacitance (fF)")
        axis.grid(True, alpha=0.3)
    bandwidth.legend(fontsize=7)
    figure.suptitle(f"Bandwidth and PRBS7 eye against photodiode capacitance (pad's 100 fF not "
                    f"included), model\n"
                    f"make model-runs ({path}), every corner", fontsize=8)
    _save(figure, out)


def plot_power(out):
    import matplotlib.pyplot as plt

    folder = run_folder(LEVELS, "power", "tt")
    check_operating_point(folder / "run.log")
    names = [f"power_{block}_mw" for block in POWER_BLOCKS] + ["power_total_mw"]
    figures = read_figures(folder / "run.log", names)
    powers = [figures[f"power_{block}_mw"] for block in POWER_BLOCKS]
    total = figures["power_total_mw"]
    if abs(sum(powers) - total) > POWER_SUM_TOLERANCE * total:
        raise PlotError(f"{folder / 'run.log'}: the blocks draw {sum(powers):.4g} mW together, "
                        f"the supply {total:.4g} mW")

    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    bars = axis.bar(list(POWER_BLOCKS.values()), powers, color="C0")
    axis.bar_label(bars, labels=[f"{power:.3g}" for power in powers], fontsize=7)
    axis.set_ylabel("power (mW)")
    axis.set_ylim(0, max(powers) * 1.15)
    axis.tick_params(axis="x", labelsize=7)
    axis.grid(True, axis="y", alpha=0.3)
    axis.set_title(f"Supply power by block at 0.5 mA, {total:.2f} mW in all, schematic\n"
                   f"signoff sim {LEVELS} power --corner tt", fontsize=8)
    _save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"some of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--pd-sweep", type=Path, default=PD_SWEEP)
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)} (plots: {', '.join(PLOTS)})")

    import matplotlib
    matplotlib.use("Agg")

    makers = {
        "transimpedance": plot_transimpedance,
        "eye_worst": plot_eye,
        "noise": plot_noise,
        "pd_sweep": functools.partial(plot_pd_sweep, args.pd_sweep),
        "power": plot_power,
    }
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Every plot is tried, so that one run lists every missing input.
    failed = []
    for name in args.plots or PLOTS:
        try:
            makers[name](out / f"{name}.png")
        except measure.MeasureError as error:
            print(f"apptia.plots {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(out / f"{name}.png")
    if failed:
        print(f"apptia.plots: not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
