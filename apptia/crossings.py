"""Run each block's shortest bench at the crossings and write doc/crossings.md."""

import argparse
import csv
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("ff_hot_low", "ss_cold_high", "ss_passives_low", "ff_passives_high")
# op holds every block's level, pa_stage the post-amplifier (both on the schematics), loop
# the core and replica, dcloop the cancellation loop, ac the lane
RUNS = (
    ("levels", "crossings/levels_crossings.toml", ("op", "pa_stage")),
    ("lane", "crossings/apptia_crossings.toml", ("loop", "dcloop", "ac")),
)

CORNER_TEXT = {
    "ff_hot_low": "ff, 1.08 V, 85 C, low-value passives",
    "ss_cold_high": "ss, 1.32 V, 0 C, high-value passives",
    "ss_passives_low": "ss, 1.08 V, 85 C, low-value passives",
    "ff_passives_high": "ff, 1.32 V, 0 C, high-value passives",
}


def run(config, benches, out):
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(CORNERS),
               "--samples", "0", "-j", "2", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    # signoff sim exits 1 when a row is missed, which the report keeps; anything else,
    # or a run that did not reach its closing line, is a failure
    closing = result.stdout.strip().splitlines()[-1:] or [""]
    if result.returncode not in (0, 1) or not closing[0].startswith("Not a sign-off"):
        sys.exit(f"signoff sim failed ({result.returncode}), see {out / 'sim.log'}")


def read_values(path):
    if not path.exists():
        sys.exit(f"{path} is missing")
    values = defaultdict(dict)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            corner, _, rest = row["where"].partition(" ")
            if corner not in CORNERS:
                sys.exit(f"unexpected corner in {path}: {row['where']}")
            key = (row["row"], row["unit"], rest)
            values[key][corner] = row["value"]
    if not values:
        sys.exit(f"{path} holds no figure")
    return values


def write_report(out, target):
    tables, values = [], {}
    for name, config, benches in RUNS:
        folder = out / name / "spec"
        table = folder / "table.md"
        if not table.exists():
            sys.exit(f"{table} is missing")
        tables.append(table.read_text().strip())
        values.update(read_values(folder / "values.csv"))
    lines = [
        "# Crossings",
        "",
        "The lane's shortest benches at the crossings that the specification's ranges allow. "
        "`op` and `pa_stage` run on the schematics, `loop`, `dcloop` and `ac` with cgff_core and "
        "pa_stage1 extracted and the other blocks on their schematics with estimated wire loads. "
        "This file is written by `make crossings` (`python3 -m apptia.crossings`), which runs "
        + " and ".join(f"`signoff sim {config}`" for _, config, _ in RUNS)
        + " at the corners below. Misses are kept as they came.",
        "",
        "| Corner | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {corner} | {CORNER_TEXT[corner]} |" for corner in CORNERS]
    lines += ["", "## Rows on the operating point", "", tables[0], "", "## Rows on the lane", "",
              tables[1], "", "## Figures by corner", ""]
    lines.append("| Row | Unit | Condition | " + " | ".join(CORNERS) + " |")
    lines.append("|---|---|---|" + "---|" * len(CORNERS))
    for (row, unit, rest), by_corner in sorted(values.items()):
        cells = [by_corner.get(corner, "") for corner in CORNERS]
        lines.append(f"| {row} | {unit} | {rest} | " + " | ".join(cells) + " |")
    target.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--no-run", action="store_true", help="only write the report")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    if not args.no_run:
        for name, config, benches in RUNS:
            (out / name).mkdir(parents=True, exist_ok=True)
            run(config, benches, out / name)
    write_report(out, Path(args.doc))


if __name__ == "__main__":
    main()
