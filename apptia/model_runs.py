"""Long runs on the behavioural model: the PRBS15 eye and the photodiode sweep, at every corner."""

import argparse
import csv
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from apptia import measure, model, prbs, spicedata

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
BENCH_RUN = Path("build/signoff/apptia.sim.model/spec/model/{corner}")
# the start-up file signoff wrote for that run, which loads the kit's device models
SPICE_INIT = Path("build/signoff/apptia.sim.model/spice")
OUT = Path("build/model_runs")
REPORT = Path("doc/model_runs.md")
COMMAND = "make model-runs"

PHOTODIODE_FF = 220
PHOTODIODE_SWEEP_FF = tuple(range(200, 501, 50))
PRBS15_BITS = 32767

# the specification's eye rows
OPEN_MIN_PCT = 60
JITTER_MAX_PS = 20
BANDWIDTH_MIN_GHZ = 5
PEAK_MAX_DB = 1.5
ZT_MIN_DBOHM = 57


def load_parameters(corner):
    path = Path(str(BENCH_RUN).format(corner=corner)) / "model_params.json"
    if not path.is_file():
        raise model.ModelError(f"{path}: no model parameters; run the model bench at {corner} first")
    params = json.loads(path.read_text())
    model.model_card(params)
    return params


def write_stimulus(path, bits):
    Path(path).write_text(prbs.source_text(["photocurrent pattern for the model eye"], "ipd", "0", "in",
                                           prbs.pwl_points(bits)))


def eye_run(folder, params, osdi, bits, cdep_ff, step_ps):
    """Eye figures of the model for a bit pattern, from the 0.5 mA operating point."""
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = (folder / "stimulus.inc").resolve()
    write_stimulus(stimulus, bits + bits[:prbs.EXTRA_BITS])
    stop = (len(bits) + prbs.EXTRA_BITS) * prbs.BIT_TIME
    model.run_deck("eye", folder, {"OSDI": osdi, "STIMULUS": stimulus, "CDEP": f"{cdep_ff}f",
                                   "MODEL": model.model_card(params), "STEP": f"{step_ps}p",
                                   "STOP": f"{stop * 1e9:.4f}n"})
    t, data = spicedata.read(folder / "eye.txt", "time", ("vd",))
    return measure.eye_figures(t, data["vd"], bits, prbs.BIT_TIME, prbs.FIRST_JUDGED_BIT)


def ac_run(folder, params, osdi, cdep_ff):
    folder.mkdir(parents=True, exist_ok=True)
    return model.model_ac(folder, params, osdi, cdep_ff * 1e-15)


def prbs15_case(corner, osdi):
    params = load_parameters(corner)
    figures = eye_run(OUT / corner / "prbs15", params, osdi, prbs.prbs15(PRBS15_BITS), PHOTODIODE_FF, 5)
    short = eye_run(OUT / corner / "prbs7", params, osdi, prbs.pattern(), PHOTODIODE_FF, 2)
    return {"corner": corner} | figures | {"prbs7_open_pct": short["open_pct"],
                                           "prbs7_jitter_pp_ps": short.get("jitter_pp_ps", float("nan")),
                                           "prbs7_swing_mv": short["swing_mv"]}


def sweep_case(corner, cdep_ff, osdi):
    params = load_parameters(corner)
    folder = OUT / corner / f"cpd_{cdep_ff}"
    ac = ac_run(folder, params, osdi, cdep_ff)
    eye = eye_run(folder, params, osdi, prbs.pattern(), cdep_ff, 2)
    return {"corner": corner, "cpd_ff": cdep_ff, "zt_dbohm": ac["zt_dbohm"], "bw_ghz": ac["bw_ghz"],
            "peak_db": ac["peak_db"], "open_pct": eye["open_pct"],
            "jitter_pp_ps": eye.get("jitter_pp_ps", float("nan")), "bit_errors": eye["bit_errors"]}


def ends_case(corner, cdep_ff):
    """The extracted lane's ac at one end of the sweep, with the model bench's own netlists."""
    bench = Path(str(BENCH_RUN).format(corner=corner))
    folder = (OUT / corner / f"lane_{cdep_ff}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not (SPICE_INIT / ".spiceinit").is_file():
        raise model.ModelError(f"{SPICE_INIT}/.spiceinit is missing; run the model bench first")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(SPICE_INIT.resolve()), PDK="ihp-sg13g2")
    lane = model.lane_ac(folder, bench.resolve() / "header.spice", bench.resolve() / "cells.spice",
                         cdep_ff * 1e-15, environment)
    return {"corner": corner, "cpd_ff": cdep_ff, "lane_bw_ghz": lane["bw_ghz"], "lane_peak_db": lane["peak_db"]}


def against_model(ends_rows, sweep_rows):
    """Each end of the sweep with the model's figures from the sweep's own run there."""
    model_rows = {(row["corner"], row["cpd_ff"]): row for row in sweep_rows}
    joined = []
    for row in ends_rows:
        own = model_rows[(row["corner"], row["cpd_ff"])]
        joined.append(row | {"bw_ghz": own["bw_ghz"], "peak_db": own["peak_db"],
                             "bw_error_pct": model.agreement_pct(own["bw_ghz"], row["lane_bw_ghz"])})
    return joined


# Report

def _misses(row, checks):
    return [text for failed, text in checks if failed(row)]


def prbs15_misses(row):
    return _misses(row, [
        (lambda r: r["bit_errors"] > 0, f"{row['bit_errors']} bit errors"),
        (lambda r: r["open_pct"] < OPEN_MIN_PCT, f"opening under {OPEN_MIN_PCT} %"),
        (lambda r: not r.get("jitter_pp_ps", float("inf")) <= JITTER_MAX_PS,
         f"jitter over {JITTER_MAX_PS} ps"),
    ])


def sweep_misses(row):
    return prbs15_misses(row) + _misses(row, [
        (lambda r: r["zt_dbohm"] < ZT_MIN_DBOHM, f"transimpedance under {ZT_MIN_DBOHM} dBOhm"),
        (lambda r: r["bw_ghz"] < BANDWIDTH_MIN_GHZ, f"bandwidth under {BANDWIDTH_MIN_GHZ} GHz"),
        (lambda r: r["peak_db"] > PEAK_MAX_DB, f"peaking over {PEAK_MAX_DB} dB"),
    ])


def report(prbs15_rows, sweep_rows, ends_rows):
    lines = [
        "# Long runs on the behavioural model",
        "",
        f"Generated by `{COMMAND}` (`python3 -m apptia.model_runs`) from the model parameters of "
        "`signoff sim signoff/apptia.toml model` at each corner, with cgff_core and pa_stage1 "
        "extracted. Do not edit by hand.",
        "",
        "Every figure here is from the Verilog-A model (`model/apptia.va`), not from transistors. "
        "The photodiode is the bench model, with 100 fF of pad beside the depletion capacitance "
        "given. A miss is judged against the specification's rows for the lane and listed in the "
        "last column.",
        "",
        "## PRBS15 eye at 10 Gb/s",
        "",
        f"One PRBS15 period ({PRBS15_BITS} bits, 0.45 and 0.55 mA, 30 ps edges) and "
        f"{prbs.EXTRA_BITS} more bits from the 0.5 mA operating point, {PHOTODIODE_FF} fF of "
        "photodiode. The eye is judged as the lane's eye bench judges it, from bit "
        f"{prbs.FIRST_JUDGED_BIT + 1} on.",
        "",
        "The PRBS7 columns are the model's own run of the lane's eye bench pattern, for comparison "
        "with the transistor eye rows.",
        "",
        "| Corner | Opening (%) | Jitter (ps) | Bit errors | Swing (mV) | PRBS7 opening (%) | "
        "PRBS7 jitter (ps) | PRBS7 swing (mV) | Misses |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in prbs15_rows:
        misses = ", ".join(prbs15_misses(row)) or "none"
        jitter = f"{row['jitter_pp_ps']:.1f}" if "jitter_pp_ps" in row else "no crossing"
        lines.append(f"| {row['corner']} | {row['open_pct']:.1f} | {jitter} | {row['bit_errors']} | "
                     f"{row['swing_mv']:.1f} | {row['prbs7_open_pct']:.1f} | {row['prbs7_jitter_pp_ps']:.1f} | "
                     f"{row['prbs7_swing_mv']:.1f} | {misses} |")
    lines += [
        "",
        "## Model against transistors at the ends of the sweep",
        "",
        "The lane's ac on transistors (cgff_core and pa_stage1 extracted, with the netlists of the model "
        "bench's run at the corner) against the model's, at both ends of the photodiode sweep. The model's "
        "parameters come from blocks simulated with 220 fF, so these rows show how far the sweep can be "
        "trusted. The agreement row of the model bench holds the 10 % at 220 fF. Where the model's "
        "peaking departs from the lane's here, the sweep's peaking column below carries that error.",
        "",
        "| Corner | Photodiode (fF) | Lane bandwidth (GHz) | Model bandwidth (GHz) | Error (%) | "
        "Lane peaking (dB) | Model peaking (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in ends_rows:
        lines.append(f"| {row['corner']} | {row['cpd_ff']} | {row['lane_bw_ghz']:.2f} | {row['bw_ghz']:.2f} | "
                     f"{row['bw_error_pct']:.1f} | {row['lane_peak_db']:.2f} | {row['peak_db']:.2f} |")
    lines += [
        "",
        "## Photodiode capacitance",
        "",
        "Depletion capacitance from 200 to 500 fF in 50 fF steps, with the 100 fF pad. Transimpedance, "
        "bandwidth and peaking come from an ac run at 0.5 mA, opening and jitter from the PRBS7 eye "
        "of the lane's eye bench (two periods from the operating point).",
        "",
        "| Corner | Photodiode (fF) | Zt (dBOhm) | Bandwidth (GHz) | Peaking (dB) | Opening (%) | "
        "Jitter (ps) | Misses |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in sweep_rows:
        misses = ", ".join(sweep_misses(row)) or "none"
        lines.append(f"| {row['corner']} | {row['cpd_ff']} | {row['zt_dbohm']:.2f} | {row['bw_ghz']:.2f} | "
                     f"{row['peak_db']:.2f} | {row['open_pct']:.1f} | {row['jitter_pp_ps']:.1f} | {misses} |")
    return "\n".join(lines) + "\n"


def write_csv(path, rows, fields):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m apptia.model_runs", description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args(argv)

    try:
        OUT.mkdir(parents=True, exist_ok=True)
        osdi = model.compile_model(OUT.resolve())
        for corner in CORNERS:
            load_parameters(corner)
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            prbs15 = [pool.submit(prbs15_case, corner, osdi) for corner in CORNERS]
            sweep = [pool.submit(sweep_case, corner, cdep, osdi)
                     for corner in CORNERS for cdep in PHOTODIODE_SWEEP_FF]
            ends = [pool.submit(ends_case, corner, cdep)
                    for corner in CORNERS for cdep in (PHOTODIODE_SWEEP_FF[0], PHOTODIODE_SWEEP_FF[-1])]
            prbs15_rows = [job.result() for job in prbs15]
            sweep_rows = [job.result() for job in sweep]
            ends_rows = against_model([job.result() for job in ends], sweep_rows)
    except measure.MeasureError as error:
        print(f"apptia.model_runs: {error}", file=sys.stderr)
        return 1

    write_csv(OUT / "pd_sweep.csv", sweep_rows,
              ["corner", "cpd_ff", "zt_dbohm", "bw_ghz", "peak_db", "open_pct", "jitter_pp_ps"])
    write_csv(OUT / "prbs15.csv", prbs15_rows, ["corner", "open_pct", "jitter_pp_ps", "bit_errors", "swing_mv"])
    REPORT.write_text(report(prbs15_rows, sweep_rows, ends_rows))
    print(REPORT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
