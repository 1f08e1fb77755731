"""Tests of the model bench's measurements"""

from pathlib import Path

import numpy as np
import pytest

from benches import listing, model_bench
from benches.model_bench import BenchError
from model import pixel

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


# Parameter assembly

GAINS = {"amp": 12.7e-6, "sf": 11.0e-6, "node": 5.7e-6}
STEPS = {0: (0.0318, 0.0310), 31: (0.0097, 0.0089)}
SENSITIVITIES = {"stage1_input": (-20.7, 2.76e-3), "switch": (2.4, 15.3e-3)}


def groups(units=(1, 2, 4, 8, 16)):
    found = {"cf": (1, 2.53, 2.53), "cinj": (1, 2.53, 2.53), "cac": (45, 2.0, 2.0), "cth": (2, 2.0, 2.0)}
    found.update({f"trim{bit}": (count, 2.0, 2.0) if count else (0, 0.0, 0.0) for bit, count in enumerate(units)})
    return found


def assembled(trips={0: 5.4e-3, 31: 3.4e-3}, units=(1, 2, 4, 8, 16)):
    p = model_bench.assemble("typical", GAINS, STEPS, trips, 0.9997, 137.5, groups(units), SENSITIVITIES)
    p.check()
    return p


def test_assembly_divides_the_arm_steps_over_31_units():
    p = assembled()
    assert p.unit_step.value == pytest.approx((0.0310 - 0.0089) / 31)
    assert p.step_arm.value == pytest.approx(0.0310)
    assert p.step_az.value == pytest.approx(0.0318 - 0.0310)
    assert p.trim_units == [1, 2, 4, 8, 16]
    assert p.sensitivities["stage1_input"].value == pytest.approx(-20.7)
    assert p.capacitors["trim4"].value == pytest.approx(0.01 / 2 / 4)


def test_assembly_divides_over_the_units_that_the_listing_switches():
    p = assembled(units=(1, 2, 4, 8, 15))
    assert p.unit_step.value == pytest.approx((0.0310 - 0.0089) / 30)
    assert p.trip_step.value == pytest.approx((5.4e-3 - 3.4e-3) / 30)


@pytest.mark.parametrize("trips, sign", [({0: 5.4e-3, 31: 3.4e-3}, 1), ({0: 3.4e-3, 31: 5.4e-3}, -1)])
def test_assembly_keeps_the_sign_of_the_trip_step(trips, sign):
    p = assembled(trips)
    assert p.trip.value == pytest.approx(trips[0])
    assert p.trip_step.value == pytest.approx(sign * 2.0e-3 / 31)
    assert pixel.trim_step(p) == pytest.approx((0.0221 + sign * 2.0e-3) / 31 / 11.0e-6)


def test_assembly_without_a_trim_unit_fails():
    with pytest.raises(BenchError):
        assembled(units=(0, 0, 0, 0, 0))


# The model against the transistors at the transistors' code

COMMITTED = Path(__file__).resolve().parents[1] / "model" / "parameters"
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


def test_agreement_is_the_model_at_the_code_less_the_transistors():
    p = assembled()
    assert model_bench.agreement(p, 20, 1900.0) == pytest.approx(float(pixel.threshold(p, 20)) - 1900.0)
    assert model_bench.agreement(p, 21, 1900.0) < model_bench.agreement(p, 20, 1900.0)


@pytest.mark.parametrize("code, measured", [(32, 1900.0), (-1, 1900.0), (20, float("nan")), (20.5, 1900.0)])
def test_agreement_without_a_transistor_result_fails(code, measured):
    with pytest.raises(BenchError):
        model_bench.agreement(assembled(), code, measured)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", ["step_arm", "unit_step"])
def test_a_model_with_a_larger_step_fails_at_the_transistors_code(corner, name):
    p = pixel.Parameters.load(COMMITTED / f"{corner}.json")
    code, measured = p.transistors["code"], p.transistors["threshold_e"]
    assert abs(model_bench.agreement(p, code, measured)) <= 60
    term = getattr(p, name)
    setattr(p, name, pixel.Parameter(1.2 * term.value, term.unit, term.source))
    assert abs(model_bench.agreement(p, code, measured)) > 60


# Difference from the committed parameters

def with_transistors(p, threshold=1978.0):
    p.transistors = {"code": 20, "threshold_e": threshold}
    return p


def changed(p, **values):
    for name, value in values.items():
        term = getattr(p, name)
        setattr(p, name, pixel.Parameter(value, term.unit, term.source))
    return p


def test_identical_parameters_differ_by_nothing():
    assert model_bench.parameter_difference(with_transistors(assembled()), with_transistors(assembled()))[0] == 0.0


def test_a_gain_is_held_to_its_own_size():
    run = changed(with_transistors(assembled()), gain_amp=12.7e-6 * 1.02)
    assert model_bench.parameter_difference(run, with_transistors(assembled())) == (pytest.approx(0.02), "gain_amp")


def test_a_term_near_zero_is_held_to_the_threshold_before_trim():
    committed = with_transistors(assembled())
    q0 = pixel.threshold_before_trim(committed)
    run = changed(with_transistors(assembled()), step_az=committed.step_az.value + 0.1e-3)
    assert model_bench.parameter_difference(run, committed) == (pytest.approx(0.1e-3 / 11.0e-6 / q0), "step_az")
    run = changed(with_transistors(assembled()), trip_step=committed.trip_step.value + 0.01e-3)
    assert model_bench.parameter_difference(run, committed) == (pytest.approx(31 * 0.01e-3 / 11.0e-6 / q0), "trip_step")


@pytest.mark.parametrize("larger", ["noise", "gain_node"])
def test_the_largest_difference_is_picked_in_either_order(larger):
    smaller = "gain_node" if larger == "noise" else "noise"
    committed = with_transistors(assembled())
    run = changed(with_transistors(assembled()), **{larger: getattr(committed, larger).value * 1.03,
                                                    smaller: getattr(committed, smaller).value * 0.99})
    assert model_bench.parameter_difference(run, committed) == (pytest.approx(0.03), larger)


def test_a_sensitivity_is_held_to_the_spread_of_them_all():
    committed = with_transistors(assembled())
    run = with_transistors(assembled())
    run.sensitivities["switch"] = pixel.Parameter(2.6, "e per sigma", "test")
    spread = (20.7**2 + 2.4**2) ** 0.5
    assert model_bench.parameter_difference(run, committed) == (pytest.approx(0.2 / spread), "sensitivities.switch")


def test_a_moved_trim_weight_shows_in_the_units():
    committed = with_transistors(assembled())
    run = with_transistors(assembled(units=(1, 2, 4, 24, 0)))
    difference, name = model_bench.parameter_difference(run, committed)
    assert name == "trim_units" and difference == pytest.approx(32 / 31)


def test_the_transistor_threshold_is_compared_too():
    committed = with_transistors(assembled())
    run = with_transistors(assembled(), 1978.0 + 33.0)
    difference, name = model_bench.parameter_difference(run, committed)
    assert name == "transistors.threshold_e"
    assert difference == pytest.approx(33.0 / pixel.threshold_before_trim(committed))


@pytest.mark.parametrize("damage", ["corner", "device", "transistors"])
def test_parameters_that_do_not_match_fail(damage):
    committed = with_transistors(assembled())
    run = with_transistors(assembled())
    if damage == "corner":
        run.corner = "slow_hot"
    elif damage == "device":
        del run.sensitivities["switch"]
    else:
        run.transistors = {}
    with pytest.raises(BenchError):
        model_bench.parameter_difference(run, committed)


def test_committed_parameters_of_an_unknown_corner_fail():
    with pytest.raises(BenchError):
        model_bench.load_committed("nokit_corner")


# Guesses for the bisections

def test_the_pulse_prediction_refers_the_trip_to_the_source():
    ramp = {"drop_az": 1.0, "armed_above_az": 0.02}
    assert model_bench.predicted_amplitude(ramp, 4e-3, 0.04) == pytest.approx(1.0 + 0.1 / 0.98)
    assert model_bench.predicted_amplitude(ramp, -4e-3, 0.04) == pytest.approx(1.0 - 0.1 / 0.98)
    with pytest.raises(BenchError):
        model_bench.predicted_amplitude({"drop_az": 0.0, "armed_above_az": 0.02}, 4e-3, 0.04)


def test_the_committed_trip_moves_with_the_units_switched():
    p = assembled()
    assert model_bench.committed_trip(p, 0) == pytest.approx(5.4e-3)
    assert model_bench.committed_trip(p, 31) == pytest.approx(3.4e-3)
    slipped = assembled(units=(1, 2, 4, 24, 0))
    assert model_bench.committed_trip(slipped, 16) == pytest.approx(5.4e-3)


def test_the_transistor_guess_lies_between_the_charge_and_a_step_below():
    thresholds = 3365.0 - 70.0 * np.arange(32)
    assert model_bench.trim_guess(20, thresholds) == (pytest.approx(1910.0), pytest.approx(2020.0))
    assert model_bench.trim_guess(0, thresholds) == (300.0, pytest.approx(2020.0))
    rising = 1000.0 + 70.0 * np.arange(32)
    assert model_bench.trim_guess(20, rising) == (pytest.approx(1980.0), pytest.approx(2020.0))
    with pytest.raises(BenchError):
        model_bench.trim_guess(32, thresholds)


def test_the_pulse_falls_to_half_after_its_peak():
    times = np.linspace(0, 600e-9, 601)
    values = np.where(times < 50e-9, times / 50e-9, np.exp(-(times - 50e-9) / 100e-9))
    assert model_bench.fallen((times, values), 0.5) == pytest.approx(50e-9 + 100e-9 * np.log(2), abs=1e-9)
    assert model_bench.fallen((times, values), 0.01) == pytest.approx(50e-9 + 100e-9 * np.log(100), abs=1e-9)
    with pytest.raises(BenchError):
        model_bench.fallen((times, values), 1e-4)


def test_a_guessed_pulse_bisection_returns_the_run_at_its_upper_end():
    amplitude, result, runs = model_bench.bisect_pulse(lambda value: (value >= 1.1133, value), 1.1132 - 0.0022,
                                                       1.1132 + 0.0022, 0.0011, (0.47, 2.85))
    # Four resolutions close in two halvings
    assert amplitude == pytest.approx(1.1133, abs=0.0011) and result >= 1.1133 and runs == 4
    amplitude, result, runs = model_bench.bisect_pulse(lambda value: (value >= 1.3, value), 1.111, 1.115,
                                                       0.0011, (0.47, 2.85))
    assert amplitude == pytest.approx(1.3, abs=0.0011) and result >= 1.3 and runs > 4


# Runs of the bench, with a rig that answers with given figures

class Strobed:
    def __init__(self, **figures):
        self.figures, self.controls = figures, []

    def run(self, name, parameters, elements, control):
        self.controls.append(control)
        return self.figures, {}

    def listing(self, name, elements, control):
        self.controls.append(control)
        return "listing", self.figures


def bench(**figures):
    found = model_bench.ModelBench.__new__(model_bench.ModelBench)
    found.strobed = Strobed(**figures)
    found.channel = type("Channel", (), {"vddd": 1.2})()
    return found


def order(control, start):
    return next(index for index, line in enumerate(control) if line.startswith(start))


@pytest.mark.parametrize("peak, fired", [(1.2, True), (1e-6, False)])
def test_a_pulse_run_stops_at_the_hit_after_the_pulse_has_fallen_to_half(peak, fired):
    times = np.linspace(0, 600e-9, 601)
    shape = (times, np.where(times < 50e-9, times / 50e-9, np.exp(-(times - 50e-9) / 100e-9)))
    run = bench(hit_idle=0.0, hit_peak=peak, node_az=0.3277, node_low=0.3248, az_fall=1.1e-6)
    assert run.pulse("pulse", 0, 1.1, shape) == (fired, pytest.approx(0.3248 - 0.3277))
    control = run.strobed.controls[0]
    assert order(control, "stop when v(hit) > 0.6") < order(control, "tran ")
    stop_after = float(control[order(control, "stop when")].rsplit(">", 1)[1])
    assert stop_after == pytest.approx(model_bench.PULSE_AT + 50e-9 + 100e-9 * np.log(2), abs=1e-9)
    assert float(control[order(control, "tran ")].split()[2]) == pytest.approx(model_bench.PULSE_AT + model_bench.PULSE_WINDOW)


def test_a_ramp_run_stops_at_the_hit():
    figures = {"hit_idle": 0.0, "node_az": 0.3277, "node_hold": 0.3281, "node_armed": 0.3436, "ramp_az": -0.95,
               "ramp_hold": -0.93, "ramp_fire": -1.0, "node_fire": 0.325}
    run = bench(**figures)
    result = run.ramp("ramp", 31, 1.0, 1e-6)
    assert result["drop_fire"] == pytest.approx(1.0) and result["fire_above_az"] == pytest.approx(0.325 - 0.3277)
    control = run.strobed.controls[0]
    assert order(control, "stop when v(hit) > 0.6") < order(control, "tran ")


def test_an_arm_run_gives_the_node_rise_and_drop():
    run = bench(node_hold=0.3281, node_armed=0.3436, hit_peak=0.0, node_base=0.3439, node_low=0.3325)
    rise, drop, text = run.arm_run("steps_code0", 0, charge=True)
    assert rise == pytest.approx(0.0155) and drop == pytest.approx(0.0114) and text == "listing"
    with pytest.raises(BenchError):
        run.arm_run("steps_code31", 31, charge=True)
    with pytest.raises(BenchError):
        bench(node_hold=0.3281, node_armed=0.3436, hit_peak=1.2).arm_run("steps_code31", 31)


def test_one_unit_in_electrons_from_the_arm_runs():
    # 31 units lower the node's rise by 11.2 mV, and 2000 e drop it by 11.4 mV
    assert model_bench.unit_electrons(0.0159, 0.0047, [1, 2, 4, 8, 16], 0.0114) == pytest.approx(0.0112 / 31 / 5.7e-6)
    assert model_bench.unit_electrons(0.0159, 0.0047, [1, 2, 4, 8, 15], 0.0114) == pytest.approx(0.0112 / 30 / 5.7e-6)


@pytest.mark.parametrize("rises, units, drop", [((0.0047, 0.0159), [1, 2, 4, 8, 16], 0.0114),
                                                ((0.0159, 0.0047), [0, 0, 0, 0, 0], 0.0114),
                                                ((0.0159, 0.0047), [1, 2, 4, 8, 16], -0.0114)])
def test_arm_runs_without_a_trim_step_fail(rises, units, drop):
    with pytest.raises(BenchError):
        model_bench.unit_electrons(*rises, units, drop)
