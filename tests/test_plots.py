from pathlib import Path

import matplotlib
import numpy as np
import pytest

from apptia import plots, prbs
from apptia.plots import PlotError
from waveforms import write_wrdata

matplotlib.use("Agg")

CASES = Path(__file__).parent / "cases"
POWER = {"core": 3.0, "replica": 0.8, "pa1": 1.7, "pa2": 2.1, "dcloop": 0.01, "bias": 0.3}


def run(sim, config, bench, corner):
    folder = sim / f"{Path(config).stem}.sim.{bench}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    return folder


def write_power_run(sim, total, log_extra=""):
    folder = run(sim, plots.LEVELS, "power", "tt")
    lines = [f"power_{block}_mw = {value}" for block, value in POWER.items()]
    lines.append(f"power_total_mw = {total}")
    (folder / "run.log").write_text(log_extra + "\n".join(lines) + "\n")


def write_eye_runs(sim, openings):
    t = np.linspace(0, (prbs.PATTERN_BITS + prbs.EXTRA_BITS) * prbs.BIT_TIME, 2000)
    for corner, opening in openings.items():
        folder = run(sim, plots.LANE, "eye", corner)
        write_wrdata(folder / "eye.txt", "time", t, {"vd": 0.05 * np.sin(t / 3e-11)})
        (folder / "post.log").write_text(f"bit_errors = 0\nopen_pct = {opening}\n"
                                         f"swing_mv = 100\ndelay_ui = 1.5\njitter_pp_ps = 12\n")


# Figures printed in a log

def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nopen_pct = 62.4347\n"
                   "apptia.post eye: a note\njitter_pp_ps = 15.4492\n")
    assert plots.read_figures(log, ["open_pct", "jitter_pp_ps"]) == {
        "open_pct": 62.4347, "jitter_pp_ps": 15.4492}


@pytest.mark.parametrize("text, message", [
    ("open_pct = 62.4\n", "no figure jitter_pp_ps"),
    ("open_pct = 62.4\nopen_pct = 70\njitter_pp_ps = 1\n", "more than once"),
    ("open_pct = 6x2.4\njitter_pp_ps = 1\n", "not a number"),
    ("open_pct = nan\njitter_pp_ps = 1\n", "open_pct is nan"),
])
def test_read_figures_bad_log_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(PlotError, match=message):
        plots.read_figures(log, ["open_pct", "jitter_pp_ps"])


def test_read_figures_missing_log_fails(tmp_path):
    with pytest.raises(PlotError, match="no such file"):
        plots.read_figures(tmp_path / "run.log", ["open_pct"])


def test_transient_operating_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    plots.check_operating_point(log)
    log.write_text("Warning: source stepping failed\nNote: Transient op started\n"
                   "Note: Transient op finished successfully\n")
    with pytest.raises(PlotError, match="transient"):
        plots.check_operating_point(log)


# Worst corner

@pytest.mark.parametrize("openings, worst", [
    ({"tt": 92.5, "ss_hot": 62.4}, "ss_hot"),
    ({"ss_hot": 62.4, "tt": 92.5}, "ss_hot"),
    ({"tt": 62.4, "ss_hot": 92.5}, "tt"),
    ({"ss_hot": 92.5, "tt": 62.4}, "tt"),
])
def test_worst_corner(openings, worst):
    assert plots.worst_corner(openings) == worst


def test_worst_corner_of_nothing_fails():
    with pytest.raises(PlotError):
        plots.worst_corner({})


@pytest.mark.parametrize("openings, worst", [
    ({"tt": 92.5, "ss_cold": 71.0, "ss_hot": 62.4, "ff_cold": 97.6}, "ss_hot"),
    ({"tt": 60.1, "ss_cold": 71.0, "ss_hot": 62.4, "ff_cold": 97.6}, "tt"),
])
def test_eye_plot_picks_the_lowest_opening(tmp_path, monkeypatch, openings, worst):
    monkeypatch.setattr(plots, "SIM", tmp_path)
    write_eye_runs(tmp_path, openings)
    assert plots.plot_eye(tmp_path / "eye.png") == worst
    assert (tmp_path / "eye.png").stat().st_size > 0


def test_eye_plot_with_a_corner_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "SIM", tmp_path)
    write_eye_runs(tmp_path, {"tt": 92.5, "ss_cold": 71.0, "ss_hot": 62.4})
    with pytest.raises(PlotError, match="ff_cold"):
        plots.plot_eye(tmp_path / "eye.png")


# Input-referred noise density

def test_noise_density_known_answer():
    # 1 uV/sqrt(Hz) over a 1 kOhm single pole at 1 GHz, on a grid other than the noise sweep's
    ac_freq = np.logspace(3, 10.6, 153)
    zt = 1000 / (1 + 1j * ac_freq / 1e9)
    noise_freq = np.array([1e6, 1e9, 1e10])
    density = plots.input_noise_density(noise_freq, np.full(3, 1e-6), ac_freq, zt)
    assert density == pytest.approx([1e-9, np.sqrt(2) * 1e-9, np.sqrt(101) * 1e-9], rel=0.01)


@pytest.mark.parametrize("noise_freq, onoise, zt_scale, message", [
    ([1e6, 1e11], [1e-6, 1e-6], 1000, "outside the transimpedance sweep"),
    ([1e6, 1e9], [1e-6, -1e-6], 1000, "negative"),
    ([1e6, 1e9], [1e-6, 1e-6], 0, "zero"),
    ([1e6, 1e9, 1e10], [1e-6, 1e-6], 1000, "as many values"),
])
def test_noise_density_bad_input_fails(noise_freq, onoise, zt_scale, message):
    ac_freq = np.logspace(3, 10.6, 153)
    with pytest.raises(PlotError, match=message):
        plots.input_noise_density(noise_freq, onoise, ac_freq, np.full(153, zt_scale, complex))


# Photodiode sweep of the model

def test_pd_sweep():
    tables = plots.read_pd_sweep(CASES / "pd_sweep.csv")
    assert list(tables) == list(plots.CORNERS)
    assert list(tables["tt"]["cpd_ff"]) == [200, 300]
    assert list(tables["tt"]["bw_ghz"]) == [6.0, 5.0]
    assert list(tables["ss_hot"]["open_pct"]) == [62.0, 50.0]


def test_pd_sweep_missing_file_fails(tmp_path):
    with pytest.raises(PlotError, match="no such file.*make model-runs"):
        plots.read_pd_sweep(tmp_path / "pd_sweep.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(",open_pct", ",opening"), "no column open_pct"),
    (lambda text: text.replace("ss_hot,300,58.5,3.5", "ss_hot,300,58.5,3..5"), "line 7: bw_ghz"),
    (lambda text: text.replace("tt,300,60.5,5.0,0.6,85.0,12.0", "tt,300,60.5,5.0,0.6"),
     "line 2: open_pct"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ff_cold")),
     "no rows for ff_cold"),
    (lambda text: text.replace("tt,300", "tt,200"), "tt needs two or more distinct"),
])
def test_pd_sweep_bad_file_fails(tmp_path, edit, message):
    path = tmp_path / "pd_sweep.csv"
    path.write_text(edit((CASES / "pd_sweep.csv").read_text()))
    with pytest.raises(PlotError, match=message):
        plots.read_pd_sweep(path)


# Power by block

def test_power_plot(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "SIM", tmp_path)
    write_power_run(tmp_path, sum(POWER.values()))
    plots.plot_power(tmp_path / "power.png")
    assert (tmp_path / "power.png").stat().st_size > 0


def test_power_blocks_short_of_the_supply_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "SIM", tmp_path)
    write_power_run(tmp_path, 2 * sum(POWER.values()))
    with pytest.raises(PlotError, match="the blocks draw"):
        plots.plot_power(tmp_path / "power.png")


def test_power_from_a_transient_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "SIM", tmp_path)
    write_power_run(tmp_path, sum(POWER.values()), "Note: Transient op started\n")
    with pytest.raises(PlotError, match="transient"):
        plots.plot_power(tmp_path / "power.png")


# Every plot

def test_main_without_runs_fails_and_names_each_plot(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "SIM", tmp_path / "signoff")
    assert plots.main(["--out", str(tmp_path / "plots"),
                       "--pd-sweep", str(tmp_path / "pd_sweep.csv")]) == 1
    error = capsys.readouterr().err
    for name in plots.PLOTS:
        assert f"apptia.plots {name}:" in error
    assert list((tmp_path / "plots").iterdir()) == []


def test_main_unknown_plot_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--out", str(tmp_path), "bode"])
