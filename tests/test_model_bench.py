"""Tests of the model bench's measurements"""

import numpy as np
import pytest

from benches import listing, model_bench
from benches.model_bench import BenchError

CAP = "  1362 : c.{path}.c1 {path}.1 {bottom} cmim_core l=    {size}     w=    {size}     scale=1"
RES = "  1360 : r.{path}.r1 {top} {path}.1 r=55m"


def core_listing(groups):
    """A listing with units of each group: (top, bottom, size, count)."""
    lines = ["  1349 : .model cmim_core c (tc1=3.6e-6 tc2=2e-9 tnom=27 cj=    1.5e-15     cjsw=40e-18)"]
    index = 0
    for top, bottom, size, count in groups:
        for _ in range(count):
            index += 1
            path = f"xpixel.x{index}"
            lines += [RES.format(path=path, top=top), CAP.format(path=path, bottom=bottom, size=size)]
    return "\n".join(lines)


DRAWN = [("xpixel.xamp_plate", "in", 2.53, 1), ("amp", "in", 2.53, 1), ("node", "sf", 2.0, 45),
         ("node", "xpixel.xcomparator_plate", 2.0, 2), ("xpixel.x9", "0", 2.0, 3),
         *((f"node", f"xpixel.xtrim_plate{bit}", 2.0, 2**bit) for bit in range(5))]


def test_capacitor_groups_count_units_by_their_nets():
    groups = model_bench.capacitor_groups(listing.capacitors(core_listing(DRAWN)))
    assert groups["cac"] == (45, 2.0, 2.0)
    assert groups["cth"] == (2, 2.0, 2.0)
    assert groups["cf"] == (1, 2.53, 2.53) and groups["cinj"] == (1, 2.53, 2.53)
    assert [groups[f"trim{bit}"][0] for bit in range(5)] == [1, 2, 4, 8, 16]


def test_a_trim_weight_on_the_wrong_plate_is_counted_where_it_is():
    slipped = [group for group in DRAWN if not group[1].endswith("plate4")]
    slipped.append(("node", "xpixel.xtrim_plate3", 2.0, 16))
    groups = model_bench.capacitor_groups(listing.capacitors(core_listing(slipped)))
    assert groups["trim3"][0] == 24 and groups["trim4"][0] == 0
    assert model_bench.capacitor_sigma(*groups["trim4"]).value == 0.0


def test_a_missing_coupling_capacitor_fails():
    with pytest.raises(BenchError):
        model_bench.capacitor_groups(listing.capacitors(core_listing([group for group in DRAWN if group[1] != "sf"])))


def test_mixed_unit_sizes_fail():
    with pytest.raises(BenchError):
        model_bench.capacitor_groups(listing.capacitors(core_listing(DRAWN + [("node", "sf", 3.0, 1)])))


def test_capacitance_of_units_from_the_kit_densities():
    density = listing.mim_density(core_listing(DRAWN))
    assert density == (1.5e-15, 40e-18)
    assert model_bench.capacitance(45, 2.0, 2.0, density) == pytest.approx(45 * (6.0e-15 + 0.32e-15))


def test_a_listing_without_capacitors_fails():
    with pytest.raises(ValueError):
        listing.capacitors("  12 : r.x1.r1 a b r=1\n")
    with pytest.raises(ValueError):
        listing.mim_density("  12 : .model other c (cj=1)\n")


def test_ramp_threshold_refers_test_charge_to_the_follower():
    ramp = {"drop_az": 0.9, "drop_hold": 0.85}
    step, arm = model_bench.ramp_steps(ramp, 10e-15 / 250e-15)
    whole = model_bench.fire_threshold(1.0, -0.002, 10e-15 / 250e-15)
    assert step == pytest.approx(0.036)
    assert arm == pytest.approx(0.034)
    assert whole == pytest.approx(0.04 * (1.0 - 0.002))


def test_pulse_shape_is_normalised_to_its_peak():
    time = np.linspace(0, 2e-6, 2001)
    start = 0.5e-6
    drop = np.where(time >= start, 0.02 * (1 - np.exp(-(time - start) / 5e-9)) * np.exp(-(time - start) / 200e-9), 0)
    grid, shape = model_bench.pulse_shape(time, 0.6 - drop, start, 0.6)
    assert shape.max() == pytest.approx(1.0, abs=0.01)
    assert grid[0] == 0 and np.all(np.diff(grid) > 0)
    assert shape[np.searchsorted(grid, 400e-9)] == pytest.approx(np.exp(-2) / np.max(drop / 0.02), rel=0.05)


def test_a_pulse_without_a_drop_fails():
    time = np.linspace(0, 1e-6, 200)
    with pytest.raises(BenchError):
        model_bench.pulse_shape(time, np.full(200, 0.6), 0.2e-6, 0.6)


def test_pulse_bisection_closes_on_the_threshold():
    result = model_bench.bisect_pulse(lambda value: (value >= 0.3137, value), 0.1, 1.0, 0.001)
    assert result[0] == pytest.approx(0.3137, abs=0.001)
    assert result[1] >= 0.3137


@pytest.mark.parametrize("low, high", [(0.4, 1.0), (0.1, 0.2)])
def test_pulse_bisection_needs_a_bracket(low, high):
    with pytest.raises(BenchError):
        model_bench.bisect_pulse(lambda value: (value >= 0.3, value), low, high, 0.001)


DEVICE = "  390 : n.{name}.nsg13_lv_{kind} {drain} {gate} {source} 0 {name}:sg13g2_lv_{kind}_psp w= {w} l= {l} nf= 1 mult= 1"


def comparator_listing(drop=None):
    devices = [("xpixel.x1", "nmos", "xpixel.xc_middle", "az", "node", 0.5e-6, 0.13e-6),
               ("xpixel.x2", "nmos", "node", "xpixel.xc_azb", "node", 0.25e-6, 0.13e-6),
               ("xpixel.x3", "nmos", "first", "node", "0", 2e-6, 1e-6),
               ("xpixel.x4", "pmos", "first", "vbp_cmp", "vdda", 1.5e-6, 2e-6),
               ("xpixel.x5", "nmos", "xpixel.xc_out", "first", "xpixel.xc_stack2", 3e-6, 1e-6),
               ("xpixel.x6", "nmos", "xpixel.xc_stack2", "first", "xpixel.xc_stack1", 3e-6, 1e-6),
               ("xpixel.x7", "nmos", "xpixel.xc_stack1", "first", "0", 3e-6, 1e-6),
               ("xpixel.x8", "pmos", "xpixel.xc_out", "vbp_cmp", "vdda", 1e-6, 2e-6),
               ("xbias.xbp", "pmos", "vbp_cmp", "vbp_cmp", "vdda", 1e-6, 2e-6)]
    lines = [DEVICE.format(name=name, kind=kind, drain=drain, gate=gate, source=source, w=w, l=l)
             for name, kind, drain, gate, source, w, l in devices if name != drop]
    return "\n".join(lines).replace("xpixel.xc_middle", "middle")


def test_comparator_devices_are_found_by_their_nets():
    found = model_bench.comparator_devices(listing.devices(comparator_listing()))
    assert set(found) == {"switch", "dummy", "stage1_input", "stage1_load", "stage2_stack0", "stage2_stack1",
                          "stage2_stack2", "stage2_load"}
    assert found["stage1_input"].width == pytest.approx(2e-6)
    assert "xbias" not in found["stage2_load"].instance


def test_a_missing_comparator_device_fails():
    with pytest.raises(BenchError):
        model_bench.comparator_devices(listing.devices(comparator_listing(drop="xpixel.x2")))


def test_effective_coupling_from_two_steps():
    # 10 fF moved by 0.2 V lifts a 500 fF node by 4 mV; a 260 fF CAC passes 0.52 of the follower
    coupling = model_bench.effective_coupling(0.2 * 10e-15 / 500e-15, 0.52 * 5e-3, 5e-3)
    assert coupling == pytest.approx(260e-15)


@pytest.mark.parametrize("steps", [(-4e-3, 2.6e-3, 5e-3), (4e-3, -2.6e-3, 5e-3), (4e-3, 2.6e-3, 0.0)])
def test_effective_coupling_refuses_wrong_signs(steps):
    with pytest.raises(BenchError):
        model_bench.effective_coupling(*steps)
