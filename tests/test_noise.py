"""Tests of the noise integration"""

import math

import numpy as np
import pytest

from model import noise


def white(level, top, points=200001):
    frequency = np.linspace(0, top, points)
    return frequency, np.full(points, level)


def test_white_noise_has_its_closed_form():
    level, top, hold = 1e-8, 1e7, 1e-6
    expected = level * math.sqrt(2 * top - math.sin(2 * math.pi * top * hold) / (math.pi * hold))
    assert noise.weighted_rms(*white(level, top), hold) == pytest.approx(expected, rel=1e-3)


def test_auto_zero_doubles_the_power_of_fast_noise():
    level, top = 1e-8, 1e8
    assert noise.weighted_rms(*white(level, top), 1e-5) == pytest.approx(math.sqrt(2) * noise.rms(*white(level, top)), rel=1e-3)


def test_auto_zero_removes_slow_noise():
    frequency = np.linspace(0, 1e3, 1001)
    assert noise.weighted_rms(frequency, np.full(1001, 1e-6), 1e-6) < 0.01 * 1e-6 * math.sqrt(1e3)


def test_plain_rms_of_white_noise():
    assert noise.rms(*white(1e-8, 1e6, 101)) == pytest.approx(1e-5)


def test_enc_adds_in_quadrature_and_divides_by_gain():
    level, top = 1e-7, 1e6
    front = (*white(level, top, 20001), 3e-6)
    sampled = (*white(level / 10, top, 20001), 30e-6)
    total, parts = noise.enc(front, sampled, 10e-6)
    assert parts["front"] == pytest.approx(level * math.sqrt(2 * top) / 3e-6, rel=0.01)
    assert parts["sampled"] == pytest.approx(level / 10 * math.sqrt(top) / 30e-6, rel=0.01)
    assert total == pytest.approx(math.hypot(parts["front"], parts["sampled"]))


@pytest.mark.parametrize("frequency, density", [([], []), ([1.0], [1e-9]), ([2.0, 1.0], [1e-9, 1e-9]),
                                                ([1.0, 2.0], [1e-9, -1e-9]), ([1.0, 2.0, 3.0], [1e-9, 1e-9])])
def test_bad_spectra_fail(frequency, density):
    with pytest.raises(ValueError):
        noise.weighted_rms(frequency, density, 1e-6)


def test_zero_gain_fails():
    with pytest.raises(ValueError):
        noise.enc((*white(1e-8, 1e6, 11), 0.0), (*white(1e-8, 1e6, 11), 1e-6), 1e-5)


def test_main_reads_a_run(tmp_path, monkeypatch, capsys):
    frequency = np.linspace(0, 1e6, 1001)
    np.savetxt(tmp_path / "noise_front.txt", np.column_stack([frequency, np.full(1001, 1e-7)]))
    np.savetxt(tmp_path / "noise_node.txt", np.column_stack([frequency, np.full(1001, 1e-8)]))
    (tmp_path / "run.log").write_text("gain_sf_uv = 10\ngain_node_uv = 5\n")
    monkeypatch.setattr("sys.argv", ["noise", str(tmp_path)])
    noise.main()
    printed = capsys.readouterr().out
    assert f"enc_front_e = {1e-7 * math.sqrt(2e6) / 10e-6:.4g}" in printed
    assert f"enc_sampled_e = {1e-8 * 1e3 / 5e-6:.4g}" in printed


def test_main_fails_without_a_gain(tmp_path, monkeypatch):
    frequency = np.linspace(0, 1e6, 11)
    np.savetxt(tmp_path / "noise_front.txt", np.column_stack([frequency, np.full(11, 1e-7)]))
    np.savetxt(tmp_path / "noise_node.txt", np.column_stack([frequency, np.full(11, 1e-8)]))
    (tmp_path / "run.log").write_text("gain_sf_uv = 10\n")
    monkeypatch.setattr("sys.argv", ["noise", str(tmp_path)])
    with pytest.raises(Exception):
        noise.main()


def test_log_grid_keeps_the_weight():
    frequency = np.logspace(2, 10, 8 * 20 + 1)
    density = np.full(frequency.size, 1e-8)
    top, bottom, hold = frequency[-1], frequency[0], 10e-6
    exact = 2 * (top - bottom) - (math.sin(2 * math.pi * top * hold) - math.sin(2 * math.pi * bottom * hold)) / (math.pi * hold)
    assert noise.weighted_rms(frequency, density, hold) == pytest.approx(1e-8 * math.sqrt(exact), rel=1e-4)
