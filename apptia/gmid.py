"""gm/ID tables of sg13_lv devices, drawn from ngspice sweeps."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

LENGTHS_UM = (0.13, 0.26, 0.5, 1.0)
SOURCE_BULK_V = (0.0, 0.25)
CORNERS = (("tt", 27), ("ss", 0), ("ss", 85))
DEVICES = ("nmos", "pmos")

# test device: 10 um in five 2 um fingers, the finger width most cells use
WIDTH_UM = 10.0
FINGERS = 5
VDS = 0.5
VGS_STEP = 0.02
VGS_MAX = 1.2
FREQUENCY = 100e6

COLUMNS = ("vgs", "id_a", "jd_ua_um", "gm_id", "ft_ghz", "cgs_ff_um", "cgd_ff_um",
           "cgg_ff_um", "gm_gds", "vth_est")

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def table_name(device, length_um, source_bulk, process, temp):
    return f"{device}_l{length_um:g}_vsb{source_bulk:g}_{process}{temp}.csv"


def deck_text(device, length_um, source_bulk, process, temp, data_file):
    # pmos terminals are driven negative from a grounded source
    sign = 1 if device == "nmos" else -1
    model = f"sg13_lv_{device}"
    points = int(round(VGS_MAX / VGS_STEP))
    geometry = f"w={WIDTH_UM}u l={length_um}u ng={FINGERS}"
    vd = sign * VDS
    vb = -sign * source_bulk
    lines = [
        f"* gm/ID sweep {device} L={length_um}u vsb={source_bulk} {process} {temp} C",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        ".param vgs=0",
        # three copies, each excited at one terminal
        f"vga ga 0 dc {{vgs}} ac 1",
        f"vda da 0 dc {vd}",
        f"xma da ga 0 b {model} {geometry}",
        f"vgb gb 0 dc {{vgs}}",
        f"vdb db 0 dc {vd} ac 1",
        f"xmb db gb 0 b {model} {geometry}",
        f"vgc gc 0 dc {{vgs}}",
        f"vdc dc 0 dc {vd}",
        f"vsc sc 0 dc 0 ac 1",
        f"xmc dc gc sc b {model} {geometry}",
        f"vb b 0 dc {vb}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"let n = {points}",
        "let k = 1",
        "while k le n",
        f"  let v = {sign} * k * {VGS_STEP}",
        "  alterparam vgs = $&v",
        "  reset",
        f"  ac lin 1 {FREQUENCY} {FREQUENCY}",
        "  let gmx = real(-i(vda))",
        "  let gdsx = real(-i(vdb))",
        "  let cgg = imag(-i(vga)) / (2 * pi * frequency)",
        "  let cgd = -imag(-i(vgb)) / (2 * pi * frequency)",
        "  let cgs = -imag(-i(vgc)) / (2 * pi * frequency)",
        f"  echo \"ac $&v $&gmx $&gdsx $&cgg $&cgd $&cgs\" >> {data_file}",
        "  op",
        "  let idop = -i(vda)",
        f"  echo \"op $&v $&idop\" >> {data_file}",
        "  destroy all",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(device, length_um, source_bulk, process, temp, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    data_file = run_dir / "rows.txt"
    if data_file.exists():
        data_file.unlink()
    deck = run_dir / "sweep.sp"
    deck.write_text(deck_text(device, length_um, source_bulk, process, temp, data_file.name))
    spiceinit = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0 or not data_file.exists():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice sweep failed for {deck}")
    rows = []
    small_signal = None
    for line in data_file.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "ac" and small_signal is None:
            small_signal = [float(value) for value in fields[2:]]
        elif fields and fields[0] == "op" and small_signal is not None:
            rows.append([float(fields[1]), float(fields[2])] + small_signal)
            small_signal = None
        else:
            raise RuntimeError(f"unexpected line in {data_file}: {line!r}")
    if len(rows) != round(VGS_MAX / VGS_STEP):
        raise RuntimeError(f"{data_file}: {len(rows)} rows")
    return np.array(rows)


def tabulate(raw, device):
    sign = 1 if device == "nmos" else -1
    vgs = np.abs(raw[:, 0])
    current = sign * raw[:, 1]
    # the AC drain current reverses with the device type, the capacitances do not
    gm = np.abs(raw[:, 2])
    gds = np.abs(raw[:, 3])
    cgg, cgd, cgs = raw[:, 4], raw[:, 5], raw[:, 6]
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current > 0, gm / current, np.nan)
        ft = gm / (2 * np.pi * cgg) / 1e9
        gain = gm / gds
    # threshold estimate: extrapolated sqrt(ID) line at the steepest point
    root = np.sqrt(np.maximum(current, 0))
    slope = np.gradient(root, vgs)
    steep = int(np.argmax(slope))
    vth = vgs[steep] - root[steep] / slope[steep]
    table = np.column_stack([
        vgs, current, current / WIDTH_UM * 1e6, gm_id, ft,
        cgs / WIDTH_UM * 1e15, cgd / WIDTH_UM * 1e15, cgg / WIDTH_UM * 1e15, gain,
        np.full_like(vgs, vth)])
    return table


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in table:
            writer.writerow([f"{value:.6g}" for value in row])


def read_table(path):
    with open(path) as handle:
        reader = csv.reader(handle)
        header = next(reader)
        if tuple(header) != COLUMNS:
            raise ValueError(f"{path}: unexpected columns {header}")
        rows = [[float(value) for value in row] for row in reader]
    return np.array(rows)


def lookup(directory, device, length_um, gm_id, source_bulk=0.0, process="tt", temp=27):
    """Interpolate a table row at a gm/ID on the strong-inversion side of its peak."""
    table = read_table(Path(directory) / table_name(device, length_um, source_bulk, process, temp))
    ratio = table[:, COLUMNS.index("gm_id")]
    peak = int(np.nanargmax(ratio))
    falling = table[peak:]
    order = np.argsort(falling[:, COLUMNS.index("gm_id")])
    falling = falling[order]
    key = falling[:, COLUMNS.index("gm_id")]
    if not key[0] <= gm_id <= key[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {key[0]:.2f} to {key[-1]:.2f}")
    return {name: float(np.interp(gm_id, key, falling[:, index]))
            for index, name in enumerate(COLUMNS)}


def plot(directory):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(12, 3.6))
    for device, style in (("nmos", "-"), ("pmos", "--")):
        for length_um in LENGTHS_UM:
            table = read_table(Path(directory) / table_name(device, length_um, 0.0, "tt", 27))
            valid = table[:, 1] > 1e-9
            table = table[valid]
            label = f"{device} {length_um:g} um"
            axes[0].plot(table[:, 3], table[:, 4], style, label=label)
            axes[1].semilogy(table[:, 3], table[:, 2], style, label=label)
            axes[2].plot(table[:, 3], table[:, 6] / table[:, 7], style, label=label)
    axes[0].set_ylabel("fT (GHz)")
    axes[1].set_ylabel("ID/W (uA/um)")
    axes[2].set_ylabel("Cgd/Cgg")
    for axis in axes:
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_xlim(2, 25)
        axis.grid(True, alpha=0.3)
    axes[0].legend(fontsize=6)
    figure.suptitle("sg13_lv at tt, 27 C, |VDS| = 0.5 V (python3 -m apptia.gmid)", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(directory) / "gmid_tt.png", dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--png", help="also copy the plot here")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        for length_um in LENGTHS_UM:
            for source_bulk in SOURCE_BULK_V:
                for process, temp in CORNERS:
                    name = table_name(device, length_um, source_bulk, process, temp)
                    raw = run_sweep(device, length_um, source_bulk, process, temp,
                                    out / "run" / name[:-4])
                    write_table(out / name, tabulate(raw, device))
    plot(out)
    if args.png:
        shutil.copy(out / "gmid_tt.png", args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
