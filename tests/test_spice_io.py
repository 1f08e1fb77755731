"""Tests of the ngspice readers"""

import pytest

from model import spice_io


def test_figures_take_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_uv = 1.5\nnoise\ngain_uv = 2.5e-1\nother = abc\n")
    assert spice_io.figures(log) == {"gain_uv": 0.25}


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("gain_uv = 1.5\n")
    with pytest.raises(spice_io.ReadError):
        spice_io.figure(spice_io.figures(log), "node_ff")


def test_missing_log_fails(tmp_path):
    with pytest.raises(spice_io.ReadError):
        spice_io.figures(tmp_path / "run.log")


def test_table_reads_pairs(tmp_path):
    data = tmp_path / "spectrum.txt"
    data.write_text(" 1.0 2.0\n 10.0 3.0\n")
    assert spice_io.table(data, 1).tolist() == [[1.0, 2.0], [10.0, 3.0]]


@pytest.mark.parametrize("text", ["", "1.0 2.0\n", "1.0 x\n2.0 3.0\n", "1.0 2.0 3.0\n4.0 5.0 6.0\n", "1 nan\n2 3\n"])
def test_garbled_table_fails(tmp_path, text):
    data = tmp_path / "spectrum.txt"
    data.write_text(text)
    with pytest.raises(spice_io.ReadError):
        spice_io.table(data, 1)
