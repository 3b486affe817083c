"""Datasheet plots from the typical-corner bench runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

from apptia import prbs, spicedata

SIM = Path("build/signoff")


def plot_ac(run_folder, out):
    import matplotlib.pyplot as plt

    freq, data = spicedata.read(run_folder / "ac.txt", "frequency", ["zt"])
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    axis.semilogx(freq, 20 * np.log10(np.abs(data["zt"])))
    axis.set_xlim(1e3, 40e9)
    axis.set_ylim(30, 65)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("Zt (dBOhm)")
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title("Differential transimpedance, tt, 0.5 mA (signoff sim ... ac --corner tt)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_eye(run_folder, out):
    import matplotlib.pyplot as plt

    t, data = spicedata.read(run_folder / "eye.txt", "time", ["vd"])
    vd = data["vd"] * 1e3
    window = 2 * prbs.BIT_TIME
    start = prbs.FIRST_JUDGED_BIT * prbs.BIT_TIME
    stop = prbs.PATTERN_BITS * prbs.BIT_TIME
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
    first = int(np.ceil(start / window))
    last = int(stop // window)
    for index in range(first, last):
        keep = (t >= index * window) & (t <= (index + 1) * window)
        axis.plot((t[keep] - index * window) * 1e12, vd[keep], color="C0", linewidth=0.5, alpha=0.4)
    axis.set_xlim(0, window * 1e12)
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("outp - outn (mV)")
    axis.grid(True, alpha=0.3)
    axis.set_title("PRBS7 eye, tt (signoff sim ... eye --corner tt)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_ac(SIM / "apptia.sim.ac" / "spec" / "ac" / "tt", out / "ac_tt.png")
    plot_eye(SIM / "apptia.sim.eye" / "spec" / "eye" / "tt", out / "eye_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
