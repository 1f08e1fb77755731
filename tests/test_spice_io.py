"""Tests of the ngspice readers"""

import math

import numpy as np
import pytest

from benches import spice_io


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


RC_DECK = """RC noise
vin in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1p
.control
set filetype=binary
ac dec 50 1k 1e12
write rc_ac.raw v(out)
noise v(out) vin dec 50 1 1e12 1
setplot previous
write rc_noise.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_run(run_deck):
    return run_deck("rc", RC_DECK)


def test_raw_noise_of_an_rc_is_kt_over_c(rc_run):
    plotname, plot = spice_io.raw(rc_run / "rc_noise.raw")
    assert "noise" in plotname.lower()
    frequency, density = plot["frequency"], plot["onoise_spectrum"]
    power = float(np.sum((density[1:] ** 2 + density[:-1] ** 2) / 2 * np.diff(frequency)))
    assert power == pytest.approx(1.380649e-23 * 300.15 / 1e-12, rel=0.01)
    assert set(plot) >= {"onoise_r1", "inoise_spectrum"}


def test_raw_ac_of_an_rc_falls_3_db_at_its_pole(rc_run):
    _, plot = spice_io.raw(rc_run / "rc_ac.raw")
    frequency, response = plot["frequency"].real, plot["v(out)"]
    assert np.iscomplexobj(response)
    pole = 1 / (2 * math.pi * 10e3 * 1e-12)
    at_pole = np.interp(math.log(pole), np.log(frequency), np.abs(response))
    assert at_pole == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert np.angle(np.interp(math.log(pole), np.log(frequency), response.real)
                    + 1j * np.interp(math.log(pole), np.log(frequency), response.imag), deg=True) == pytest.approx(-45, abs=1)


@pytest.mark.parametrize("damage", ["truncated", "no_binary", "count", "missing"])
def test_damaged_raw_fails(rc_run, tmp_path, damage):
    data = (rc_run / "rc_ac.raw").read_bytes()
    path = tmp_path / "damaged.raw"
    if damage == "truncated":
        path.write_bytes(data[:-16])
    elif damage == "no_binary":
        path.write_bytes(data.replace(b"Binary:", b"Values:"))
    elif damage == "count":
        path.write_bytes(data.replace(b"No. Variables: 2", b"No. Variables: 3"))
    with pytest.raises(spice_io.ReadError):
        spice_io.raw(path)
