"""Tests of the noise estimate"""

import math
import struct

import numpy as np
import pytest

from benches import noise
from benches.listing import devices

LEVEL = 1e-16
CORNER = 1e5


def one_pole(points_per_decade=400):
    frequency = np.logspace(1, 9, 8 * points_per_decade + 1)
    return frequency, np.sqrt(LEVEL / (1 + (frequency / CORNER) ** 2))


def test_one_pole_with_the_whole_noise_stored_has_its_closed_form():
    frequency, density = one_pole()
    hold = 2e-6
    expected = 2 * LEVEL * math.pi * CORNER / 2 * (1 - math.exp(-2 * math.pi * CORNER * hold))
    stored = np.ones(frequency.size)
    assert noise.weighted_power(frequency, density, stored, hold) == pytest.approx(expected, rel=1e-3)


def test_one_pole_loop_stores_its_own_band_once():
    frequency, density = one_pole()
    loop = 3e5
    stored = 1 / (1 + 1j * frequency / loop)
    expected = LEVEL * math.pi / 2 * (CORNER + CORNER * loop / (CORNER + loop))
    assert noise.weighted_power(frequency, density, stored, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_nothing_stored_leaves_the_plain_power():
    frequency, density = one_pole()
    expected = LEVEL * math.pi * CORNER / 2
    assert noise.weighted_power(frequency, density, np.zeros(frequency.size), 1e-5) == pytest.approx(expected, rel=1e-3)
    assert noise.power(frequency, density) == pytest.approx(expected, rel=1e-3)


def test_a_stored_sample_of_opposite_sign_adds():
    frequency, density = one_pole()
    hold = 2e-6
    expected = 2 * LEVEL * math.pi * CORNER / 2 * (1 + math.exp(-2 * math.pi * CORNER * hold))
    assert noise.weighted_power(frequency, density, -np.ones(frequency.size), hold) == pytest.approx(expected, rel=1e-3)


def test_coarse_log_grid_keeps_the_weight():
    frequency = np.logspace(2, 10, 8 * 20 + 1)
    density = np.full(frequency.size, 1e-8)
    top, bottom, hold = frequency[-1], frequency[0], 10e-6
    exact = 2 * (top - bottom) - (math.sin(2 * math.pi * top * hold) - math.sin(2 * math.pi * bottom * hold)) / (math.pi * hold)
    assert noise.weighted_power(frequency, density, np.ones(frequency.size), hold) == pytest.approx(1e-16 * exact, rel=1e-6)


@pytest.mark.parametrize("frequency, density", [([], []), ([1.0], [1e-9]), ([2.0, 1.0], [1e-9, 1e-9]),
                                                ([1.0, 2.0], [1e-9, -1e-9]), ([1.0, 2.0, 3.0], [1e-9, 1e-9]),
                                                ([1.0, 2.0], [1e-9, float("nan")])])
def test_bad_spectra_fail(frequency, density):
    with pytest.raises(noise.EstimateError):
        noise.weighted_power(frequency, density, np.ones(len(frequency)), 1e-6)


@pytest.mark.parametrize("stored, hold", [(np.ones(3), 1e-6), (np.array([1, np.nan, 1, 1]), 1e-6), (np.ones(4), 0.0)])
def test_bad_stored_fraction_or_hold_fails(stored, hold):
    with pytest.raises(noise.EstimateError):
        noise.weighted_power([1.0, 2.0, 3.0, 4.0], [1e-9] * 4, stored, hold)


def loop_responses(frequency, gain=20.0, pole=5e6, loop=10e6, coupling=0.55, resistance=4e5):
    """Responses of an inverting stage 1 of this gain and pole, with the auto-zero loop of one pole."""
    stage = -gain / (1 + 1j * frequency / pole)
    sf = np.full(frequency.size, 1e7, complex)
    closed = 1 / (1 + 1j * frequency / loop)
    hold_input = {"first": stage * coupling * sf, "node": coupling * sf, "sf": sf}
    az_input = {"first": (1 - closed) * coupling * sf, "node": (1 - closed) * coupling * sf, "sf": sf}
    impedance = resistance / (1 + 1j * frequency / pole)
    hold_first = {"first": impedance, "node": np.zeros(frequency.size, complex), "sf": np.zeros(frequency.size, complex)}
    az_first = {"first": impedance * closed / (1 + gain), "node": impedance * closed / (1 + gain), "sf": hold_first["sf"]}
    return hold_input, az_input, hold_first, az_first, stage, closed


def test_stored_fractions_follow_the_loop():
    frequency = np.logspace(2, 10, 81)
    hold_input, az_input, hold_first, az_first, stage, closed = loop_responses(frequency)
    through_node, through_stage, dc_gain = noise.stored_fractions(hold_input, az_input, hold_first, az_first)
    assert dc_gain == pytest.approx(stage[0])
    assert through_node == pytest.approx(closed * stage[0] / stage)
    assert through_stage[0] == pytest.approx(20 / 21, rel=1e-4)
    assert through_stage.real[0] > 0


def test_a_stage_that_does_not_invert_fails():
    frequency = np.logspace(2, 10, 81)
    hold_input, az_input, hold_first, az_first, _, _ = loop_responses(frequency)
    hold_input["first"] = -hold_input["first"]
    with pytest.raises(noise.EstimateError):
        noise.stored_fractions(hold_input, az_input, hold_first, az_first)


def test_bandwidth_of_one_pole():
    frequency = np.logspace(2, 10, 801)
    assert noise.bandwidth(frequency, 1 / (1 + 1j * frequency / 3e6)) == pytest.approx(3e6, rel=0.01)
    with pytest.raises(noise.EstimateError):
        noise.bandwidth(frequency, np.ones(frequency.size))


def noise_plot(frequency, devices):
    """A noise plot as ngspice writes it: each device's total and one part of it."""
    plot = {"frequency": frequency}
    for name, density in devices.items():
        plot[name] = density
        plot[name + "_thermal"] = density
    plot["onoise_spectrum"] = np.sqrt(np.sum([density**2 for density in devices.values()], axis=0))
    return plot


def test_devices_are_read_by_path():
    frequency = np.logspace(2, 4, 3)
    plot = noise_plot(frequency, {"onoise_n.xpixel.xamp.xinput.nsg13_lv_pmos": np.full(3, 3e-9),
                                  "onoise_r.xvth.rsource": np.full(3, 4e-9), "onoise_r1": np.full(3, 1e-9)})
    found = noise.devices(plot)
    assert sorted(found) == ["r1", "xpixel.xamp.xinput", "xvth.rsource"]
    plot["onoise_spectrum"] = plot["onoise_spectrum"] * 2
    with pytest.raises(noise.EstimateError):
        noise.devices(plot)


def test_switch_noise_is_sampled_once_at_stage_gain():
    frequency = np.linspace(0, 1e6, 1001)
    flat = np.full(frequency.size, 1e-8)
    hold = {"xpixel.xcomparator.xaznode": flat * 0, "xpixel.xcomparator.xin1": flat,
            "xpixel.xamp.xinput": flat}
    az = {"xpixel.xcomparator.xaznode": flat / 10}
    zero = np.zeros(frequency.size, complex)
    names = ({"xpixel.xcomparator.xaznode"}, {"xpixel.xcomparator.xin1"})
    parts = noise.estimate(frequency, hold, az, zero, zero, -20.0, 1e-5, *names)
    assert parts["xpixel.xcomparator.xaznode"] == pytest.approx(400 * 1e-18 * 1e6)
    assert parts["xpixel.xamp.xinput"] == pytest.approx(1e-16 * 1e6)
    with pytest.raises(noise.EstimateError):
        noise.estimate(frequency, hold, {"xpixel.xamp.xinput": flat}, zero, zero, -20.0, 1e-5, *names)


# The comparator's devices as the expanded listing gives them, in the schematic and in an extracted
# core, where devices are renamed and inner nets are written x1_n
SCHEMATIC_COMPARATOR = """
Circuit: * listing
   401 : n.xpixel.xcomparator.xin1.nsg13_lv_nmos first node 0 0 xpixel.xcomparator.xin1:sg13g2_lv_nmos_psp w=    2e-06
   402 : n.xpixel.xcomparator.xload1.nsg13_lv_pmos first vbp_cmp vdda vdda xpixel.xcomparator.xload1:sg13g2_lv_pmos_psp w=    1.5e-06
   403 : n.xpixel.xcomparator.xin2a.nsg13_lv_nmos xpixel.out first xpixel.xcomparator.stack2 0 xpixel.xcomparator.xin2a:sg13g2_lv_nmos_psp w=    3e-06
   404 : n.xpixel.xcomparator.xload2.nsg13_lv_pmos xpixel.out vbp_cmp vdda vdda xpixel.xcomparator.xload2:sg13g2_lv_pmos_psp w=    1e-06
   405 : n.xpixel.xcomparator.xaznode.nsg13_lv_nmos node az middle 0 xpixel.xcomparator.xaznode:sg13g2_lv_nmos_psp w=    5e-07
   406 : n.xpixel.xcomparator.xazout.nsg13_lv_nmos middle az first 0 xpixel.xcomparator.xazout:sg13g2_lv_nmos_psp w=    5e-07
   407 : n.xpixel.xcomparator.xhold.nsg13_lv_nmos middle xpixel.xcomparator.azb vaz 0 xpixel.xcomparator.xhold:sg13g2_lv_nmos_psp w=    3e-07
   408 : n.xpixel.xamp.xinput.nsg13_lv_pmos xpixel.xamp.cascode in vdda vdda xpixel.xamp.xinput:sg13g2_lv_pmos_psp w=    1.6e-05
   409 : n.xbias_back.xazload.nsg13_lv_pmos vaz vbp_cmp vdda vdda xbias_back.xazload:sg13g2_lv_pmos_psp w=    1.5e-06
"""

EXTRACTED_COMPARATOR = """
    25 : n.xpixel.x25.nsg13_lv_nmos 0 node first 0 xpixel.x25:sg13g2_lv_nmos_psp w=    2e-06
    26 : n.xpixel.x26.nsg13_lv_pmos vdda vbp_cmp first vdda xpixel.x26:sg13g2_lv_pmos_psp w=    1.5e-06
    27 : n.xpixel.x27.nsg13_lv_nmos xpixel.xcomparator_stack1 first 0 0 xpixel.x27:sg13g2_lv_nmos_psp w=    3e-06
    28 : n.xpixel.x28.nsg13_lv_nmos middle az node 0 xpixel.x28:sg13g2_lv_nmos_psp w=    5e-07
    29 : n.xpixel.x29.nsg13_lv_nmos first az middle 0 xpixel.x29:sg13g2_lv_nmos_psp w=    5e-07
    30 : n.xpixel.x30.nsg13_lv_nmos node xpixel.xcomparator_azb node 0 xpixel.x30:sg13g2_lv_nmos_psp w=    2.5e-07
"""


def test_comparator_devices_are_found_by_their_nets():
    switches, stages = noise.comparator_devices(devices(SCHEMATIC_COMPARATOR))
    assert switches == {"xpixel.xcomparator.xaznode", "xpixel.xcomparator.xazout"}
    assert stages == {"xbias_back.xbp", "xpixel.xcomparator.xin1", "xpixel.xcomparator.xload1",
                      "xpixel.xcomparator.xin2a", "xpixel.xcomparator.xload2"}
    switches, stages = noise.comparator_devices(devices(EXTRACTED_COMPARATOR))
    assert switches == {"xpixel.x28", "xpixel.x29"}
    assert stages == {"xbias_back.xbp", "xpixel.x25", "xpixel.x26", "xpixel.x27"}


def test_a_missing_switch_device_fails():
    with pytest.raises(noise.EstimateError):
        noise.comparator_devices(devices(EXTRACTED_COMPARATOR.replace(" first az middle ", " first azb middle ")))



def write_raw(path, plotname, vectors, complex_values=False):
    """A binary raw file in ngspice's layout."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: today", f"Plotname: {plotname}", f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = bytearray()
    for point in range(points):
        for name in names:
            value = complex(vectors[name][point])
            body += struct.pack("<dd", value.real, value.imag) if complex_values else struct.pack("<d", value.real)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + bytes(body))


def write_run(folder, small=100.0, large=100.0, az=0.0):
    """A noise run of white spectra, a stage 1 source and a T-switch, with an auto-zero loop of one pole."""
    frequency = np.logspace(2, 8, 601)
    hold_input, az_input, hold_first, az_first, _, _ = loop_responses(frequency, loop=1e4)
    for name, response in (("hold_input", hold_input), ("az_input", az_input), ("hold_first", hold_first), ("az_first", az_first)):
        write_raw(folder / f"ac_{name}.raw", "AC Analysis", {"frequency": frequency, "v(first)": response["first"],
                                                             "v(node)": response["node"], "v(sf)": response["sf"]}, True)
    flat = np.full(frequency.size, 1e-6)
    write_raw(folder / "noise_hold.raw", "Noise Spectral Density Curves",
              noise_plot(frequency, {"onoise_n.xpixel.xcomparator.xin1.nsg13_lv_nmos": flat,
                                     "onoise_n.xpixel.xcomparator.xaznode.nsg13_lv_nmos": flat * 0}))
    write_raw(folder / "noise_az.raw", "Noise Spectral Density Curves",
              noise_plot(frequency, {"onoise_n.xpixel.xcomparator.xaznode.nsg13_lv_nmos": flat / 10}))
    (folder / "run.log").write_text(f"hold_az_v = {az}\nhold_arm_v = 1.2\ngain_small_uv = {small}\ngain_first_uv = {large}\n")
    (folder / "listing.txt").write_text(SCHEMATIC_COMPARATOR)
    return frequency


def test_main_reads_a_run(tmp_path, monkeypatch, capsys):
    frequency = write_run(tmp_path)
    monkeypatch.setattr("sys.argv", ["noise", str(tmp_path), "--hold", "1e-2"])
    noise.main()
    printed = capsys.readouterr().out
    low, high, loop, stored = frequency[0], frequency[-1], 1e4, 20 / 21
    hold_power = 1e-12 * (high - low + stored**2 * loop * (math.atan(high / loop) - math.atan(low / loop)))
    switch_power = 400 * 1e-14 * (high - low)
    assert float(printed.split("enc_e = ")[1].split()[0]) == pytest.approx(math.sqrt(hold_power + switch_power) / 100e-6, rel=1e-3)
    assert float(printed.split("enc_switch_e = ")[1].split()[0]) == pytest.approx(math.sqrt(switch_power) / 100e-6, rel=1e-3)
    assert float(printed.split("az_bandwidth_mhz = ")[1].split()[0]) == pytest.approx(0.01, rel=0.01)
    assert "stage1_gain = 20\n" in printed


@pytest.mark.parametrize("small, az", [(120.0, 0.0), (100.0, 1.2)])
def test_main_fails_when_stage_1_is_not_linear_or_not_in_the_hold(tmp_path, monkeypatch, small, az):
    write_run(tmp_path, small=small, az=az)
    monkeypatch.setattr("sys.argv", ["noise", str(tmp_path)])
    with pytest.raises(noise.EstimateError):
        noise.main()


@pytest.mark.parametrize("damage", ["missing", "truncated", "no_gain", "no_listing", "garbled_listing"])
def test_main_fails_on_a_damaged_run(tmp_path, monkeypatch, damage):
    write_run(tmp_path)
    if damage == "missing":
        (tmp_path / "ac_az_first.raw").unlink()
    elif damage == "truncated":
        data = (tmp_path / "noise_hold.raw").read_bytes()
        (tmp_path / "noise_hold.raw").write_bytes(data[:-8])
    elif damage == "no_gain":
        (tmp_path / "run.log").write_text("hold_az_v = 0\nhold_arm_v = 1.2\ngain_small_uv = 100\n")
    elif damage == "no_listing":
        (tmp_path / "listing.txt").unlink()
    else:
        (tmp_path / "listing.txt").write_text("Circuit: * listing\n  12 : garbled\n")
    monkeypatch.setattr("sys.argv", ["noise", str(tmp_path)])
    with pytest.raises(ValueError):
        noise.main()
