"""Print a bench's figures from the wrdata files in $SIGNOFF_DIR."""

import math
import os
import sys
from pathlib import Path

from apptia import aggressors, measure, prbs, spicedata

PROBE = ("vx1", "ip1", "vx2", "ip2")


def _loop(path):
    freq, data = spicedata.read(path, "frequency", PROBE)
    return measure.loop_margin(freq, *(data[name] for name in PROBE))


def ac(folder):
    freq, data = spicedata.read(folder / "ac.txt", "frequency", ["zt"])
    return measure.ac_figures(freq, data["zt"])


# noise sources reported apart, by block path in the lane. The drawn core runs as its
# extracted netlist, whose devices have other names, so it is one group; the split among
# its devices comes from a run with --schematic.
NOISE_GROUPS = {
    "core": ["xdut.xlane.xcore"],
    "sink": ["xdut.xlane.xdcl.xmsink"],
    "replica": ["xdut.xlane.xrep"],
    "post_amplifier": ["xdut.xlane.xpa1", "xdut.xlane.xpa2"],
}


def noise(folder):
    noise_freq, noise_data = spicedata.read(folder / "noise.txt", "frequency", ["onoise_spectrum"])
    ac_freq, ac_data = spicedata.read(folder / "ac.txt", "frequency", ["zt"])
    figures = measure.noise_figures(noise_freq, noise_data["onoise_spectrum"], ac_freq, ac_data["zt"])
    figures.update(measure.whole_band_noise(noise_freq, noise_data["onoise_spectrum"],
                                            ac_freq, ac_data["zt"]))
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


def psrr(folder):
    freq, data = spicedata.read(folder / "psrr.txt", "frequency", ["vd"])
    return measure.supply_figures(freq, data["vd"])


# ngspice prints this when every Newton method for the operating point failed. Its transient
# fallback runs too short for the DC loops of four lanes, so what follows starts from no real
# operating point and must not be judged.
TRANSIENT_OP_NOTE = "Transient op started"


def _check_operating_point(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no such file, so the operating point cannot be checked")
    if TRANSIENT_OP_NOTE in log.read_text(errors="replace"):
        raise measure.MeasureError("the operating point fell back to ngspice's transient op, "
                                   "so the run starts from unsettled DC loops")


def crosstalk_eye(folder):
    _check_operating_point(folder)
    return eye(folder)


def crosstalk_ac(folder):
    _check_operating_point(folder)
    own_freq, own = spicedata.read(folder / "own.txt", "frequency", ["zt"])
    figures, worst = {}, None
    for lane in sorted(aggressors.LANES):
        freq, data = spicedata.read(folder / f"coupling_lane{lane}.txt", "frequency", ["zt"])
        coupling = measure.coupling_figures(freq, data["zt"], own_freq, own["zt"])
        figures.update({name.replace("coupling", f"coupling_lane{lane}"): value
                        for name, value in coupling.items()})
        if worst is None or coupling["coupling_dbohm"] > worst["coupling_dbohm"]:
            worst = coupling
    figures.update(worst)
    figures["zt_dbohm"] = worst["coupling_dbohm"] - worst["coupling_db"]
    return figures


# The supply ramp ends at 1 us and the held bias is let go at 0. The final current is read
# just before the photocurrent pulse at 100 us.
STARTUP_RUNS = {"startup_ramp.txt": 1e-6, "startup_held.txt": 0.0}
STARTUP_FINAL_S = 99.999e-6
# the multiplier runs at about 2.5 uA
STARTUP_RUNNING_UA = 1.0


def startup(folder):
    figures = []
    for name, start in STARTUP_RUNS.items():
        t, data = spicedata.read(folder / name, "time", ["iref"])
        try:
            delay = measure.rise_time(t, data["iref"], start, STARTUP_FINAL_S,
                                      running=STARTUP_RUNNING_UA)
        except measure.NotStarted as error:
            # A bias still dead at the end has taken at least the whole run, which is the
            # figure printed, so the row fails on it rather than on a missing value.
            print(f"apptia.post startup: {name}: {error}", file=sys.stderr)
            delay = STARTUP_FINAL_S - start
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: {error}") from None
        figures.append(("startup_time_us", delay * 1e6))
    return figures


BENCHES = {"ac": ac, "noise": noise, "loop": loop, "dcloop": dcloop, "eye": eye, "startup": startup,
           "psrr": psrr, "crosstalk_eye": crosstalk_eye,
           "crosstalk_ac": crosstalk_ac}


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

    # Every figure is checked before the first line goes out. A bench with several runs
    # gives a list of pairs, and a name printed more than once is judged at each value.
    pairs = list(figures.items()) if isinstance(figures, dict) else figures
    for name, value in pairs:
        if not math.isfinite(value):
            print(f"apptia.post {bench}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in pairs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
