"""Print a bench's figures from the wrdata files in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

from apptia import measure, prbs, spicedata

PROBE = ("vx1", "ip1", "vx2", "ip2")


def _loop(path):
    freq, data = spicedata.read(path, "frequency", PROBE)
    return measure.loop_margin(freq, *(data[name] for name in PROBE))


def ac(folder):
    freq, data = spicedata.read(folder / "ac.txt", "frequency", ["zt"])
    return measure.ac_figures(freq, data["zt"])


# noise sources reported apart, by device path in the lane
NOISE_GROUPS = {
    "m1": ["xdut.xlane.xcore.xm1"],
    "m2": ["xdut.xlane.xcore.xm2"],
    "m3": ["xdut.xlane.xcore.xm3"],
    "m4": ["xdut.xlane.xcore.xm4"],
    "mp2": ["xdut.xlane.xcore.xmp2"],
    "r1": [f"xdut.xlane.xcore.xr1{segment}" for segment in "abcd"],
    "r2": ["xdut.xlane.xcore.xr2"],
    "r3": [f"xdut.xlane.xcore.xr3{segment}" for segment in "abcd"],
    "sink": ["xdut.xlane.xdcl.xmsink"],
    "replica": ["xdut.xlane.xrep"],
    "post_amplifier": ["xdut.xlane.xpa1", "xdut.xlane.xpa2"],
}


def noise(folder):
    noise_freq, noise_data = spicedata.read(folder / "noise.txt", "frequency", ["onoise_spectrum"])
    ac_freq, ac_data = spicedata.read(folder / "ac.txt", "frequency", ["zt"])
    figures = measure.noise_figures(noise_freq, noise_data["onoise_spectrum"], ac_freq, ac_data["zt"])
    totals = spicedata.read_noise_totals(folder / "noise_totals.txt")
    figures.update(measure.noise_contributions(totals, NOISE_GROUPS, ac_freq, ac_data["zt"]))
    return figures


def loop(folder):
    main = _loop(folder / "loop_main.txt")
    replica = _loop(folder / "loop_replica.txt")
    return {
        "pm_deg": main["pm_deg"],
        "pm_replica_deg": replica["pm_deg"],
        "f_cross_ghz": main["f_cross_hz"] / 1e9,
        "f_cross_replica_ghz": replica["f_cross_hz"] / 1e9,
    }


def dcloop(folder):
    figures = _loop(folder / "dcloop.txt")
    return {"pm_deg": figures["pm_deg"], "f_cross_mhz": figures["f_cross_hz"] / 1e6}


def eye(folder):
    t, data = spicedata.read(folder / "eye.txt", "time", ["vd"])
    figures = measure.eye_figures(t, data["vd"], prbs.pattern(), prbs.BIT_TIME, prbs.FIRST_JUDGED_BIT)
    if "jitter_pp_ps" not in figures:
        print("apptia.post eye: vd never crosses zero in the judged bits, so jitter has no value",
              file=sys.stderr)
    return figures


BENCHES = {"ac": ac, "noise": noise, "loop": loop, "dcloop": dcloop, "eye": eye}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m apptia.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"apptia.post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = BENCHES[bench](Path(folder))
    except measure.MeasureError as error:
        print(f"apptia.post {bench}: {error}", file=sys.stderr)
        return 1

    # Every figure is checked before the first line goes out
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"apptia.post {bench}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
