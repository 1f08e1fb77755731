"""Tests of the plot and record generators' readers"""

import numpy as np
import pytest

from benches import plots
from model import records
from tests.test_pixel import parameters


def test_run_folder_needs_exactly_one_match(tmp_path):
    (tmp_path / "spec" / "sweep" / "typical").mkdir(parents=True)
    assert plots.run_folder(tmp_path, "sweep", "typical").name == "typical"
    with pytest.raises(FileNotFoundError):
        plots.run_folder(tmp_path, "sweep", "slow_hot")
    (tmp_path / "spec" / "sweep" / "typical_ileak_1.2e-09").mkdir()
    with pytest.raises(FileNotFoundError):
        plots.run_folder(tmp_path, "sweep", "typical")


def sweep_tables(root, rows):
    for corner in plots.CORNERS:
        folder = root / "spec" / "sweep" / corner
        folder.mkdir(parents=True)
        (folder / "sweep.csv").write_text(rows)


def test_delay_plot_draws_every_corner(tmp_path):
    sweep_tables(tmp_path, "charge_e,delay_ns\n2200,90\n25000,40\n")
    plots.delay_plot(tmp_path, tmp_path / "delay.png")
    assert (tmp_path / "delay.png").stat().st_size > 1000


@pytest.mark.parametrize("rows", ["charge_e,delay_ns\n2200,90\n", "charge_e,delay_ns\n2200,fast\n25000,40\n", "delay\n"])
def test_delay_plot_refuses_short_or_garbled_tables(tmp_path, rows):
    sweep_tables(tmp_path, rows)
    with pytest.raises((ValueError, KeyError)):
        plots.delay_plot(tmp_path, tmp_path / "delay.png")


def test_noise_plot_needs_its_run(tmp_path):
    with pytest.raises(ValueError):
        plots.noise_plot(tmp_path, tmp_path / "noise.png")


def test_scurve_record_finds_the_model_threshold():
    centre, width, failed = records.scurve_fits(parameters(), 1)
    assert failed == 0
    assert np.sqrt(np.mean(centre**2)) < 10
    assert abs(np.mean(width)) < 5


def test_more_injections_narrow_the_trimmed_spread():
    rows = records.spread_sweep(parameters(), 1)
    sigmas = [sigma for _, sigma, _, _ in rows]
    assert sigmas[0] > 80 > sigmas[-1]
    assert sigmas[-1] < sigmas[2] < sigmas[0]


def test_records_need_every_corner(tmp_path):
    with pytest.raises(FileNotFoundError):
        records.load(tmp_path)
